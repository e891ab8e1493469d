import re

import pytest

from drubank import bank_constraint as bc
from drubank import search
from drubank.bank_constraint import ConstraintError
from drubank.characterise import Characteriser
from drubank.constraint import CLOCK_HIGH, EDGES, KINDS, PUSHOUT, TABLES
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import level

from test_constraint import middle, pwl_points

PS = 1e-12
CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
REFERENCE = 300 * PS
BOUNDARIES = [-37, 12, 40, -5, 3, 27, -20, 8]  # lattice points per bit, bit 2 the strictest
INPUTS = {"clk", "gate", "sce", "scd", "te_b", *(f"d{i}" for i in range(8))}


class Bench:
    """Stands in for the characteriser: a 20 to 80 percent slew is 0.6 of its ramp."""
    corner = CORNER
    thresholds = {"output_rise": 0.5, "output_fall": 0.5}
    settings = {"constraint_slews": [10 * PS, 250 * PS, 1500 * PS]}

    def ramp(self, slew):
        return slew / 0.6

    def bench_thresholds(self):
        return {"input_rise": 0.5, "input_fall": 0.5, "output_on_rise": 0.5, "output_on_fall": 0.5}


BENCH = Bench()


def every_case():
    return [bc.case(group, kind, edge) for group in bc.GROUPS for kind in KINDS for edge in EDGES]


# STIMULUS

def stored_after(word, levels):
    """Registers after one rising CLK, and the GCLK pulse: SCE selects the scan chain, GATE or SCE opens the gate."""
    if not (levels["gate"] or levels["sce"]):
        return list(word), False
    if levels["sce"]:
        return [levels["scd"], *word[:7]], True
    return [levels[f"d{i}"] for i in range(8)], True


@pytest.mark.parametrize("case_", every_case(), ids=lambda case_: case_.name.split(" ", 1)[1])
def test_captured_value_differs_from_the_word_and_the_other_value_shows(case_):
    value = bc.captured_value(case_.kind, case_.edge)
    lanes = case_.group.lanes
    assert set(case_.levels) | set(lanes) | {"clk"} == INPUTS and not set(case_.levels) & set(lanes)
    passing, pulses = stored_after(case_.word, {**case_.levels, **{lane: value for lane in lanes}})
    failing, failing_pulses = stored_after(case_.word, {**case_.levels, **{lane: 1 - value for lane in lanes}})
    for i in range(8):
        rule, rail = case_.expected[f"q{i}"]
        assert rail == passing[i] and (rule == "switch") == (passing[i] != case_.word[i])
    if case_.group.gclk:
        assert case_.expected["gclk"] == (("switch", 1) if pulses else ("still", 0))

    # each lane's other value changes what its own outputs show
    if case_.group.pin == "D":
        assert all(passing[i] != case_.word[i] == failing[i] for i in range(8))
    elif case_.group.gclk:
        assert (passing, pulses) != (failing, failing_pulses)
    else:
        assert passing != failing


def test_sce_with_gate_low_and_a_setup_fall_keeps_every_output_still():
    case_ = bc.case(bc.group("SCE", "GATE0"), "setup", "fall")
    assert case_.expected == {**{f"q{i}": ("still", 0) for i in range(8)}, "gclk": ("still", 0)}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("edge", EDGES)
def test_sce_with_gate_high_switches_every_q(kind, edge):
    case_ = bc.case(bc.group("SCE", "GATE1"), kind, edge)
    assert all(case_.expected[f"q{i}"][0] == "switch" for i in range(8))
    assert case_.expected["gclk"] == ("switch", 1)


@pytest.mark.parametrize("case_", [case_ for case_ in every_case() if case_.group.pin in ("SCD", "SCE")],
                         ids=lambda case_: case_.name.split(" ", 1)[1])
def test_every_d_is_opposite_to_its_scan_input(case_):
    scd = case_.levels.get("scd", bc.captured_value(case_.kind, case_.edge))
    scan = [scd, *case_.word[:7]]
    assert all(case_.levels[f"d{i}"] != scan[i] for i in range(8))


def test_lane_that_cannot_change_anything_fails():
    closed = bc.Group("D", "", (("gate", 0), ("sce", 0)), "!GATE&!SCE", "GATE == 1'b0 && SCE == 1'b0", False)
    with pytest.raises(ConstraintError, match="lane d0 shows the same outputs whichever value"):
        bc.case(closed, "setup", "rise")


@pytest.mark.parametrize("pin, kind, edge, message", [("TE_B", "setup", "rise", "no stimulus"),
                                                      ("D", "recovery", "rise", "no constraint rule"),
                                                      ("D", "setup", "up", "no constraint rule")])
def test_unknown_pins_and_rules_fail(pin, kind, edge, message):
    made_up = bc.Group(pin, "", (("gate", 1), ("sce", 0)), "GATE", "GATE == 1'b1", False)
    with pytest.raises(ConstraintError, match=message):
        bc.case(made_up, kind, edge)


def test_unknown_group_fails():
    with pytest.raises(ConstraintError, match="no constraint group of SCE GATE2"):
        bc.group("SCE", "GATE2")


# PASS-FAIL RULE

def output_values(expected, passed, name="q0", delay=1.05 * REFERENCE):
    """Measures of one output that passes its rule, or keeps its old value and gives no edge."""
    rule, rail = expected
    target, other = level(rail, VDD), level(1 - rail, VDD)
    if rule == "still":
        peak = target if passed else other
        values = {"level": target, "high": max(target, peak), "low": min(target, peak),
                  "kept_high": max(target, peak), "kept_low": min(target, peak)}
    elif passed:
        values = {"level": target, "high": VDD, "low": 0.0, "kept_high": target, "kept_low": target, "delay": delay}
    else:
        values = {"level": other, "high": other, "low": other, "kept_high": other, "kept_low": other}
    return {f"{measure}_{name}": value for measure, value in values.items()}


def passes(expected, reference=REFERENCE, **changes):
    values = output_values(expected, True)
    values.update((f"{measure}_q0", value) for measure, value in changes.items())
    return bc.output_passes(expected, values, "q0", reference if expected[0] == "switch" else None, VDD)


@pytest.mark.parametrize("expected, measure, inside, outside", [
    (("still", 0), "high", 0.099 * VDD, 0.101 * VDD),
    (("still", 0), "low", -0.099 * VDD, -0.101 * VDD),
    (("still", 1), "low", 0.901 * VDD, 0.899 * VDD),
    (("still", 1), "high", 1.099 * VDD, 1.101 * VDD),
    (("switch", 1), "level", 0.901 * VDD, 0.899 * VDD),
    (("switch", 0), "level", 0.099 * VDD, 0.101 * VDD),
    (("switch", 1), "delay", 1.0999 * REFERENCE, 1.1001 * REFERENCE),
    (("switch", 0), "delay", 1.0999 * REFERENCE, 1.1001 * REFERENCE),
    (("switch", 1), "kept_low", 0.501 * VDD, 0.499 * VDD),
    (("switch", 0), "kept_high", 0.499 * VDD, 0.501 * VDD),
])
def test_output_rule_just_past_each_limit(expected, measure, inside, outside):
    assert passes(expected, **{measure: inside})
    assert not passes(expected, **{measure: outside})


@pytest.mark.parametrize("rail", [0, 1])
def test_switched_output_without_its_edge_fails(rail):
    values = output_values(("switch", rail), True)
    del values["delay_q0"]
    assert not bc.output_passes(("switch", rail), values, "q0", REFERENCE, VDD)
    assert not bc.output_passes(("switch", rail), values, "q0", None, VDD)


@pytest.mark.parametrize("rail", [0, 1])
def test_far_trial_skips_the_pushout_and_kept_checks(rail):
    late = {"delay": 5 * REFERENCE, "kept_low": level(1 - rail, VDD), "kept_high": level(1 - rail, VDD)}
    assert passes(("switch", rail), None, **late)
    assert not passes(("switch", rail), REFERENCE, **late)


@pytest.mark.parametrize("expected, reference, measure", [
    (("still", 0), None, "high"), (("still", 1), None, "low"),
    (("switch", 1), None, "level"), (("switch", 1), REFERENCE, "kept_low"), (("switch", 0), REFERENCE, "kept_high"),
])
def test_missing_measure_the_rule_reads_fails(expected, reference, measure):
    values = output_values(expected, True)
    del values[f"{measure}_q0"]
    with pytest.raises(KeyError, match=f"{measure}_q0"):
        bc.output_passes(expected, values, "q0", reference, VDD)


def test_reference_trial_that_does_not_pass_fails():
    case_ = bc.case(bc.group("SCD"), "setup", "rise")
    values = {}
    for name, expected in case_.expected.items():
        values.update(output_values(expected, name != "q3", name))
    with pytest.raises(ConstraintError, match="the reference trial does not show q3 still at 0"):
        bc.reference_delays(case_, values, VDD, "far")


# WORST BIT

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_lane_is_the_largest_in_either_order(order):
    values = [value * PS for value in BOUNDARIES]
    lanes = [{"value": value} for value in (values if order == "forward" else values[::-1])]
    worst, strictest, spread = bc.worst_lane(lanes)
    assert worst == 40 * PS and strictest == (2 if order == "forward" else 5)
    assert spread == pytest.approx(77 * PS)


def test_worst_lane_of_nothing_fails():
    with pytest.raises(ConstraintError, match="no lane values"):
        bc.worst_lane([])


# LANE OUTCOMES

def case_values(case_, passed):
    """Measures of a trial in which each observed output passes as passed(name) says."""
    values = {}
    for name, expected in case_.expected.items():
        values.update(output_values(expected, passed(name), name))
    return values


def references(case_):
    return {name: REFERENCE if rule == "switch" else None for name, (rule, _) in case_.expected.items()}


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_bus_lane_is_decided_by_its_own_bit(kind, edge):
    case_ = bc.case(bc.group("D"), kind, edge)
    for bit in (0, 6):
        outcome = bc.lane_outcomes(case_, case_values(case_, lambda name: name != f"q{bit}"), references(case_), VDD)
        assert outcome == [i != bit for i in range(8)]


@pytest.mark.parametrize("pin, state, failing", [("SCD", "", "q5"), ("SCD", "", "q0"), ("SCE", "GATE1", "gclk"),
                                                 ("SCE", "GATE0", "q7")])
def test_single_pin_lane_fails_on_any_observed_output(pin, state, failing):
    case_ = bc.case(bc.group(pin, state), "setup", "rise")
    assert bc.lane_outcomes(case_, case_values(case_, lambda name: True), references(case_), VDD) == [True]
    outcome = bc.lane_outcomes(case_, case_values(case_, lambda name: name != failing), references(case_), VDD)
    assert outcome == [False]


# SEARCH WITH A FAKE BANK

def drive(plan, cases, boundaries, rows=None):
    """Answer every trial from a boundary per lane in lattice points; rows keeps each trial's offsets and outcomes."""
    requests = next(plan)
    while True:
        measured = []
        for request in requests:
            answers = []
            for trial in request.trials:
                case_ = cases[trial["name"]]
                passed = [offset >= boundary for offset, boundary in zip(trial["offsets"], boundaries[trial["name"]])]
                if rows is not None:
                    rows.append((list(trial["offsets"]), passed))
                lane = (lambda name: int(name[1:])) if case_.group.pin == "D" else (lambda name: 0)
                answers.append(case_values(case_, lambda name: passed[lane(name)]))
            measured.append(answers)
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return stop.value


def one_point(case_, boundaries, committed=None, rows=None):
    plan = bc.search_plan(BENCH, case_, 60 * PS, 60 * PS, committed)
    return drive(plan, {case_.name: case_}, {case_.name: boundaries}, rows)


SEARCHED = [("D", "", "setup", "rise", BOUNDARIES), ("D", "", "hold", "fall", BOUNDARIES[::-1]),
            ("SCE", "GATE0", "setup", "fall", [-61]), ("SCD", "", "hold", "rise", [23])]


@pytest.mark.parametrize("pin, state, kind, edge, boundaries", SEARCHED)
def test_each_lane_ends_at_its_own_boundary(pin, state, kind, edge, boundaries):
    rows = []
    result = one_point(bc.case(bc.group(pin, state), kind, edge), boundaries, rows=rows)
    assert [lane["value"] for lane in result["lanes"]] == [search.seconds(b) for b in boundaries]
    assert [lane["failing"] for lane in result["lanes"]] == [search.seconds(b - 1) for b in boundaries]
    assert not any(lane["confirmed"] for lane in result["lanes"])
    far = bc.far_point(BENCH, 60 * PS, 60 * PS)
    assert rows[0] == ([far] * len(boundaries), [True] * len(boundaries))
    assert result["trials"] == len(rows)


@pytest.mark.parametrize("pin, state, kind, edge, boundaries", SEARCHED)
def test_committed_values_confirm_with_the_reference_and_the_pair(pin, state, kind, edge, boundaries):
    rows = []
    result = one_point(bc.case(bc.group(pin, state), kind, edge), boundaries, list(boundaries), rows)
    assert result["trials"] == len(rows) == 3
    assert [offsets for offsets, _ in rows[1:]] == [[b - 1 for b in boundaries], list(boundaries)]
    assert [lane["value"] for lane in result["lanes"]] == [search.seconds(b) for b in boundaries]
    assert all(lane["confirmed"] for lane in result["lanes"])


@pytest.mark.parametrize("kind", KINDS)
def test_lane_five_ps_off_its_committed_value_is_searched_narrow(kind):
    case_ = bc.case(bc.group("D"), kind, "rise")
    committed = list(BOUNDARIES)
    committed[5] += 5
    rows = []
    result = one_point(case_, BOUNDARIES, committed, rows)
    assert [lane["value"] for lane in result["lanes"]] == [search.seconds(b) for b in BOUNDARIES]
    assert [lane["confirmed"] for lane in result["lanes"]] == [i != 5 for i in range(8)]
    assert result["trials"] == len(rows) == 3 + 2 + 4  # both ends of 16 ps, then four halvings
    searching = rows[3:]
    assert all(abs(offsets[5] - committed[5]) <= search.NARROW for offsets, _ in searching)

    # confirmed lanes wait at their committed value, which they passed
    assert all(offsets[i] == BOUNDARIES[i] and passed[i] for offsets, passed in searching for i in range(8) if i != 5)


def test_lane_that_finished_first_waits_at_a_point_it_passed():
    case_ = bc.case(bc.group("D"), "setup", "rise")
    committed = list(BOUNDARIES)
    committed[5] += 5
    committed[2] += 30  # the narrow bracket passes at both ends and widens, so bit 2 searches longest
    rows = []
    result = one_point(case_, BOUNDARIES, committed, rows)
    assert [lane["value"] for lane in result["lanes"]] == [search.seconds(b) for b in BOUNDARIES]
    assert [lane["confirmed"] for lane in result["lanes"]] == [i not in (2, 5) for i in range(8)]
    assert result["trials"] == len(rows) < one_point(case_, BOUNDARIES)["trials"]
    last_rounds = rows[-2:]
    assert len({offsets[2] for offsets, _ in last_rounds}) == 2
    assert all(offsets[5] == BOUNDARIES[5] and passed[5] for offsets, passed in last_rounds)


def test_committed_values_of_another_width_fail():
    case_ = bc.case(bc.group("D"), "setup", "rise")
    with pytest.raises(ConstraintError, match="7 committed values for 8 lanes"):
        one_point(case_, BOUNDARIES, BOUNDARIES[:7])


def test_boundary_beyond_the_far_trial_fails():
    case_ = bc.case(bc.group("D"), "setup", "rise")
    far = bc.far_point(BENCH, 60 * PS, 60 * PS)
    with pytest.raises(ConstraintError, match="the reference trial does not show q4 switch at 1"):
        one_point(case_, [0, 0, 0, 0, far + 1, 0, 0, 0])


# TRIAL TIMING

@pytest.mark.parametrize("kind", KINDS)
def test_every_lane_edge_sits_at_its_own_offset(kind):
    case_ = bc.case(bc.group("D"), kind, "rise")
    trial = bc.trial(BENCH, case_, 250 * PS, 60 * PS, BOUNDARIES)
    assert set(trial["pwl"]) == INPUTS
    clock = middle(trial["pwl"]["clk"])
    for i, offset in enumerate(BOUNDARIES):
        # PWL times are written to six digits, 0.01 ps here
        shift = middle(trial["pwl"][f"d{i}"]) - clock
        assert shift == pytest.approx(-offset * PS if kind == "setup" else offset * PS, abs=0.01 * PS)
    clock_end = pwl_points(trial["pwl"]["clk"])[2]
    assert clock_end[1] == VDD
    assert float(trial["decision"]) == pytest.approx(clock_end[0] + CLOCK_HIGH, abs=0.01 * PS)
    assert [value for _, value in pwl_points(trial["pwl"]["gate"])] == [VDD, VDD]


def test_pushout_deadline_past_the_decision_time_fails():
    case_ = bc.case(bc.group("SCE", "GATE1"), "setup", "rise")
    clock_ramp = BENCH.ramp(250 * PS)
    limit = (clock_ramp / 2 + CLOCK_HIGH) / (1 + PUSHOUT)
    trial = bc.trial(BENCH, case_, 250 * PS, 60 * PS, [12], {name: 0.999 * limit for name in case_.expected})
    clock = middle(trial["pwl"]["clk"])
    assert float(trial["outputs"]["q3"]["kept_from"]) == pytest.approx(clock + 1.1 * 0.999 * limit, abs=0.01 * PS)
    with pytest.raises(ConstraintError, match="pushout deadline of q0 lies past the decision time"):
        bc.trial(BENCH, case_, 250 * PS, 60 * PS, [12], {name: 1.001 * limit for name in case_.expected})
    with pytest.raises(ConstraintError, match="2 offsets for 1 lanes"):
        bc.trial(BENCH, case_, 250 * PS, 60 * PS, [12, 13])


@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


@pytest.mark.parametrize("pin, state, observed", [("D", "", 8), ("SCE", "GATE1", 9)])
def test_bench_renders_one_transient_and_six_measures_per_output(bench, pin, state, observed):
    case_ = bc.case(bc.group(pin, state), "setup", "rise")
    lanes = len(case_.group.lanes)
    request = bc.request(bench, case_, 60 * PS, 60 * PS, [[10] * lanes, [-20] * lanes], references(case_))
    deck = bench.deck("bank_constraint", request.cell, "render", trials=request.trials, **request.context)
    sections = deck.split("\n* TRIAL ")[1:]
    assert len(sections) == 2
    for k, section in enumerate(sections):
        lines = section.splitlines()
        assert sum(line.startswith("tran ") for line in lines) == 1
        assert sum(line.startswith("alter @v") for line in lines) == len(INPUTS)
        measures = [line.split()[2] for line in lines if line.startswith("meas tran ")]
        assert len(measures) == 6 * observed
        assert set(measures) == {f"{name}_{k}" for name in request.required + request.optional}
    assert ("v(xdut.gclk)" in deck) is (pin == "SCE")
    assert re.search(r"\.ic .*v\(xdut\.xflop0\.a_1349_413#\)=0\.0 ", deck)


# CI SAMPLE

INDEX = [10 * PS, 250 * PS, 1500 * PS]
SAMPLE_LANES = {"rise_constraint": BOUNDARIES, "fall_constraint": [b + 9 for b in BOUNDARIES[::-1]]}


def committed_entry(with_rows=True):
    # test values only: the middle point's tables are the worst lane, the rest differ
    tables = {table: [[(100 + 10 * a + b) * PS for b in range(3)] for a in range(3)] for table in TABLES.values()}
    for table, lanes in SAMPLE_LANES.items():
        tables[table][1][1] = search.seconds(max(lanes))
    rows = [{"related": INDEX[1], "constrained": INDEX[1],
             **{table: [search.seconds(value) for value in lanes] for table, lanes in SAMPLE_LANES.items()}}]
    group = {"related_pin": "CLK", "timing_type": "setup_rising", "when": "GATE&!SCE",
             "sdf_cond": "GATE == 1'b1 && SCE == 1'b0", "index_1": INDEX, "index_2": INDEX, **tables}
    return {"group": group, "refinement": {"missed": False, "searched": rows if with_rows else []}}


def run_sample(entry, moved=None):
    cases = {edge: bc.case(bc.group("D"), "setup", edge) for edge in EDGES}
    boundaries = {cases[edge].name: list(SAMPLE_LANES[TABLES[edge]]) for edge in EDGES}
    for edge, bit, steps in moved or []:
        boundaries[cases[edge].name][bit] += steps
    plan = bc.sample_plan(BENCH, bc.group("D"), "setup", entry)
    return drive(plan, {case_.name: case_ for case_ in cases.values()}, boundaries)


def test_sample_writes_the_worst_lane_at_the_middle_point():
    entry = committed_entry()
    fresh, refinement = run_sample(entry, [("fall", 5, 1), ("rise", 4, -1)])
    assert fresh["fall_constraint"][1][1] == search.seconds(max(SAMPLE_LANES["fall_constraint"]) + 1)
    assert fresh["rise_constraint"][1][1] == entry["group"]["rise_constraint"][1][1]
    for table in TABLES.values():
        assert [row for a, row in enumerate(fresh[table]) if a != 1] == \
            [row for a, row in enumerate(entry["group"][table]) if a != 1]
        assert fresh[table][1][0::2] == entry["group"][table][1][0::2]
    assert refinement["sample_point"] == [1, 1] and refinement["sample_confirmed"] == 14
    assert entry["group"]["fall_constraint"][1][1] == search.seconds(49)


def test_sample_lane_two_steps_off_fails():
    with pytest.raises(ConstraintError, match="fall_constraint d6 .* characterise the macro again"):
        run_sample(committed_entry(), [("fall", 6, 2)])
    with pytest.raises(ConstraintError, match="rise_constraint d0 .* characterise the macro again"):
        run_sample(committed_entry(), [("rise", 0, -2)])


def test_sample_without_committed_lanes_at_its_point_fails():
    with pytest.raises(ConstraintError, match="no committed lane values of rise_constraint, fall_constraint"):
        run_sample(committed_entry(with_rows=False))


def test_group_entry_takes_the_strictest_bit_and_confirms_in_its_own_sample():
    cases = {edge: bc.case(bc.group("D"), "hold", edge) for edge in EDGES}
    by_name = {case_.name: case_ for case_ in cases.values()}
    boundaries = {cases["rise"].name: BOUNDARIES, cases["fall"].name: BOUNDARIES[::-1]}
    timing, refinement = drive(bc.group_plan(BENCH, bc.group("D"), "hold"), by_name, boundaries)
    assert (timing["when"], timing["sdf_cond"]) == ("GATE&!SCE", "GATE == 1'b1 && SCE == 1'b0")
    assert timing["rise_constraint"] == timing["fall_constraint"] == [[search.seconds(40)] * 3] * 3
    for row in refinement["searched"]:
        assert (row["rise_constraint_strictest"], row["fall_constraint_strictest"]) == ("d2", "d5")
        assert row["fall_constraint"] == [search.seconds(b) for b in BOUNDARIES[::-1]]
    assert refinement["lane_spread"] == pytest.approx(77 * PS)
    assert not refinement["missed"] and refinement["confirmed"] == 0

    entry = {"group": timing, "refinement": refinement}
    fresh, sampled = drive(bc.sample_plan(BENCH, bc.group("D"), "hold", entry), by_name, boundaries)
    assert fresh == timing and sampled["sample_confirmed"] == 16 and sampled["sample_trials"] == 6


# GUESSED BRACKETS

GRID = [10, 250, 1500]


def corner_lanes():
    # test values only: every point and both lanes differ
    return {(x, y): [x + 3 * y, 2 * x - y] for x in GRID for y in GRID}


@pytest.mark.parametrize("point, expected", [
    ((130, 250), [130 + 750, 260 - 250]),  # off the grid on the first axis
    ((250, 875), [250 + 2625, 500 - 875]),  # off on the second, in its last interval
    ((875, 1500), [875 + 4500, 1750 - 1500]),  # off on the first, in its last interval
])
def test_guess_is_linear_between_searched_neighbours(point, expected):
    assert bc.interpolated(corner_lanes(), point) == pytest.approx(expected)


def test_guess_averages_both_axes_and_needs_one():
    lanes = corner_lanes()
    lanes[(130, 10)] = [0, 0]
    lanes[(130, 1500)] = [1000, 3000]
    along_1 = [130 + 750, 260 - 250]
    along_2 = [1000 * 240 / 1490, 3000 * 240 / 1490]
    assert bc.interpolated(lanes, (130, 250)) == pytest.approx([(a + b) / 2 for a, b in zip(along_1, along_2)])
    assert bc.interpolated(lanes, (875, 875)) is None
    assert bc.interpolated(lanes, (2000, 250)) is None


def test_guess_of_another_width_fails():
    case_ = bc.case(bc.group("D"), "setup", "rise")
    plan = bc.search_plan(BENCH, case_, 60 * PS, 60 * PS, guess=[0.0] * 7)
    with pytest.raises(ConstraintError, match="7 guessed values for 8 lanes"):
        drive(plan, {case_.name: case_}, {case_.name: BOUNDARIES})


def drive_by_point(plan, cases, boundary):
    """Answer every trial from boundary(case name, related, constrained), in lattice points per lane."""
    requests = next(plan)
    trials = 0
    while True:
        measured = []
        for request in requests:
            related, constrained = (float(v) for v in re.search(r" at (\S+), (\S+)$", request.title).groups())
            answers = []
            for trial in request.trials:
                case_ = cases[trial["name"]]
                limits = boundary(trial["name"], related, constrained)
                passed = [offset >= limit for offset, limit in zip(trial["offsets"], limits)]
                lane = (lambda name: int(name[1:])) if case_.group.pin == "D" else (lambda name: 0)
                answers.append(case_values(case_, lambda name: passed[lane(name)]))
                trials += 1
            measured.append(answers)
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return stop.value, trials


def bent_boundary(name, related, constrained):
    # test values only: curved in both slews, so refinement adds points and guesses miss by some ps
    bend = round(60 * (related / (1500 * PS)) ** 0.5 - 25 * (constrained / (1500 * PS)) ** 2)
    return [b + bend + (3 if "fall" in name else 0) for b in BOUNDARIES]


def test_later_points_are_searched_from_their_neighbours_guess():
    cases = {edge: bc.case(bc.group("D"), "setup", edge) for edge in EDGES}
    by_name = {case_.name: case_ for case_ in cases.values()}
    (timing, refinement), trials = drive_by_point(bc.group_plan(BENCH, bc.group("D"), "setup"), by_name,
                                                  bent_boundary)
    assert len(timing["index_1"]) > 3 or len(timing["index_2"]) > 3
    for row in refinement["searched"]:
        for edge in EDGES:
            name = cases[edge].name
            expected = bent_boundary(name, row["related"], row["constrained"])
            assert row[TABLES[edge]] == [search.seconds(b) for b in expected]
    assert refinement["trials"] == trials

    # the starting grid at default brackets, every later search at 8 trials on average: the reference, both
    # ends of 16 ps and four halvings, and a widening now and then
    default = one_point(cases["rise"], BOUNDARIES)["trials"]
    later = len(refinement["searched"]) - 9
    assert default == 15 and later > 0
    assert trials - 2 * 9 * default <= 2 * later * 8
