import pytest

from drubank import assemble, constraint, pulse_width, search
from drubank.cells import DLCLKP_4, SDLCLKP_1
from drubank.characterise import Characteriser
from drubank.plans import CharacterisationError, together
from drubank.runner import Runner
from drubank.search import SearchError

from test_characterise import CORNER, KIT_THRESHOLDS, MAX_TRANSITION, PS, VDD

REFERENCE = 80 * PS


def characteriser(runner=None, netlists=None):
    return Characteriser(CORNER, runner, netlists or {}, KIT_THRESHOLDS, MAX_TRANSITION)


def pwl_points(text):
    values = [float(value) for value in text.split()]
    return list(zip(values[0::2], values[1::2]))


def middle(text):
    points = pwl_points(text)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no 50 percent crossing in {text}")


# RULES

@pytest.mark.parametrize("edge, kind", [("rise", "setup"), ("fall", "hold")])
def test_pushout_just_past_the_bound_fails(edge, kind):
    arc = constraint.Arc(SDLCLKP_1, "GATE", kind, edge)
    bound = 1.1 * REFERENCE
    assert constraint.passes(arc, {"peak": VDD, "level": VDD, "delay": bound * 0.999}, REFERENCE, VDD)
    assert not constraint.passes(arc, {"peak": VDD, "level": VDD, "delay": bound * 1.001}, REFERENCE, VDD)


@pytest.mark.parametrize("edge, kind", [("rise", "setup"), ("fall", "hold")])
def test_pulse_needs_full_swing_and_an_edge(edge, kind):
    arc = constraint.Arc(SDLCLKP_1, "GATE", kind, edge)
    assert constraint.passes(arc, {"peak": VDD, "level": 0.901 * VDD, "delay": REFERENCE}, REFERENCE, VDD)
    assert not constraint.passes(arc, {"peak": VDD, "level": 0.899 * VDD, "delay": REFERENCE}, REFERENCE, VDD)
    assert not constraint.passes(arc, {"peak": VDD, "level": VDD}, REFERENCE, VDD)


@pytest.mark.parametrize("edge, kind", [("rise", "hold"), ("fall", "setup")])
def test_still_output_just_past_ten_percent_fails(edge, kind):
    arc = constraint.Arc(SDLCLKP_1, "SCE", kind, edge)
    assert arc.rule == constraint.STILL
    assert constraint.passes(arc, {"peak": 0.099 * VDD, "level": 0.0}, None, VDD)
    assert not constraint.passes(arc, {"peak": 0.101 * VDD, "level": 0.0}, None, VDD)


def test_rules_follow_the_architecture_table():
    assert {(kind, edge): constraint.Arc(DLCLKP_4, "GATE", kind, edge).rule
            for kind in constraint.KINDS for edge in constraint.EDGES} == {
        ("setup", "rise"): "pulse", ("hold", "rise"): "still", ("setup", "fall"): "still", ("hold", "fall"): "pulse"}


def test_reference_must_show_the_rule():
    pulse = constraint.Arc(SDLCLKP_1, "GATE", "setup", "rise")
    still = constraint.Arc(SDLCLKP_1, "GATE", "setup", "fall")
    assert constraint.reference_delay(pulse, {"peak": VDD, "level": VDD, "delay": REFERENCE}, VDD, "t") == REFERENCE
    assert constraint.reference_delay(still, {"peak": 0.05, "level": 0.0}, VDD, "t") is None
    with pytest.raises(CharacterisationError, match="no full pulse"):
        constraint.reference_delay(pulse, {"peak": VDD, "level": VDD}, VDD, "t")
    with pytest.raises(CharacterisationError, match="must stay below"):
        constraint.reference_delay(still, {"peak": 1.2, "level": 0.0}, VDD, "t")


@pytest.mark.parametrize("pin, kind, edge", [("GATE", "setup", "rise"), ("SCE", "clear", "rise"),
                                             ("CLK", "setup", "rise"), ("GATE", "setup", "up")])
def test_unknown_arcs_fail(pin, kind, edge):
    if (pin, kind, edge) == ("GATE", "setup", "rise"):
        with pytest.raises(CharacterisationError):
            constraint.Arc(DLCLKP_4, "SCE", kind, edge)
        return
    with pytest.raises(CharacterisationError):
        constraint.Arc(SDLCLKP_1, pin, kind, edge)


# TRIAL TIMING

@pytest.mark.parametrize("kind, edge, offset", [("setup", "rise", 97), ("setup", "fall", -30),
                                                ("hold", "rise", -49), ("hold", "fall", 250)])
def test_offset_runs_between_the_fifty_percent_points(kind, edge, offset):
    bench = characteriser()
    arc = constraint.Arc(SDLCLKP_1, "GATE", kind, edge)
    trial = constraint.trial(bench, arc, 250 * PS, 60 * PS, offset)
    clock, data = middle(trial["pwl"]["CLK"]), middle(trial["pwl"]["GATE"])
    shift = data - clock
    # PWL times are written to six digits, 0.01 ps at the longest trial
    assert shift == pytest.approx(-offset * PS if kind == "setup" else offset * PS, abs=0.01 * PS)
    assert pwl_points(trial["pwl"]["GATE"])[0][1] == (0.0 if edge == "rise" else VDD)
    assert [level for _, level in pwl_points(trial["pwl"]["SCE"])] == [0.0, 0.0]
    assert min(t for t, _ in pwl_points(trial["pwl"]["GATE"])[1:]) >= constraint.PREAMBLE - 1e-15
    # the decision comes while CLK is still at the rail
    assert pwl_points(trial["pwl"]["CLK"])[-1] == (pytest.approx(trial["stop"]), VDD)
    assert trial["window_to"] < trial["stop"]


def test_reference_lies_beyond_both_ramps():
    bench = characteriser()
    far = constraint.reference_point(bench, 1500 * PS, 10 * PS)
    assert far == search.lattice(bench.ramp(1500 * PS) + bench.ramp(10 * PS) + 1e-9)


# SEARCH WITH A FAKE CELL

def fake_search(bracket, boundary, kind="setup", edge="rise", committed=None, asked=None):
    """Answers every trial from a boundary in lattice points, with a pushout that grows near it."""
    arc = constraint.Arc(SDLCLKP_1, "GATE", kind, edge)
    plan = constraint.search_plan(characteriser(), arc, 60 * PS, 60 * PS, bracket, committed)
    requests = next(plan)
    while True:
        measured = []
        for trial in requests[0].trials:
            point = search.lattice(trial["offset"])
            if asked is not None:
                asked.append(point)
            good = point >= boundary
            if arc.rule == constraint.PULSE:
                values = {"peak": VDD, "level": VDD if good else 0.0, "delay": REFERENCE * (1.05 if good else 1.3)}
            else:
                values = {"peak": 0.0 if good else VDD, "level": 0.0}
            measured.append(values)
        try:
            requests = plan.send([measured])
        except StopIteration as stop:
            return stop.value


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_fake_search_finds_the_boundary_from_two_brackets(kind, edge):
    wide = fake_search(None, -37, kind, edge)
    narrow = fake_search(search.narrow_bracket(-33 * PS), -37, kind, edge)
    assert wide["value"] == narrow["value"] == -37 * PS
    assert wide["failing"] == -38 * PS
    assert narrow["trials"] < wide["trials"]


def test_fake_search_that_cannot_bracket_fails():
    with pytest.raises(SearchError, match="no bracket"):
        fake_search((5000, 5016), -10 ** 6)


# PULSE WIDTH

@pytest.mark.parametrize("width", [40, 120, 2500, 4000])
@pytest.mark.parametrize("slew", [10 * PS, 1500 * PS])
def test_pulse_fifty_percent_points_lie_width_apart(width, slew):
    bench = characteriser()
    for sense in pulse_width.SENSES:
        trial = pulse_width.trial(bench, SDLCLKP_1, sense, slew, width)
        points = pwl_points(trial["pwl"]["CLK"])
        times = [t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)
                 for (t0, v0), (t1, v1) in zip(points, points[1:]) if (v0 - VDD / 2) * (v1 - VDD / 2) < 0]
        pulse = [t for t in times if trial["window_from"] <= t <= trial["window_to"]][:2]
        assert pulse[1] - pulse[0] == pytest.approx(width * PS, abs=0.01 * PS)
        gate = pwl_points(trial["pwl"]["GATE"])
        first, last = {"high": (VDD, VDD), "low": (VDD, VDD), "low_taking_high": (0.0, VDD),
                       "low_taking_low": (VDD, 0.0)}[sense]
        assert (gate[0][1], gate[-1][1]) == (first, last)
        # a new GATE level arrives while CLK is high, before the pulse
        changes = [t for (t, v), (_, w) in zip(gate, gate[1:]) if v != w]
        assert all(trial["window_from"] - 0.5e-9 > t > 1e-9 for t in changes)
        assert pwl_points(trial["pwl"]["SCE"])[0][1] == 0.0


def test_pulse_of_no_width_fails():
    with pytest.raises(CharacterisationError, match="no 50 percent crossing"):
        pulse_width.pulse_points(1e-9, 1e-10, 0.0, 0.0, VDD)


# PULSE RULES
# Each rule is held just inside and just outside every limit, and against a
# trial whose GCLK never falls.

PULSE_REFERENCE = 60 * PS


def pulse_values(sense, **changes):
    good = {"high": {"high": VDD, "low": 0.0, "settled": 0.0, "check": VDD, "delay": PULSE_REFERENCE},
            "low": {"high": VDD, "low": 0.0, "settled": VDD, "check": VDD, "delay": PULSE_REFERENCE},
            "low_taking_high": {"high": VDD, "low": 0.0, "settled": VDD, "check": VDD, "delay": PULSE_REFERENCE},
            "low_taking_low": {"high": 0.0, "low": 0.0, "settled": 0.0, "check": 0.0, "delay": PULSE_REFERENCE}}
    return {**good[sense], **changes}


@pytest.mark.parametrize("sense, name, inside, outside", [
    ("high", "high", 0.901 * VDD, 0.899 * VDD),
    ("high", "settled", 0.099 * VDD, 0.101 * VDD),
    ("high", "check", 0.901 * VDD, 0.899 * VDD),
    ("high", "delay", 1.0999 * PULSE_REFERENCE, 1.1001 * PULSE_REFERENCE),
    ("low", "low", 0.099 * VDD, 0.101 * VDD),
    ("low", "settled", 0.901 * VDD, 0.899 * VDD),
    ("low", "delay", 1.0999 * PULSE_REFERENCE, 1.1001 * PULSE_REFERENCE),
    ("low_taking_high", "settled", 0.901 * VDD, 0.899 * VDD),
    ("low_taking_high", "delay", 1.0999 * PULSE_REFERENCE, 1.1001 * PULSE_REFERENCE),
    ("low_taking_low", "high", 0.099 * VDD, 0.101 * VDD),
])
def test_pulse_rules_just_past_each_limit(sense, name, inside, outside):
    assert pulse_width.passes(sense, pulse_values(sense, **{name: inside}), PULSE_REFERENCE, VDD)
    assert not pulse_width.passes(sense, pulse_values(sense, **{name: outside}), PULSE_REFERENCE, VDD)


@pytest.mark.parametrize("sense", pulse_width.SENSES)
def test_pulse_whose_gclk_never_falls_fails(sense):
    # a high pulse swallowed leaves GCLK low, so its GCLK never rises, and every low pulse leaves it high
    if sense == "high":
        values = {"high": 0.0, "low": 0.0, "settled": 0.0, "check": VDD}
    else:
        values = {"high": VDD, "low": VDD, "settled": VDD, "check": VDD}
    if sense == "low_taking_high":
        values = {"high": 0.0, "low": 0.0, "settled": 0.0, "check": 0.0}
    assert not pulse_width.passes(sense, values, PULSE_REFERENCE, VDD)


def test_full_pulse_without_its_edge_fails():
    for sense in ("high", "low", "low_taking_high"):
        values = pulse_values(sense)
        del values["delay"]
        assert not pulse_width.passes(sense, values, PULSE_REFERENCE, VDD)


def test_pulse_reference_must_show_the_rule():
    assert pulse_width.reference_delay("low", pulse_values("low"), VDD, "t") == PULSE_REFERENCE
    assert pulse_width.reference_delay("low_taking_low", pulse_values("low_taking_low"), VDD, "t") == PULSE_REFERENCE
    with pytest.raises(CharacterisationError, match="no GCLK full pulse"):
        pulse_width.reference_delay("high", {k: v for k, v in pulse_values("high").items() if k != "delay"}, VDD, "t")
    with pytest.raises(CharacterisationError, match="no full pulse"):
        pulse_width.reference_delay("low", pulse_values("low", low=0.5 * VDD), VDD, "t")
    with pytest.raises(CharacterisationError, match="no GCLK fall"):
        pulse_width.reference_delay("low_taking_low", {"high": VDD, "low": VDD, "settled": VDD, "check": VDD}, VDD, "t")
    with pytest.raises(CharacterisationError, match="must end below"):
        pulse_width.reference_delay("low_taking_low", pulse_values("low_taking_low", settled=0.2 * VDD), VDD, "t")


def test_still_window_starts_at_the_clock_fall_plus_the_reference_delay():
    bench = characteriser()
    slew = 60 * PS
    start = pulse_width.still_window(bench, "low_taking_low", slew, 145 * PS)
    trial = pulse_width.trial(bench, DLCLKP_4, "low_taking_low", slew, 156, start)
    points = pwl_points(trial["pwl"]["CLK"])
    falls = [t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(points, points[1:])
             if v0 > VDD / 2 > v1]
    assert trial["window_from"] == pytest.approx(falls[0] + 145 * PS, abs=0.01 * PS)
    assert (trial["trigger_edge"], trial["target_edge"]) == ("FALL", "FALL")
    assert float(trial["target_level"]) == pytest.approx(pulse_width.ANCHOR_SHARE * VDD)
    # the window is anchored on stimulus times, so it is the same for every width
    longer = pulse_width.trial(bench, DLCLKP_4, "low_taking_low", slew, 400, start)
    assert longer["window_from"] == trial["window_from"] and longer["window_to"] > trial["window_to"]
    with pytest.raises(CharacterisationError, match="outside the pulse's window"):
        pulse_width.trial(bench, DLCLKP_4, "low_taking_low", slew, 156, trial["window_to"] + PS)


def fake_entry(table, boundaries, committed=None):
    """Drive one table entry against a boundary per sense, in lattice points; the trials of each round are kept."""
    bench = characteriser()
    plan = pulse_width.entry_plan(bench, SDLCLKP_1, table, 10 * PS, committed=committed)
    requests = next(plan)
    rounds = []
    while True:
        measured = []
        rounds.append([trial for request in requests for trial in request.trials])
        for request in requests:
            values = []
            for trial in request.trials:
                sense = trial["name"].split()[2]
                good = search.lattice(trial["width"]) >= boundaries[sense]
                values.append(pulse_values(sense) if good else
                              pulse_values(sense, high=VDD / 2, low=VDD / 2, settled=VDD / 2, delay=2 * PULSE_REFERENCE))
            measured.append(values)
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return {**stop.value, "rounds": rounds}


@pytest.mark.parametrize("boundaries", [{"low": 72, "low_taking_high": 81, "low_taking_low": 125},
                                        {"low": 125, "low_taking_high": 81, "low_taking_low": 72},
                                        {"low": 81, "low_taking_high": 125, "low_taking_low": 72}])
def test_low_pulse_entry_takes_the_longest_sense(boundaries):
    result = fake_entry("fall_constraint", {"high": 50, **boundaries})
    assert (result["value"], result["failing"]) == (search.seconds(125), search.seconds(124))


def test_pulse_reference_runs_alone_before_any_width():
    result = fake_entry("fall_constraint", {"high": 50, "low": 72, "low_taking_high": 81, "low_taking_low": 125})
    first = result["rounds"][0]
    assert len(first) == 3 and all(trial["width"] == first[0]["width"] for trial in first)
    assert first[0]["width"] == search.seconds(pulse_width.default_bracket(characteriser(), 10 * PS)[1])


def test_high_pulse_entry_is_the_high_sense_alone():
    result = fake_entry("rise_constraint", {"high": 64, "low": 300, "low_taking_high": 300, "low_taking_low": 300})
    assert result["value"] == 64 * PS
    with pytest.raises(CharacterisationError, match="no pulse width"):
        next(pulse_width.entry_plan(characteriser(), SDLCLKP_1, "cell_rise", 10 * PS))


# CONFIRMATION OF A COMMITTED ENTRY
# A committed point that passes in every merged search and fails one step
# shorter in at least one is where a search ends, so it stands with two trials
# a search; anything else is searched as before.

BOUNDARIES = {"high": 50, "low": 72, "low_taking_high": 81, "low_taking_low": 125}


@pytest.mark.parametrize("committed, confirmed", [(125, True), (126, False), (124, False), (140, False)])
def test_committed_pulse_entry_gives_the_searched_value(committed, confirmed):
    searched = fake_entry("fall_constraint", BOUNDARIES)
    result = fake_entry("fall_constraint", BOUNDARIES, committed)
    assert result["value"] == searched["value"] == search.seconds(125)
    assert result["failing"] == searched["failing"]
    assert result["confirmed"] is confirmed
    assert (len(result["rounds"]) == 2) is confirmed


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
@pytest.mark.parametrize("committed, confirmed", [(-37, True), (-36, False), (-38, False), (-10, False)])
def test_committed_constraint_entry_gives_the_searched_value(kind, edge, committed, confirmed):
    searched = fake_search(None, -37, kind, edge)
    result = fake_search(None, -37, kind, edge, committed)
    assert result["value"] == searched["value"] == search.seconds(-37)
    assert result["failing"] == searched["failing"] == search.seconds(-38)
    assert result["confirmed"] is confirmed
    # a confirmed pulse pair runs with its far reference, a still pair without
    pair = 3 if constraint.Arc(SDLCLKP_1, "GATE", kind, edge).rule == constraint.PULSE else 2
    assert (result["trials"] == pair) is confirmed


# NGSPICE

@pytest.fixture(scope="module")
def gate_bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("constraint")
    netlists = {path.stem: path.resolve() for path in assemble.assemble(["sdlclkp_1", "dlclkp_4"], build)}
    return characteriser(Runner(build, jobs=2), netlists)


def test_four_edges_search_on_sdlclkp_1_from_two_brackets(gate_bench):
    arcs = [constraint.Arc(SDLCLKP_1, "GATE", kind, edge) for kind in constraint.KINDS for edge in constraint.EDGES]
    wide = gate_bench.drive(together(*[constraint.search_plan(gate_bench, arc, 60 * PS, 60 * PS) for arc in arcs]))
    narrow = gate_bench.drive(together(*[
        constraint.search_plan(gate_bench, arc, 60 * PS, 60 * PS, search.narrow_bracket(result["value"] + 5 * PS))
        for arc, result in zip(arcs, wide)]))
    assert [r["value"] for r in wide] == [r["value"] for r in narrow]
    for arc, result in zip(arcs, wide):
        assert result["failing"] == pytest.approx(result["value"] - PS, abs=1e-16)
        assert (result["reference_delay"] is None) == (arc.rule == constraint.STILL)
    # a rising GATE may arrive later than a falling one, the latch flips faster to its high state
    setup_rise, setup_fall = wide[0]["value"], wide[1]["value"]
    assert setup_rise != setup_fall


def test_search_far_from_the_boundary_fails(gate_bench):
    arc = constraint.Arc(SDLCLKP_1, "GATE", "setup", "rise")
    with pytest.raises(SearchError, match="no bracket"):
        gate_bench.drive(constraint.search_plan(gate_bench, arc, 60 * PS, 60 * PS, (3000, 3016)))


def test_dlclkp_4_swallows_the_review_pulse(gate_bench):
    # a 40 ps CLK pulse at 20 ps ramps gave a 62 mV GCLK peak in the second review's case
    result = gate_bench.drive(pulse_width.search_plan(gate_bench, DLCLKP_4, "high", 10 * PS))
    assert result["value"] > 40 * PS


# RUNT PULSE ON THE KIT CELL FILE
# A 156 ps low pulse on dlclkp_4 at 0.06 ns slew, loading a low GATE, ends
# with GCLK low but first sends a full-height runt down the gated clock. The
# still rule looks at the whole window from the CLK fall plus the reference
# delay, so it fails that pulse, and the first clean width is 171 ps.

@pytest.fixture(scope="module")
def kit_bench(tmp_path_factory):
    from drubank.verify.constraints import kit_characteriser
    return kit_characteriser(CORNER, Runner(tmp_path_factory.mktemp("kit"), jobs=2))


def test_dlclkp_4_runt_low_pulse_fails_the_still_rule(kit_bench):
    slew = 60 * PS
    reference = kit_bench.drive(pulse_width.reference_plan(kit_bench, DLCLKP_4, "low_taking_low", slew))
    window = pulse_width.still_window(kit_bench, "low_taking_low", slew, reference)
    trials = [pulse_width.trial(kit_bench, DLCLKP_4, "low_taking_low", slew, width, window) for width in (156, 171)]
    runt, clean = kit_bench.run("pulse_width", DLCLKP_4, "runt pulse", trials, pulse_width.REQUIRED,
                                pulse_width.OPTIONAL, pulse_width.context(DLCLKP_4))
    print(f"GCLK highest in the window: {runt['high']:.3f} V at 156 ps, {clean['high']:.3f} V at 171 ps")
    assert runt["high"] > 0.9 * VDD and runt["settled"] < 0.1 * VDD
    assert not pulse_width.passes("low_taking_low", runt, reference, VDD)
    assert pulse_width.passes("low_taking_low", clean, reference, VDD)


# COMMITTED TABLE AGAINST A SEARCH
# The low-pulse table of dlclkp_4 bends between 60 and 107.5 ps. It must hold
# within the 5 ps of the own check at the runt slew and between the old
# midpoints. At 84 ps it misses by 5.2 ps even at 12 points, so the table is
# left out of the library and the case is a listed miss.

def committed_group(name):
    import json
    from pathlib import Path
    values = Path(__file__).resolve().parent.parent / "lib" / "tt_027C_1v80" / "drubank_cells_tt_027C_1v80.json"
    return json.loads(values.read_text())["entries"][name]["group"]


@pytest.mark.parametrize("slew", [
    60 * PS,
    pytest.param(84 * PS, marks=pytest.mark.xfail(strict=True, reason="listed miss, the table is left out of the "
                                                  "library: design:probe:dlclkp_4/CLK/min_pulse_width")),
])
def test_dlclkp_4_low_pulse_between_midpoints(kit_bench, slew):
    from drubank import tables
    group = committed_group("sky130_fd_sc_hd__dlclkp_4.CLK.min_pulse_width")
    table = tables.interpolate_1d(group["fall_constraint_index_1"], group["fall_constraint"], slew)
    # a confirmed lattice point is the search's result, so the table's value is confirmed first
    result = kit_bench.drive(pulse_width.entry_plan(kit_bench, DLCLKP_4, "fall_constraint", slew,
                                                    committed=search.lattice(table)))
    print(f"dlclkp_4 low pulse at {slew:.3g} s slew: table {table:.4g} s, searched {result['value']:.4g} s")
    assert abs(result["value"] - table) <= 5 * PS


@pytest.mark.parametrize("kind, edge", [("setup", "fall"), ("hold", "rise")])
def test_still_search_after_a_failed_confirmation_runs_its_reference(kind, edge):
    far = constraint.reference_point(characteriser(), 60 * PS, 60 * PS)
    confirmed, searched = [], []
    fake_search(None, -37, kind, edge, -37, confirmed)
    fake_search(None, -37, kind, edge, -20, searched)
    assert far not in confirmed and far in searched
