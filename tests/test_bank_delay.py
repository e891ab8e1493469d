import pytest

from drubank import bank_delay, decks
from drubank.bank_delay import CLOCKED, SAMPLE_BOUND, flop_bank
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import CharacterisationError

CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
BANK = flop_bank()


@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


# STIMULUS

@pytest.mark.parametrize("side", CLOCKED)
def test_every_bit_toggles_on_both_edges(side):
    found = bank_delay.edges(BANK, side)
    assert set(found) == {f"q{i}" for i in range(8)} | {"so"}
    for pin, edge in found.items():
        assert sorted(edge.values()) == [1, 2]
    # bit i starts at i mod 2, so even bits rise on the first edge
    assert found["q0"] == {"rise": 1, "fall": 2} and found["q1"] == {"rise": 2, "fall": 1}
    assert found["so"] == found["q7"]


def test_scan_edge_takes_the_predecessor():
    assert bank_delay.captured(BANK, {"gate": 0, "sce": 1, "te_b": 0}) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert bank_delay.captured(BANK, {"gate": 1, "sce": 0, "te_b": 0}) == [1, 0, 1, 0, 1, 0, 1, 0]


def test_a_word_that_does_not_toggle_fails():
    class Same(type(BANK)):
        def starting_word(self):
            return [0] * 8
    with pytest.raises(CharacterisationError, match="does not toggle every bit"):
        bank_delay.edges(Same(*[getattr(BANK, f) for f in ("name", "ports", "outputs", "sides", "data")]),
                         {"gate": 0, "sce": 1, "te_b": 0})


def test_trial_windows_lie_in_order(bench):
    trial = bank_delay.trial(bench, BANK, CLOCKED[0], 1.5e-9, 150e-15)
    ramp = trial["ramp"]
    assert trial["start"] + ramp < trial["settled"] < trial["second"] < trial["second"] + ramp < trial["last_settled"]
    assert trial["last_settled"] < trial["stop"]
    # data moves between the edges, after the first edge has settled halfway
    first, switch, *_ = trial["pwl"]["d0"].split()[0::2]
    assert trial["start"] + ramp < float(switch) < trial["second"]


def test_slave_latches_start_at_the_word(bench):
    levels = dict(bank_delay.start_levels(bench, BANK))
    assert levels["xdut.xflop0.a_1349_413#"] == 0 and levels["xdut.xflop0.a_1520_315#"] == VDD
    assert levels["xdut.xflop7.a_1349_413#"] == VDD and levels["xdut.xflop7.a_1520_315#"] == 0


def test_bench_renders_every_output(bench):
    request = bank_delay.request(bench, BANK, CLOCKED[1], [(53e-12, 8e-15)])
    deck = bench.deck("bank_delay", BANK, "render", trials=request.trials, **request.context)
    assert deck.count("meas tran delay_rise_") == 9
    assert "v(xdut.xflop3.a_1349_413#)=1.8" in deck
    assert "TRIG v(clk) VAL=0.9 RISE=2 TARG v(q0) VAL=0.9 FALL=1" in deck
    assert "alter vsce dc = 1.8" in deck and "alter vgate dc = 0.0" in deck


# POST-PROCESSING

def values_for(edge_low=0.0, edge_high=VDD, delay=500e-12, step=1e-12):
    values = {}
    for i, pin in enumerate([*BANK.outputs]):
        bit = (i % 2) if pin != "so" else 1
        levels = [bit, 1 - bit, bit]
        for window, value in zip(("before", "between", "after"), levels):
            values[f"{window}_{pin}"] = edge_high if value else edge_low
            values[f"low_{window}_{pin}"] = edge_high if value else edge_low
        for k, name in enumerate(("delay_rise", "delay_fall", "slew_rise", "slew_fall")):
            values[f"{name}_{pin}"] = delay + k * step
    return values


def test_held_output_just_inside_and_just_past_its_share(bench):
    request = bank_delay.request(bench, BANK, CLOCKED[0], [(53e-12, 8e-15)])
    # q0 starts low, holds high between the edges and low after the second
    inside = values_for()
    inside["low_between_q0"] = VDD - 0.099 * VDD
    bank_delay.figures(bench, BANK, request, [inside])
    past = values_for()
    past["low_between_q0"] = VDD - 0.101 * VDD
    with pytest.raises(CharacterisationError, match="q0 does not hold 1 between"):
        bank_delay.figures(bench, BANK, request, [past])
    runt = values_for()
    runt["low_after_q1"] = VDD - 0.101 * VDD  # q1 starts high and ends high
    with pytest.raises(CharacterisationError, match="q1 does not hold 1 after"):
        bank_delay.figures(bench, BANK, request, [runt])


def test_missing_delay_fails(bench):
    request = bank_delay.request(bench, BANK, CLOCKED[0], [(53e-12, 8e-15)])
    values = values_for()
    values["delay_fall_so"] = -1e-12
    with pytest.raises(CharacterisationError, match="so cell_fall"):
        bank_delay.figures(bench, BANK, request, [values])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_side_state_is_picked_in_every_order(order):
    states = []
    for k in range(3):
        states.append({"q0": {"cell_rise": (500 + 3 * k) * 1e-12, "cell_fall": (470 - 2 * k) * 1e-12,
                              "rise_transition": 70e-12, "fall_transition": (30 + k) * 1e-12}})
    largest, spread = bank_delay.worst([states[k] for k in order])
    assert largest["q0"]["cell_rise"] == pytest.approx(506e-12)
    assert largest["q0"]["cell_fall"] == pytest.approx(470e-12)
    assert largest["q0"]["fall_transition"] == pytest.approx(32e-12)
    assert spread == pytest.approx(6e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("apart, fails", [(1.99e-12, False), (2.01e-12, True), (26.2e-12, False), (26.4e-12, True)])
def test_side_states_further_apart_than_the_bound_fail(order, apart, fails):
    # 2 ps at 30 ps, 5 percent of the larger figure near 526 ps
    base = 30e-12 if apart < 3e-12 else 500e-12
    states = [{"q3": {"cell_rise": base + k * apart, "cell_fall": 470e-12, "rise_transition": 70e-12,
                      "fall_transition": 30e-12}} for k in range(2)]
    picked = [states[k] for k in order]
    if fails:
        with pytest.raises(CharacterisationError, match="one group per state is needed: q3 cell_rise"):
            bank_delay.worst(picked)
    else:
        largest, spread = bank_delay.worst(picked)
        assert largest["q3"]["cell_rise"] == pytest.approx(base + apart)
        assert spread == pytest.approx(apart)


def test_states_covering_other_outputs_fail():
    with pytest.raises(CharacterisationError, match="different outputs"):
        bank_delay.worst([{"q0": {}}, {"q1": {}}])


# CI SAMPLE

def committed(value=500e-12):
    index_1, index_2 = [10e-12, 53e-12, 1.5e-9], [0.5e-15, 8e-15, 150e-15]
    tables = {pin: {name: [[value + (3 * a + b) * 1e-12 for b in range(3)] for a in range(3)]
                    for name in bank_delay.TABLES} for pin in BANK.outputs}
    return {"arcs": {"index_1": index_1, "index_2": index_2, "tables": tables, "max_capacitance": 150e-15,
                     "max_transition": 1.5e-9}, "refinement": {"missed": False}}


def run_sample(bench, entry, measured_at_point):
    plan = bank_delay.sample_plan(bench, entry)
    requests = next(plan)
    assert len(requests) == 3 and all(len(r.trials) == 1 for r in requests)
    assert requests[0].trials[0]["slew"] == 53e-12 and requests[0].trials[0]["load"] == 8e-15
    try:
        plan.send([[measured_at_point(k)] for k in range(3)])
    except StopIteration as stop:
        return stop.value
    raise AssertionError("the sample plan asked for a second round")


def test_sample_point_that_agrees_is_written(bench):
    entry = committed()
    at_point = 504e-12  # (1, 1) of the committed tables
    arcs, refinement = run_sample(bench, entry, lambda k: values_for(delay=at_point - 0.4e-12 + k * 0.1e-12, step=0))
    assert arcs["tables"]["q0"]["cell_rise"][1][1] == pytest.approx(at_point - 0.2e-12)
    assert arcs["tables"]["q0"]["cell_rise"][0][0] == entry["arcs"]["tables"]["q0"]["cell_rise"][0][0]
    assert refinement["sample_point"] == [1, 1]


def test_sample_point_just_past_its_bound_fails(bench):
    entry = committed()
    allowance = SAMPLE_BOUND.allowance(504e-12)
    with pytest.raises(CharacterisationError, match="differ from the committed tables"):
        run_sample(bench, entry, lambda k: values_for(delay=504e-12 + allowance * 1.05, step=0))
    run_sample(bench, entry, lambda k: values_for(delay=504e-12 + allowance * 0.95, step=0))
