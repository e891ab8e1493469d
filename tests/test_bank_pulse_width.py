import re

import pytest

from drubank import assemble, search
from drubank import bank_pulse_width as bpw
from drubank.bank_pulse_width import PulseWidthError
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import level
from drubank.pulse_width import CLOCK_HIGH, PREAMBLE, SENSES
from drubank.runner import Runner

from test_constraint import pwl_points

PS = 1e-12
CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
REFERENCE = 470 * PS  # CLK to Q[i]
FALL_REFERENCE = 120 * PS  # CLK fall to GCLK at the anchor level
INPUTS = {"clk", "gate", "sce", "scd", "te_b", *(f"d{i}" for i in range(8))}
LOW_SENSES = [sense for sense in SENSES if sense != "high"]


class Bench:
    """Stands in for the characteriser: a 20 to 80 percent slew is 0.6 of its ramp."""
    corner = CORNER
    thresholds = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5}
    settings = {"constraint_slews": [10 * PS, 250 * PS, 1500 * PS]}

    def ramp(self, slew):
        return slew / 0.6


BENCH = Bench()


def crossings(text, falling=None):
    points = pwl_points(text)
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0 and falling in (None, v0 > v1):
            found.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


# MEASURES OF ONE TRIAL

def output_values(name, rule, passed, delay=REFERENCE):
    """Measures of one register that passes its rule, or that keeps its old value (a switch) or moves (a still)."""
    kind, rail = rule
    target, other = level(rail, VDD), level(1 - rail, VDD)
    if kind == "switch" and passed:
        values = {"level": target, "high": VDD, "low": 0.0, "kept_high": target, "kept_low": target, "delay": delay}
    elif kind == "switch":
        values = {"level": other, "high": other, "low": other, "kept_high": other, "kept_low": other}
    else:
        moved = target if passed else other
        values = {"level": moved, "high": max(target, moved), "low": min(target, moved), "kept_high": moved,
                  "kept_low": moved}
    return {f"{measure}_{name}": value for measure, value in values.items()}


def gclk_values(sense, passed):
    """GCLK of a passing trial, or of one whose pulse is swallowed (or, for the still rule, passes through)."""
    full = {"high": {"level": 0.0, "high": VDD, "low": 0.0},
            "low": {"level": VDD, "high": VDD, "low": 0.0},
            "low_taking_high": {"level": VDD, "high": VDD, "low": 0.0},
            "low_taking_low": {"level": 0.0, "high": 0.0, "low": 0.0}}[sense]
    swallowed = {"high": {"level": 0.0, "high": 0.0, "low": 0.0},
                 "low": {"level": VDD, "high": VDD, "low": VDD},
                 "low_taking_high": {"level": 0.0, "high": 0.0, "low": 0.0},
                 "low_taking_low": {"level": VDD, "high": VDD, "low": 0.0}}[sense]
    values = full if passed else swallowed
    delay = FALL_REFERENCE if sense == "low_taking_low" else REFERENCE / 2
    values = {**values, "kept_high": values["level"], "kept_low": values["level"], "delay": delay}
    return {f"{measure}_gclk": value for measure, value in values.items()}


def trial_values(sense, passed=True, failing=None):
    """Measures of a whole trial; failing names the one output that breaks its rule."""
    values = {}
    for name, rule in bpw.expected(sense).items():
        good = passed and name != failing
        values.update(gclk_values(sense, good) if name == "gclk" else output_values(name, rule, good))
    return values


def references(sense):
    return {"gclk": FALL_REFERENCE} if sense == "low_taking_low" else {f"q{i}": REFERENCE for i in range(8)}


def passes(sense, **changes):
    values = trial_values(sense)
    values.update(changes)
    return bpw.passes(sense, values, references(sense), VDD)


# PASS-FAIL RULES
# Bit i starts at i mod 2 and a passing edge writes the other word, so q0 rises and q1 falls.

@pytest.mark.parametrize("sense, measure, inside, outside", [
    ("high", "high_gclk", 0.901 * VDD, 0.899 * VDD),
    ("high", "level_gclk", 0.099 * VDD, 0.101 * VDD),
    ("high", "level_q0", 0.901 * VDD, 0.899 * VDD),
    ("high", "level_q1", 0.099 * VDD, 0.101 * VDD),
    ("high", "delay_q3", 1.0999 * REFERENCE, 1.1001 * REFERENCE),
    ("high", "kept_low_q4", 0.501 * VDD, 0.499 * VDD),
    ("low", "low_gclk", 0.099 * VDD, 0.101 * VDD),
    ("low", "level_gclk", 0.901 * VDD, 0.899 * VDD),
    ("low", "delay_q6", 1.0999 * REFERENCE, 1.1001 * REFERENCE),
    ("low", "kept_high_q1", 0.499 * VDD, 0.501 * VDD),
    ("low_taking_high", "level_gclk", 0.901 * VDD, 0.899 * VDD),
    ("low_taking_high", "delay_q2", 1.0999 * REFERENCE, 1.1001 * REFERENCE),
    ("low_taking_high", "level_q7", 0.099 * VDD, 0.101 * VDD),
    ("low_taking_low", "high_gclk", 0.099 * VDD, 0.101 * VDD),
    ("low_taking_low", "high_q0", 0.099 * VDD, 0.101 * VDD),
    ("low_taking_low", "low_q0", -0.099 * VDD, -0.101 * VDD),
    ("low_taking_low", "low_q1", 0.901 * VDD, 0.899 * VDD),
    ("low_taking_low", "high_q7", 1.099 * VDD, 1.101 * VDD),
])
def test_rules_just_past_each_limit(sense, measure, inside, outside):
    assert passes(sense, **{measure: inside})
    assert not passes(sense, **{measure: outside})


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("register", ["q0", "q5"])
def test_register_that_keeps_its_old_word_or_moves_fails(sense, register):
    assert bpw.passes(sense, trial_values(sense), references(sense), VDD)
    assert not bpw.passes(sense, trial_values(sense, failing=register), references(sense), VDD)


@pytest.mark.parametrize("sense", SENSES)
def test_swallowed_pulse_fails(sense):
    assert not bpw.passes(sense, trial_values(sense, failing="gclk"), references(sense), VDD)
    assert not bpw.passes(sense, trial_values(sense, passed=False), references(sense), VDD)


@pytest.mark.parametrize("sense, measure", [("high", "level_q3"), ("low", "low_gclk"),
                                            ("low_taking_high", "kept_low_q0"), ("low_taking_low", "high_gclk"),
                                            ("low_taking_low", "low_q6")])
def test_missing_required_measure_fails(sense, measure):
    values = trial_values(sense)
    del values[measure]
    with pytest.raises(PulseWidthError, match=f"lacks the required measures {measure}"):
        bpw.passes(sense, values, references(sense), VDD)
    with pytest.raises(PulseWidthError, match=f"lacks the required measures {measure}"):
        bpw.reference_delays(sense, values, VDD, "far")


@pytest.mark.parametrize("sense", ["high", "low", "low_taking_high"])
def test_register_without_its_edge_fails(sense):
    values = trial_values(sense)
    del values["delay_q4"]
    assert not bpw.passes(sense, values, references(sense), VDD)
    with pytest.raises(PulseWidthError, match="does not show q4 switch at 1"):
        bpw.reference_delays(sense, values, VDD, "far")


def test_reference_gives_the_delays_a_trial_is_judged_against():
    assert bpw.reference_delays("high", trial_values("high"), VDD, "far") == references("high")
    assert bpw.reference_delays("low_taking_low", trial_values("low_taking_low"), VDD, "far") == {
        "gclk": FALL_REFERENCE}
    with pytest.raises(PulseWidthError, match="no full GCLK pulse"):
        bpw.reference_delays("low", trial_values("low", failing="gclk"), VDD, "far")
    with pytest.raises(PulseWidthError, match="must end below"):
        bpw.reference_delays("low_taking_low", {**trial_values("low_taking_low"), "level_gclk": 0.2 * VDD}, VDD, "far")
    values = trial_values("low_taking_low")
    del values["delay_gclk"]
    with pytest.raises(PulseWidthError, match="no GCLK fall to the anchor level"):
        bpw.reference_delays("low_taking_low", values, VDD, "far")
    with pytest.raises(PulseWidthError, match="does not show q2 still at 0"):
        bpw.reference_delays("low_taking_low", trial_values("low_taking_low", failing="q2"), VDD, "far")


# TRIAL TIMING

@pytest.mark.parametrize("width", [40, 120, 2500, 4000])
@pytest.mark.parametrize("slew", [10 * PS, 1500 * PS])
@pytest.mark.parametrize("sense", SENSES)
def test_pulse_fifty_percent_points_lie_width_apart(sense, width, slew):
    trial = bpw.trial(BENCH, sense, slew, width)
    assert set(trial["pwl"]) == INPUTS
    clock = trial["pwl"]["clk"]
    start, decision = float(trial["start"]), float(trial["decision"])
    pulse = [t for t in crossings(clock) if start <= t <= decision]
    assert len(pulse) == 2 and pulse[1] - pulse[0] == pytest.approx(width * PS, abs=0.01 * PS)
    assert decision == pytest.approx(start + width * PS + BENCH.ramp(slew) + CLOCK_HIGH, abs=0.01 * PS)

    # the reference trial's registers are held from the judged edge on
    assert float(trial["outputs"]["q3"]["kept_from"]) == pytest.approx(pulse[0 if sense == "high" else 1],
                                                                      abs=0.01 * PS)

    # GATE and the data change while CLK is high, before the pulse
    gate = pwl_points(trial["pwl"]["gate"])
    assert (gate[0][1], gate[-1][1]) == tuple(level(v, VDD) for v in bpw.GATE_LEVELS[sense])
    before, after = bpw.data_words(sense)
    for i in range(8):
        data = pwl_points(trial["pwl"][f"d{i}"])
        assert (data[0][1], data[-1][1]) == (level(before[i], VDD), level(after[i], VDD))
    if sense != "high":
        changes = [t for pin in ("gate", "d0") for (t, v), (_, w) in
                   zip(pwl_points(trial["pwl"][pin]), pwl_points(trial["pwl"][pin])[1:]) if v != w]
        assert all(PREAMBLE + BENCH.ramp(slew) < t < start - 0.5e-9 for t in changes)
    assert all(value == 0.0 for pin in ("sce", "scd", "te_b") for _, value in pwl_points(trial["pwl"][pin]))


def test_high_pulse_starts_each_register_opposite_to_its_data():
    assert bpw.WORD == (0, 1, 0, 1, 0, 1, 0, 1)
    before, after = bpw.data_words("high")
    assert before == after == tuple(1 - bit for bit in bpw.WORD)
    for sense in LOW_SENSES:
        assert bpw.data_words(sense) == (bpw.WORD, tuple(1 - bit for bit in bpw.WORD))


@pytest.mark.parametrize("slew", [60 * PS, 1500 * PS])
def test_still_window_starts_at_the_clock_fall_plus_the_reference_delay(slew):
    found = {"gclk": FALL_REFERENCE}
    trial = bpw.trial(BENCH, "low_taking_low", slew, 156, found)
    fall = crossings(trial["pwl"]["clk"], falling=True)[0]
    assert float(trial["window_from"]) == pytest.approx(fall + FALL_REFERENCE, abs=0.01 * PS)
    outputs = trial["outputs"]
    assert (outputs["gclk"]["trigger_edge"], outputs["gclk"]["target_edge"]) == ("FALL", "FALL")
    assert float(outputs["gclk"]["target_level"]) == pytest.approx(0.05 * VDD)

    # anchored on stimulus times, so the same for every width
    longer = bpw.trial(BENCH, "low_taking_low", slew, 900, found)
    assert longer["window_from"] == trial["window_from"] and float(longer["decision"]) > float(trial["decision"])
    reach = float(trial["decision"]) - fall
    with pytest.raises(PulseWidthError, match="still window start"):
        bpw.trial(BENCH, "low_taking_low", slew, 156, {"gclk": reach + PS})
    assert bpw.trial(BENCH, "low_taking_low", slew, 156)["window_from"] == trial["start"]


def test_pushout_deadline_past_the_decision_time_fails():
    trial = bpw.trial(BENCH, "high", 60 * PS, 40)
    room = float(trial["decision"]) - float(trial["outputs"]["q0"]["kept_from"])
    found = {f"q{i}": 0.999 * room / 1.1 for i in range(8)}
    assert float(bpw.trial(BENCH, "high", 60 * PS, 40, found)["outputs"]["q5"]["kept_from"]) < float(
        trial["decision"])
    found["q5"] = 1.001 * room / 1.1
    with pytest.raises(PulseWidthError, match="pushout deadline of q5"):
        bpw.trial(BENCH, "high", 60 * PS, 40, found)


# SEARCH WITH A FAKE BANK

def fake_entry(table, boundaries, committed=None):
    """Drive one table entry at 60 ps against a boundary per sense, in lattice points."""
    plan = bpw.entry_plan(BENCH, table, 60 * PS, committed=committed)
    return drive(plan, lambda sense, trial: boundaries[sense])


def drive(plan, boundary):
    """Answer every trial from boundary(sense, trial); an entry's result also keeps the trials of each round."""
    requests = next(plan)
    rounds = []
    while True:
        rounds.append([trial for request in requests for trial in request.trials])
        measured = [[trial_values(trial["sense"], search.lattice(trial["width"]) >= boundary(trial["sense"], trial))
                     for trial in request.trials] for request in requests]
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return {**stop.value, "rounds": rounds} if isinstance(stop.value, dict) else stop.value


BOUNDARIES = {"high": 137, "low": 72, "low_taking_high": 81, "low_taking_low": 125}


def test_high_entry_lands_on_its_boundary():
    result = fake_entry("rise_constraint", BOUNDARIES)
    assert (result["value"], result["failing"]) == (search.seconds(137), search.seconds(136))
    assert result["limiting"] == ["high"] and not result["confirmed"]
    assert result["trials"] == sum(len(trials) for trials in result["rounds"])
    with pytest.raises(PulseWidthError, match="no pulse width of drubank_flop8 is written as cell_rise"):
        next(bpw.entry_plan(BENCH, "cell_rise", 60 * PS))


@pytest.mark.parametrize("boundaries", [{"low": 72, "low_taking_high": 81, "low_taking_low": 125},
                                        {"low": 125, "low_taking_high": 81, "low_taking_low": 72},
                                        {"low": 81, "low_taking_high": 125, "low_taking_low": 72}])
def test_low_entry_takes_the_longest_search(boundaries):
    result = fake_entry("fall_constraint", {"high": 50, **boundaries})
    assert (result["value"], result["failing"]) == (search.seconds(125), search.seconds(124))
    assert result["limiting"] == [sense for sense, value in boundaries.items() if value == 125]
    assert result["senses"] == {sense: search.seconds(value) for sense, value in boundaries.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_longest_is_picked_in_either_order(order):
    results = [{"sense": "low", "value": 72 * PS, "failing": 71 * PS},
               {"sense": "low_taking_high", "value": 125 * PS, "failing": 124 * PS},
               {"sense": "low_taking_low", "value": 81 * PS, "failing": 80 * PS}][::order]
    chosen, limiting = bpw.longest(results)
    assert (chosen["value"], chosen["failing"], limiting) == (125 * PS, 124 * PS, ["low_taking_high"])
    with pytest.raises(PulseWidthError, match="no pulse-width searches"):
        bpw.longest([])


def test_reference_runs_alone_before_any_width():
    result = fake_entry("fall_constraint", BOUNDARIES)
    first = result["rounds"][0]
    far = bpw.default_bracket(BENCH, 60 * PS)[1]
    assert sorted(trial["sense"] for trial in first) == sorted(LOW_SENSES)
    assert all(search.lattice(trial["width"]) == far for trial in first)
    # the still window of every later trial opens at the reference delay
    later = [trial for trials in result["rounds"][1:] for trial in trials if trial["sense"] == "low_taking_low"]
    window = bpw.still_window(BENCH, "low_taking_low", 60 * PS, FALL_REFERENCE)
    assert later and all(float(trial["window_from"]) == pytest.approx(window, abs=0.01 * PS) for trial in later)


def test_boundary_beyond_the_reference_fails():
    far = bpw.default_bracket(BENCH, 60 * PS)[1]
    with pytest.raises(PulseWidthError, match="the reference trial does not show q0 switch at 1"):
        fake_entry("rise_constraint", {**BOUNDARIES, "high": far + 1})


@pytest.mark.parametrize("committed, confirmed", [(125, True), (126, False), (124, False), (140, False)])
def test_committed_entry_gives_the_searched_value(committed, confirmed):
    result = fake_entry("fall_constraint", BOUNDARIES, committed)
    assert (result["value"], result["failing"]) == (search.seconds(125), search.seconds(124))
    assert result["confirmed"] is confirmed
    assert (len(result["rounds"]) == 2 and result["trials"] == 9) is confirmed
    assert result["limiting"] == ["low_taking_low"]


def test_group_is_written_in_the_kit_form_and_confirms_from_its_own_record():
    def boundary(sense, trial):
        return BOUNDARIES[sense] + round(0.1 * trial["slew"] / PS)

    group, refinement = drive(bpw.group_plan(BENCH), boundary)
    index = BENCH.settings["constraint_slews"]
    assert group["related_pin"] == "CLK" and group["timing_type"] == "min_pulse_width"
    assert group["rise_constraint_index_1"] == group["fall_constraint_index_1"] == index
    assert group["rise_constraint"] == [search.seconds(137 + round(0.1 * s / PS)) for s in index]
    assert group["fall_constraint"] == [search.seconds(125 + round(0.1 * s / PS)) for s in index]
    assert not refinement["missed"] and refinement["confirmed"] == 0 and refinement["points"] == [3, 3]

    lookup = bpw.committed_values({"group": group, "refinement": refinement})
    assert lookup("fall_constraint", 250 * PS) == search.seconds(150)
    assert lookup("fall_constraint", 251 * PS) is None and bpw.committed_values(None) is None
    again, confirmed = drive(bpw.group_plan(BENCH, lookup), boundary)
    assert again == group and confirmed["confirmed"] == len(refinement["searched"])
    assert confirmed["trials"] < refinement["trials"]


# CI SAMPLE

def committed_entry():
    def boundary(sense, trial):
        return BOUNDARIES[sense] + round(0.1 * trial["slew"] / PS)

    group, refinement = drive(bpw.group_plan(BENCH), boundary)
    return {"group": group, "refinement": refinement}


@pytest.mark.parametrize("moved, fails", [(0, False), (1, False), (2, True), (-2, True)])
def test_sample_confirms_the_middle_entry_of_each_table(moved, fails):
    committed = committed_entry()
    middle = BENCH.settings["constraint_slews"][1]

    def boundary(sense, trial):
        return BOUNDARIES[sense] + round(0.1 * trial["slew"] / PS) + moved

    if fails:
        with pytest.raises(PulseWidthError, match="moved more than 1 ps from the committed values"):
            drive(bpw.sample_plan(BENCH, committed), boundary)
        return
    fresh, refinement = drive(bpw.sample_plan(BENCH, committed), boundary)
    assert refinement["sample_points"] == {"fall_constraint": middle, "rise_constraint": middle}
    assert fresh["rise_constraint"][1] == search.seconds(137 + round(0.1 * middle / PS) + moved)
    assert fresh["rise_constraint"][0] == committed["group"]["rise_constraint"][0]
    assert refinement["sample_confirmed"] == (2 if moved == 0 else 0)


def test_sample_refuses_a_table_not_its_search():
    committed = committed_entry()
    committed["group"]["fall_constraint"][1] += 3 * PS
    with pytest.raises(PulseWidthError, match="the committed fall_constraint at the sample point is not its search"):
        next(bpw.sample_plan(BENCH, committed))
    committed["refinement"]["searched"] = []
    with pytest.raises(PulseWidthError, match="no committed search of fall_constraint, rise_constraint"):
        next(bpw.sample_plan(BENCH, committed))


# DECK

@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


def test_bench_renders_one_transient_and_six_measures_per_output(bench):
    request = bpw.request(bench, "low_taking_low", 60 * PS, [150, 300], {"gclk": FALL_REFERENCE})
    deck = bench.deck("bank_pulse_width", request.cell, "render", trials=request.trials, **request.context)
    sections = deck.split("\n* TRIAL ")[1:]
    assert len(sections) == 2
    for k, section in enumerate(sections):
        lines = section.splitlines()
        assert sum(line.startswith("tran ") for line in lines) == 1
        assert sum(line.startswith("alter @v") for line in lines) == len(INPUTS)
        measures = [line.split()[2] for line in lines if line.startswith("meas tran ")]
        assert len(measures) == 6 * 9
        assert set(measures) == {f"{name}_{k}" for name in request.required + request.optional}
    assert re.search(r"meas tran high_gclk_0 MAX v\(xdut\.gclk\) FROM=3\.27e-09 TO=", deck)
    assert re.search(r"\.ic .*v\(xdut\.xflop1\.a_1349_413#\)=1\.8 ", deck)
    assert len(re.findall(r"^c(q\d|so) \1 0 2e-15$", deck, re.MULTILINE)) == 9


# NGSPICE
# The low pulse taking a low GATE at 60 ps slew searched to 136 ps on this bench (137 ps at scale 4), so 5 ps
# either side must fail and pass.

@pytest.fixture(scope="module")
def flop_bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("bank_pulse_width")
    netlists = {path.stem: path.resolve() for path in assemble.assemble_macros([bpw.MACRO], build)}
    return Characteriser.from_header(CORNER, Runner(build, jobs=1), netlists, kit_header(CORNER))


def test_still_window_on_the_bank_fails_short_of_the_searched_width(flop_bench):
    slew = 60 * PS
    found = flop_bench.drive(bpw.reference_plan(flop_bench, "low_taking_low", slew))
    assert 0 < found["gclk"] < 1e-9
    outcomes = flop_bench.drive(bpw.outcome_plan(flop_bench, "low_taking_low", slew, found, [131, 141]))
    assert outcomes == {131: False, 141: True}
