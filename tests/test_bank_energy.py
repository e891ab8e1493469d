import copy
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from drubank import assemble, bank_energy as be, bank_energy_trials as bt, tables
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.macros import CLOCK_ARCS
from drubank.plans import CharacterisationError
from drubank.runner import Runner

CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.json"
SUM_BOUND = tables.Bound(0.05, 3e-15)  # the own energy check's bound


@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


def committed_entries():
    assert COMMITTED.is_file(), f"committed values {COMMITTED} are missing"
    return json.loads(COMMITTED.read_text())["entries"]


def clock_arcs():
    return committed_entries()["drubank_flop8.CLK.rising_edge"]


# WHEN CONDITIONS

@pytest.mark.parametrize("condition, levels, expected", [
    ("GATE|SCE", {"GATE": 0, "SCE": 1}, True),
    ("GATE|SCE", {"GATE": 0, "SCE": 0}, False),
    ("!GATE&!SCE", {"GATE": 0, "SCE": 0}, True),
    ("(GATE|SCE)&!TE_B", {"GATE": 1, "SCE": 0, "TE_B": 1}, False),
    ("!CLK&GATE&!SCE", {"CLK": 0, "GATE": 1, "SCE": 0}, True),
    ("GATE|SCE&CLK", {"GATE": 1, "SCE": 0, "CLK": 0}, True),  # & binds tighter than |
    ("!(GATE|SCE)", {"GATE": 0, "SCE": 1}, False),
    ("D[3]&!D[2]", {"D[3]": 1, "D[2]": 0}, True),
])
def test_when_is_read_as_liberty_reads_it(condition, levels, expected):
    assert bt.holds(condition, levels) is expected


@pytest.mark.parametrize("condition, message", [
    ("GATE&", "ends early"), ("GATE||SCE", "out of place"), ("(GATE|SCE", "ends early"),
    ("(GATE|SCE!)", "unclosed bracket"), ("GATE SCE", "out of place"), ("GATE+SCE", "cannot be read"),
    ("", "ends early"), ("GATE&TE_B", "names TE_B"), ("GATE ", "cannot be read"),
])
def test_garbled_when_or_pin_without_a_level_fails(condition, message):
    with pytest.raises(CharacterisationError, match=message):
        bt.holds(condition, {"GATE": 1, "SCE": 0})


# STIMULUS

def test_every_pin_table_builds_with_its_when_holding(bench):
    groups = bt.pin_groups()
    assert sum(len(members) for members in groups.values()) == len(bt.PIN_TABLES) == 45
    for members in groups.values():
        trial = bt.pin_trial(bench, members, 53e-12)
        reads = [window["read"] for window in trial["spans"] if window["read"]]
        assert reads == [(m.pin, m.when, figure) for m in members for figure in ("rise", "fall")]


def test_sce_switches_half_the_scan_muxes_between_differing_inputs(bench):
    for entry in [entry for entry in bt.PIN_TABLES if entry.pin == "SCE"]:
        trial = bt.pin_trial(bench, [entry], 53e-12)
        levels = dict(entry.group)
        d = [levels.get(f"d{i}", 0) for i in range(8)]
        scan = [levels.get("scd", 0), *trial["word"][:-1]]
        assert list(trial["word"]) == d
        assert sum(a != b for a, b in zip(d, scan)) == 4
    assert all(not dict(entry.sides).keys() & {f"d{i}" for i in range(8)}
               for entry in bt.PIN_TABLES if entry.pin != "SCE")


def test_pins_of_one_side_state_share_a_transient():
    groups = bt.pin_groups()
    assert len(groups) == 10  # each SCE table holds its own D and word
    gated_high = bt.table("D[5]", "!GATE&!SCE").group
    assert [(m.pin, m.when) for m in groups[gated_high]][-2:] == [("D[7]", "!GATE&!SCE"), ("GATE", "CLK&!SCE")]


def test_when_that_does_not_hold_at_the_sides_is_refused(bench):
    wrong = bt.PinTable("D[0]", "!GATE&!SCE", (("clk", 1), ("gate", 1), ("sce", 0)))
    with pytest.raises(CharacterisationError, match="D\\[0\\] when !GATE&!SCE does not hold"):
        bt.pin_trial(bench, [wrong], 53e-12)
    unknown = bt.PinTable("D[0]", "GATE&!SCE&Q[0]", (("clk", 0), ("gate", 1), ("sce", 0)))
    with pytest.raises(CharacterisationError, match="names Q\\[0\\]"):
        bt.pin_trial(bench, [unknown], 53e-12)


def test_clock_high_with_a_latched_enable_other_than_the_when_is_refused(bench):
    # GATE rises after the CLK edge, so the clock gate still holds the low enable it latched
    stimulus = bt.Stimulus(bench, {}, [0] * 8)
    stimulus.move({"clk": 1}, {"clk": bt.SIDE_EDGE})
    stimulus.move({"gate": 1}, {"gate": bt.SIDE_EDGE})
    with pytest.raises(CharacterisationError, match="clock gate holding 0"):
        bt.check_sides(bt.table("D[0]", "CLK&GATE&!SCE"), stimulus)
    held = bt.Stimulus(bench, {"gate": 1}, [0] * 8)
    held.move({"clk": 1}, {"clk": bt.SIDE_EDGE})
    bt.check_sides(bt.table("D[0]", "CLK&GATE&!SCE"), held)


def test_bit_trial_changes_one_bit_per_read_window(bench):
    trial = bt.bit_trial(bench, 53e-12, 8.313e-15)
    reads = [window for window in trial["spans"] if window["read"]]
    assert len(reads) == 17 and reads[0]["read"] == ("CLK", "reference", "rise") and reads[0]["rising"] == []
    for i in range(8):
        rise, fall = reads[1 + 2 * i], reads[2 + 2 * i]
        assert rise["read"] == (f"Q[{i}]", bt.DATA_WHEN, "rise") and fall["read"][2] == "fall"
        assert rise["rising"] == [f"q{i}", *(["so"] if i == 7 else [])]
        assert fall["rising"] == []
    # every D edge lies in an unread span between two CLK windows
    for span, pin, start, end in trial["edges"]:
        if pin.startswith("d"):
            assert trial["spans"][span]["read"] is None


def test_scan_trial_shifts_ones_then_zeros_one_bit_at_a_time(bench):
    trial = bt.scan_trial(bench, 53e-12, 8.313e-15)
    reads = [window for window in trial["spans"] if window["read"]]
    assert len(reads) == 34 and [window["read"] for window in reads[:2]] == [("CLK", "reference", "rise"),
                                                                               ("CLK", "reference", "fall")]
    assert (reads[0]["levels"]["gate"], reads[0]["levels"]["sce"]) == (1, 0) and reads[0]["rising"] == []
    assert reads[1]["levels"]["clk"] == 0 and reads[1]["rising"] == []
    for shift in range(16):
        window, after = reads[2 + 2 * shift], reads[3 + 2 * shift]
        i, figure = shift % 8, "rise" if shift < 8 else "fall"
        assert window["read"] == (f"Q[{i}]", bt.SCAN_WHEN, figure)
        assert after["read"] == (f"Q[{i}]", bt.SCAN_WHEN, f"{figure} {bt.NEXT_FALL}") and after["levels"]["clk"] == 0
        assert (window["levels"]["gate"], window["levels"]["sce"], window["levels"]["scd"]) == (0, 1, int(shift < 8))
        moved = [pin for pin, (before, after_) in window["outputs"].items() if before != after_]
        assert moved == [f"q{i}", *(["so"] if i == 7 else [])]
        assert all(before == after_ for before, after_ in after["outputs"].values())
    # SCD rises with the mode change and falls before the ninth shift, both in unread spans
    scd = [span for span, pin, _, _ in trial["edges"] if pin == "scd"]
    assert len(scd) == 2 and all(trial["spans"][span]["read"] is None for span in scd)
    assert [pin for span, pin, _, _ in trial["edges"] if span == scd[1]] == ["scd"]


@pytest.mark.parametrize("shifts, reads", [(1, 4), (16, 34)])
def test_scan_trial_takes_one_to_sixteen_shifts(bench, shifts, reads):
    trial = bt.scan_trial(bench, 53e-12, 8.313e-15, shifts)
    assert len([window for window in trial["spans"] if window["read"]]) == reads
    for wrong in (shifts - 1, shifts + 1):
        if not 0 < wrong <= 16:
            with pytest.raises(CharacterisationError, match=f"1 to 16 shifts, not {wrong}"):
                bt.scan_trial(bench, 53e-12, 8.313e-15, wrong)


def test_edge_inside_another_window_is_refused(bench):
    trial = bt.pin_trial(bench, [bt.table("D[0]", "!CLK&GATE&!SCE")], 53e-12)
    window = trial["spans"][1]
    trial["edges"].append((2, "d0", window["end"] - 1e-9, window["end"] - 0.9e-9))
    with pytest.raises(CharacterisationError, match="d0 edge of span 2 overlaps the window of span 1"):
        bt.apart(trial)


def test_stimulus_refuses_what_it_cannot_account_for(bench):
    stimulus = bt.Stimulus(bench, {"gate": 1}, [0] * 8)
    with pytest.raises(CharacterisationError, match="CLK rises alone"):
        stimulus.move({"clk": 1, "d0": 1}, {"clk": 1e-10, "d0": 1e-10})
    stimulus.move({"d0": 1}, {"d0": bt.SIDE_EDGE})
    with pytest.raises(CharacterisationError, match="no table reads moves an output"):
        stimulus.move({"clk": 1}, {"clk": 1e-10})
    disabled = bt.Stimulus(bench, {"gate": 1, "te_b": 1, "d3": 1}, [0] * 8)
    with pytest.raises(CharacterisationError, match="TE_B high"):
        disabled.move({"clk": 1}, {"clk": 1e-10}, ("x", "y", "rise"))
    with pytest.raises(CharacterisationError, match="not eight bits"):
        bt.Stimulus(bench, {}, [0] * 7)


def test_read_window_leaving_an_unmeasured_state_gets_a_quiet_stretch(bench):
    trial = bt.pin_trial(bench, [bt.table("D[0]", "!CLK&GATE&!SCE")], 53e-12)
    *warm_up, rise, fall = trial["spans"]
    assert [window["read"] for window in warm_up] == [None, None]  # one clocked cycle, no side to move after it
    assert rise["state"] not in bt.LISTED and rise["quiet"] == pytest.approx(rise["end"] + bt.QUIET)
    assert fall["state"] in bt.LISTED and fall["quiet"] == fall["end"]
    assert float(trial["stop"]) > fall["end"]


# POST-PROCESSING

def fake_values(trial, drawn, quiet_power=0.0, vdd=VDD):
    """Measures of a trial whose window w draws drawn(w) joules and whose outputs follow the word."""
    values, charge = {}, 0.0
    for w, window in enumerate(trial["spans"]):
        values[f"charge_from_{w}"] = charge
        charge -= drawn(w) / vdd
        values[f"charge_to_{w}"] = charge
        values[f"charge_quiet_{w}"] = charge - quiet_power * (window["quiet"] - window["end"]) / vdd
        for pin, (before, after) in window["outputs"].items():
            values[f"high_{pin}_{w}"] = vdd * max(before, after)
            values[f"low_{pin}_{w}"] = vdd * min(before, after)
            values[f"level_{pin}_{w}"] = vdd * after
    return values


def test_leakage_and_load_come_off_their_own_edge_only(bench):
    load = 20e-15
    trial = bt.bit_trial(bench, 53e-12, load, bits=[7])
    reference, rise, fall = [w for w, window in enumerate(trial["spans"]) if window["read"]]
    drawn = {reference: 150e-15, rise: 330e-15, fall: 190e-15}
    quiet = 3e-9  # W, read over each window's quiet stretch since CLK is high in every state left
    values = fake_values(trial, lambda w: drawn.get(w, 1e-15), quiet)
    energies = be.read_energies(bench, "fake", trial, values, {})

    def length(w):
        return trial["spans"][w]["end"] - trial["spans"][w]["start"]
    # the rise window charges Q[7] and SO, the fall window none
    path = bt.DATA_WHEN
    assert energies[("Q[7]", path, "rise")] == pytest.approx(330e-15 - quiet * length(rise) - 2 * load * VDD ** 2)
    assert energies[("Q[7]", path, "fall")] == pytest.approx(190e-15 - quiet * length(fall))
    figures = be.bit_figures(energies)[("Q[7]", path)]
    base = 150e-15 - quiet * length(reference)
    assert figures["rise_power"] == pytest.approx(330e-15 - quiet * length(rise) - 2 * load * VDD ** 2 - base)
    assert figures["fall_power"] == pytest.approx(190e-15 - quiet * length(fall) - base)
    # a window with a rising output settles longer than one without
    assert length(rise) > length(fall) == pytest.approx(length(reference))


def test_listed_state_takes_its_measured_leakage_and_others_their_quiet_stretch(bench):
    trial = bt.pin_trial(bench, [bt.table("D[0]", "!CLK&GATE&!SCE")], 53e-12)
    *_, rise, fall = trial["spans"]
    listed, quiet = 1e-9, 40e-9  # W, far apart so a swap shows
    values = fake_values(trial, lambda w: 10e-15, quiet)
    energies = be.read_energies(bench, "fake", trial, values, {fall["state"]: listed})
    rise_length, fall_length = rise["end"] - rise["start"], fall["end"] - fall["start"]
    assert energies[("D[0]", "!CLK&GATE&!SCE", "rise")] == pytest.approx(10e-15 - quiet * rise_length)
    assert energies[("D[0]", "!CLK&GATE&!SCE", "fall")] == pytest.approx(10e-15 - listed * fall_length)


def test_listed_state_without_its_leakage_figure_fails(bench):
    trial = bt.pin_trial(bench, [bt.table("D[0]", "!CLK&GATE&!SCE")], 53e-12)
    with pytest.raises(CharacterisationError, match="no leakage figure"):
        be.read_energies(bench, "fake", trial, fake_values(trial, lambda w: 10e-15), {})


@pytest.mark.parametrize("name", ["charge_to_3", "charge_quiet_2", "high_q4_3", "level_so_0"])
def test_missing_or_garbled_measure_fails(bench, name):
    trial = bt.pin_trial(bench, [bt.table("D[0]", "!CLK&GATE&!SCE")], 53e-12)
    values = fake_values(trial, lambda w: 10e-15)
    missing = {key: value for key, value in values.items() if key != name}
    with pytest.raises(CharacterisationError, match=f"measure {name} is missing"):
        be.read_energies(bench, "fake", trial, missing, {})
    with pytest.raises(CharacterisationError, match=f"measure {name} is nan"):
        be.read_energies(bench, "fake", trial, {**values, name: math.nan}, {})


@pytest.mark.parametrize("name, inside, outside", [
    ("high_q3_2", 0.099 * VDD, 0.101 * VDD), ("low_q3_3", -0.099 * VDD, -0.101 * VDD),
    ("high_so_3", 0.099 * VDD, 0.101 * VDD),
])
def test_output_that_moves_in_a_pin_window_fails_just_past_the_share(bench, name, inside, outside):
    trial = bt.pin_trial(bench, [bt.table("TE_B", "GATE|SCE")], 53e-12)
    values = fake_values(trial, lambda w: 10e-15, 1e-9)
    listed = {trial["spans"][3]["state"]: 1e-9}
    be.read_energies(bench, "fake", trial, {**values, name: inside}, listed)
    pin = name.split("_")[1]
    with pytest.raises(CharacterisationError, match=f"{pin} leaves 0.0 V in span {name[-1]}"):
        be.read_energies(bench, "fake", trial, {**values, name: outside}, listed)


def test_bit_that_does_not_reach_its_new_rail_fails(bench):
    trial = bt.bit_trial(bench, 53e-12, 8e-15, bits=[2])
    rise = next(w for w, window in enumerate(trial["spans"]) if window["read"] == ("Q[2]", bt.DATA_WHEN, "rise"))
    values = fake_values(trial, lambda w: 10e-15, 1e-9)
    values[f"level_q2_{rise}"] = 0.899 * VDD
    with pytest.raises(CharacterisationError, match="q2 reaches 1.618 V, not 1.8 V"):
        be.read_energies(bench, "fake", trial, values, {})


# PLANS WITH FAKE MEASURES

def leakage_answer(request):
    answers = []
    for trial in request.trials:
        values = {"current": -1.2e-10, "earlier": -1.2e-10}
        for pin in bt.OUTPUTS:
            bit = trial["stored"][7] if pin == "so" else trial["stored"][int(pin[1:])]
            values[f"high_{pin}"] = values[f"low_{pin}"] = VDD * bit
        answers.append(values)
    return answers


def drive(plan, drawn):
    """Run a plan on fake measures: a read window draws drawn(trial, window) joules, every other 1 fJ."""
    requests, rounds = next(plan), 0
    while True:
        rounds += 1
        answers = []
        for request in requests:
            if request.bench == "bank_leakage":
                answers.append(leakage_answer(request))
            else:
                answers.append([fake_values(trial, lambda w, t=trial: drawn(t, t["spans"][w]) if t["spans"][w]["read"]
                                            else 1e-15, 2e-9) for trial in request.trials])
        try:
            requests = plan.send(answers)
        except StopIteration as stop:
            return stop.value, rounds


def slew_of(trial):
    return float(trial["name"].split("slew ")[1].split()[0])


def smooth(trial, window, scale=1.0):
    """Linear in slew and load, so every probe lies on the table; scale moves the internal part alone."""
    pin = window["read"][0]
    base = 100e-15 if pin == "CLK" else 130e-15 if pin.startswith("Q[") else 8e-15
    internal = base + 1e-6 * slew_of(trial) + 0.05 * trial["load"] * len(window["rising"])
    return scale * internal + len(window["rising"]) * trial["load"] * VDD ** 2


def test_scan_figure_adds_its_next_fall_over_the_reference_fall():
    # test values only, in fJ
    energies = {("CLK", "reference", "rise"): 140.0, ("CLK", "reference", "fall"): 137.0,
                ("Q[3]", bt.SCAN_WHEN, "rise"): 168.0, ("Q[3]", bt.SCAN_WHEN, f"rise {bt.NEXT_FALL}"): 147.0,
                ("Q[3]", bt.SCAN_WHEN, "fall"): 171.0, ("Q[3]", bt.SCAN_WHEN, f"fall {bt.NEXT_FALL}"): 145.0,
                ("Q[4]", bt.DATA_WHEN, "rise"): 167.0}
    figures = be.bit_figures(energies)
    assert figures[("Q[3]", bt.SCAN_WHEN)] == {"rise_power": 28.0 + 10.0, "fall_power": 31.0 + 8.0}
    assert figures[("Q[4]", bt.DATA_WHEN)] == {"rise_power": 27.0}
    del energies[("CLK", "reference", "fall")]
    with pytest.raises(CharacterisationError, match="has no fall reference"):
        be.bit_figures(energies)
    with pytest.raises(CharacterisationError, match="no rule for the window 'rise later'"):
        be.bit_figures({("CLK", "reference", "rise"): 1.0, ("Q[0]", bt.SCAN_WHEN, "rise later"): 2.0})


def test_whole_set_is_written_per_pin_with_refinement_records(bench):
    (groups, refinement), rounds = drive(be.bank_energy_plan(bench, clock_arcs()), smooth)
    assert rounds == 1  # no probe misses, and no slope changes to probe at quarter points
    assert set(groups) == {"CLK", "SCD", "GATE", "SCE", "TE_B", *[f"D[{i}]" for i in range(8)],
                           *[f"Q[{i}]" for i in range(8)]}
    assert [g["when"] for g in groups["CLK"]] == ["GATE|SCE", "!GATE&!SCE"]
    assert sorted(g["when"] for g in groups["D[6]"]) == sorted(["!GATE&!SCE", "!CLK&GATE&!SCE", "CLK&GATE&!SCE",
                                                                "SCE"])
    index_1, index_2 = be.clock_index(clock_arcs())
    for i in range(8):
        q = groups[f"Q[{i}]"]
        assert [(group["related_pin"], group["when"]) for group in q] == [("CLK", "GATE&!SCE&!TE_B"),
                                                                           ("CLK", "SCE&!TE_B")]
        assert all(group["index_1"] == index_1 and group["index_2"] == index_2 for group in q)
        assert all(len(group["rise_power"]) == 7 and len(group["fall_power"][6]) == 7 for group in q)
    for pin, records in refinement.items():
        assert len(records) == len(groups[pin])
        assert not any(record["missed"] for record in records)
    assert all(len(g["index_1"]) == 7 and "index_2" not in g for g in groups["SCE"])


@pytest.mark.parametrize("figure, other", [("rise", "fall"), ("fall", "rise")])
def test_a_table_that_bends_grows_alone(bench, figure, other):
    bent = ("D[3]", "SCE", figure)

    def drawn(trial, window):
        if window["read"] == bent:
            return 5e-15 + 600e-15 * max(0.0, slew_of(trial) - 100e-12) / 1.4e-9  # a kink at 100 ps
        return smooth(trial, window)
    (groups, refinement), _ = drive(be.bank_energy_plan(bench, clock_arcs()), drawn)
    grown = next(g for g in groups["D[3]"] if g["when"] == "SCE")
    others = [g for g in groups["D[3]"] if g["when"] != "SCE"] + groups["D[2]"]
    assert len(grown["index_1"]) > 7 and all(len(g["index_1"]) == 7 for g in others)
    record = refinement["D[3]"][groups["D[3]"].index(grown)]
    assert record["points"] == [len(grown["index_1"])] and not record["missed"]
    assert record["worst"][f"{figure}_power"]["size"] > record["worst"][f"{other}_power"]["size"]


@pytest.mark.parametrize("bit, path", [(2, "GATE&!SCE&!TE_B"), (5, "SCE&!TE_B")])
def test_bit_that_never_meets_its_bound_is_marked_alone(bench, bit, path):
    """A step in one bit's fall figure on one path misses at every midpoint, so the index that both paths share
    fills to 12 slews and that table alone is recorded as missed."""
    def drawn(trial, window):
        step = 20e-15 if window["read"] == (f"Q[{bit}]", path, "fall") and slew_of(trial) > 300e-12 else 0.0
        return smooth(trial, window) + step
    (groups, refinement), _ = drive(be.bank_energy_plan(bench, clock_arcs()), drawn)
    assert {len(group["index_1"]) for i in range(8) for group in groups[f"Q[{i}]"]} == {12}
    marked = [(i, group["when"]) for i in range(8) for group, record in zip(groups[f"Q[{i}]"], refinement[f"Q[{i}]"])
              if record["missed"]]
    assert marked == [(bit, path)]
    missed = refinement[f"Q[{bit}]"][[group["when"] for group in groups[f"Q[{bit}]"]].index(path)]
    assert missed["worst"]["fall_power"]["size"] > 1 >= missed["worst"]["rise_power"]["size"]


def test_bank_energy_loads_without_the_library_module():
    # drubank.library is to import bank_energy to compose the macro library, so the reverse would be a cycle
    code = "import sys, drubank.bank_energy; print('drubank.library' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["False"]


def rising_index(points):
    return [1e-11 * (k + 1) for k in range(points)]


def test_committed_clock_index_of_two_points_is_taken():
    entry = {"arcs": {"index_1": rising_index(2), "index_2": [5e-16, 1e-15]}}
    assert be.clock_index(entry) == (rising_index(2), [5e-16, 1e-15])


@pytest.mark.parametrize("entry", [
    None, {}, {"arcs": {}}, {"arcs": {"index_1": rising_index(7)}},
    {"arcs": {"index_1": rising_index(1), "index_2": [5e-16, 1e-15]}},
    {"arcs": {"index_1": rising_index(7), "index_2": [5e-16, 5e-16]}},
    {"arcs": {"index_1": rising_index(7), "index_2": [1e-15, 5e-16]}},
    {"arcs": {"index_1": rising_index(7), "index_2": "5e-16 1e-15"}},
    {"arcs": {"index_1": rising_index(7), "index_2": [0.0, 1e-15]}},
    {"arcs": {"index_1": rising_index(7), "index_2": [5e-16, math.nan]}},
])
def test_missing_or_garbled_committed_clock_index_fails(bench, entry):
    with pytest.raises(CharacterisationError, match="drubank_flop8.CLK.rising_edge entry holds no slew and load"):
        next(be.bank_energy_plan(bench, entry))


# CI SAMPLE

@pytest.fixture(scope="module")
def whole_set(bench):
    (groups, refinement), _ = drive(be.bank_energy_plan(bench, clock_arcs()), smooth)
    return {"groups": groups, "refinement": refinement}


@pytest.fixture
def entry(whole_set):
    return copy.deepcopy(whole_set)


def run_sample(bench, entry, drawn):
    plan = be.sample_plan(bench, entry)
    requests = next(plan)
    energy = [r for r in requests if r.bench == "bank_energy"]
    assert [len(r.trials) for r in energy] == [1, 1, 1, 1]
    assert len([w for w in energy[1].trials[0]["spans"] if w["read"]]) == 3  # reference, Q[0] rise and fall
    # both references, eight ones and one zero, each with the CLK fall after it
    assert len([w for w in energy[2].trials[0]["spans"] if w["read"]]) == 20
    answers = [leakage_answer(r) if r.bench == "bank_leakage" else
               [fake_values(t, lambda w, t=t: drawn(t, t["spans"][w]) if t["spans"][w]["read"] else 1e-15, 2e-9)
                for t in r.trials] for r in requests]
    try:
        plan.send(answers)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("the sample plan asked for a second round")


def test_sample_trials_open_exactly_as_the_whole_trials(bench):
    """The sample reads Q[0] and D[0] from trials cut short after them, so their spans and edges must be the whole
    trials' own."""
    cut, whole = bt.bit_trial(bench, 53e-12, 8.313e-15, bits=[0]), bt.bit_trial(bench, 53e-12, 8.313e-15)
    scan_cut, scan_whole = bt.scan_trial(bench, 53e-12, 8.313e-15, 9), bt.scan_trial(bench, 53e-12, 8.313e-15)
    entry = bt.table(*be.SAMPLE_PIN)
    alone, group = bt.pin_trial(bench, [entry], 53e-12), bt.pin_trial(bench, bt.pin_groups()[entry.group], 53e-12)
    for short, full in ((cut, whole), (scan_cut, scan_whole), (alone, group)):
        spans = len(short["spans"])
        assert short["windows"] == full["windows"][:spans]
        assert short["edges"] == [edge for edge in full["edges"] if edge[0] < spans]


def test_sample_that_agrees_is_written_at_its_point(bench, entry):
    groups, refinement = run_sample(bench, entry, lambda t, w: smooth(t, w, 1.004))
    for k in range(2):
        q, was = groups["Q[0]"][k], entry["groups"]["Q[0]"][k]
        assert q["fall_power"][3][3] != was["fall_power"][3][3] and q["rise_power"][2][3] == was["rise_power"][2][3]
        assert refinement["Q[0]"][k]["sample_point"] == [3, 3]
    assert groups["Q[1]"] == entry["groups"]["Q[1]"]
    assert groups["D[0]"] != entry["groups"]["D[0]"] and groups["D[1]"] == entry["groups"]["D[1]"]
    assert refinement["CLK"][1]["sample_point"] == [3]


def test_sample_just_past_its_bound_fails(bench, entry):
    run_sample(bench, entry, lambda t, w: smooth(t, w, 1.0045))
    with pytest.raises(CharacterisationError, match="differs from the committed groups"):
        run_sample(bench, entry, lambda t, w: smooth(t, w, 1.0055))


@pytest.mark.parametrize("shift, fails", [(0.059e-15, False), (0.061e-15, True), (-0.061e-15, True)])
def test_sample_of_a_small_figure_is_held_to_the_absolute_floor(bench, entry, shift, fails):
    # D[0] near 8 fJ, where 0.5 percent is below the floor
    def drawn(trial, window):
        return smooth(trial, window) + (shift if window["read"][0] == "D[0]" else 0.0)
    if fails:
        with pytest.raises(CharacterisationError, match="D\\[0\\] when !CLK&GATE&!SCE rise_power"):
            run_sample(bench, entry, drawn)
    else:
        run_sample(bench, entry, drawn)


@pytest.mark.parametrize("path", [0, 1])
def test_sample_of_q_groups_on_different_indexes_fails(bench, entry, path):
    group = entry["groups"]["Q[0]"][path]
    group["index_2"] = [*group["index_2"][:-1], group["index_2"][-1] * 1.1]
    with pytest.raises(CharacterisationError, match="differ in index"):
        next(be.sample_plan(bench, entry))


def test_sample_without_its_committed_group_fails(bench, entry):
    entry["groups"]["D[0]"] = [g for g in entry["groups"]["D[0]"] if g["when"] != "!CLK&GATE&!SCE"]
    with pytest.raises(CharacterisationError, match="no D\\[0\\] when !CLK&GATE&!SCE"):
        next(be.sample_plan(bench, entry))


# NGSPICE
# Three transients at one slew and load. The data-path and scan-path bit trials give every one-bit figure. The run
# is built from the same sequences as the CLK and input-pin trials (the CLK events, then the D figures of the gated
# bank), then writes all eight bits up and down, then clocks the gated bank four times with every D toggling on
# each CLK fall, then writes a word of alternate bits and shifts it once with SCE high and GATE low, which toggles
# every bit.

SLEW = 53e-12
LOAD = 8.313e-15
SCAN_WORD = [i % 2 for i in range(8)]
DATA = [f"d{i}" for i in range(8)]


def committed_leakage():
    entry = committed_entries()["drubank_flop8"]["leakage"]
    return {state["when"]: state["value"] for state in entry["leakage"]}


def run_trial(bench):
    stimulus = bt.Stimulus(bench, bt.CLOCK_SIDES[bt.CLOCKED_WHEN], [0] * 8, LOAD)
    bt.clock_cycles(stimulus, SLEW)
    bt.pin_sequence(stimulus, [bt.table(f"D[{i}]", "!GATE&!SCE") for i in range(8)], SLEW)
    ramp = bench.ramp(SLEW)

    def side(changes):
        stimulus.move(changes, {pin: bt.SIDE_EDGE for pin in changes})

    side({"clk": 0, "gate": 1, **{pin: 1 for pin in DATA}})
    stimulus.move({"clk": 1}, {"clk": ramp}, ("all", "write", "rise"))
    side({"clk": 0, **{pin: 0 for pin in DATA}})
    stimulus.move({"clk": 1}, {"clk": ramp}, ("all", "write", "fall"))
    side({"clk": 0, "gate": 0})
    for cycle in range(4):
        stimulus.move({"clk": 1}, {"clk": ramp}, ("gated", cycle, "rise"))
        stimulus.move({"clk": 0, **{pin: 1 - cycle % 2 for pin in DATA}}, {pin: ramp for pin in ["clk", *DATA]},
                      ("gated", cycle, "fall"))

    side({"gate": 1, **{pin: 1 for pin, bit in zip(DATA, SCAN_WORD) if bit}})
    stimulus.move({"clk": 1}, {"clk": ramp}, ("alternate", "write", "rise"))
    side({"clk": 0})
    side({"gate": 0, "sce": 1, "scd": 1 - SCAN_WORD[0]})
    window = stimulus.move({"clk": 1}, {"clk": ramp}, ("shift", "scan", "rise"))
    assert all(before != after for before, after in window["outputs"].values())
    stimulus.move({"clk": 0}, {"clk": ramp}, ("shift", "scan", "fall"))
    return stimulus.trial("CLK events, gated D, all bits written, gated run, scan shift")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build = tmp_path_factory.mktemp("bank_energy")
    netlists = {path.stem: path.resolve() for path in assemble.assemble_macros(["drubank_flop8"], build)}
    bench = Characteriser.from_header(CORNER, Runner(build, jobs=1), netlists, kit_header(CORNER))
    bank = bt.flop_bank()
    requests = [bt.request(bench, bank, "data bits", [bt.bit_trial(bench, SLEW, LOAD)]),
                bt.request(bench, bank, "scan bits", [bt.scan_trial(bench, SLEW, LOAD)]),
                bt.request(bench, bank, "run", [run_trial(bench)])]
    answers = bench.run_groups(requests)
    leakage = committed_leakage()
    data, scan, run = [be.read_energies(bench, r.title, r.trials[0], a[0], leakage) for r, a in zip(requests, answers)]
    figures = {**be.bit_figures(data), **be.bit_figures(scan), **be.clock_figures(run),
               **be.pin_figures({key: value for key, value in run.items() if key[0].startswith("D[")})}
    for (pin, when), pair in sorted(figures.items()):
        print(f"{pin} when {when}: " + ", ".join(f"{name} {value * 1e15:.2f} fJ" for name, value in pair.items()))
    return {**figures, "scan windows": scan}, run


def within(measured, expected):
    return abs(measured - expected) <= SUM_BOUND.allowance(expected)


def report(name, measured, expected):
    print(f"{name}: {measured * 1e15:.2f} fJ against {expected * 1e15:.2f} fJ "
          f"({(measured - expected) * 1e15:+.2f} fJ, {(measured - expected) / expected:+.1%})")
    return within(measured, expected)


def test_sum_bound_just_past_each_limit():
    assert within(103e-15, 100e-15) and within(95.1e-15, 100e-15) and not within(105.1e-15, 100e-15)
    assert within(42.9e-15, 40e-15) and not within(43.1e-15, 40e-15) and not within(36.9e-15, 40e-15)


def test_all_bit_write_equals_the_clock_event_and_the_one_bit_figures(measured):
    figures, run = measured
    clock = figures[("CLK", "GATE|SCE")]["rise_power"]
    for figure in ("rise", "fall"):
        bits = sum(figures[(f"Q[{i}]", bt.DATA_WHEN)][f"{figure}_power"] for i in range(8))
        assert report(f"all bits {figure}", run[("all", "write", figure)], clock + bits)


def test_scan_shift_equals_the_clocked_event_and_the_scan_figures(measured):
    """The rising window alone, against the rising-window parts of the scan figures."""
    figures, run = measured
    clock = figures[("CLK", "GATE|SCE")]["rise_power"]
    scan = figures["scan windows"]
    reference = scan[("CLK", "reference", "rise")]
    bits = sum(scan[(f"Q[{i}]", bt.SCAN_WHEN, "fall" if bit else "rise")] - reference
               for i, bit in enumerate(SCAN_WORD))
    assert report("scan shift", run[("shift", "scan", "rise")], clock + bits)


def test_gated_run_with_every_d_toggling_equals_its_parts(measured):
    figures, run = measured
    gated = figures[("CLK", "!GATE&!SCE")]
    data = sum(figures[(f"D[{i}]", "!GATE&!SCE")][f"{figure}_power"] for i in range(8) for figure in ("rise", "fall"))
    total = sum(value for (name, _, _), value in run.items() if name == "gated")
    assert report("gated run", total, 4 * (gated["rise_power"] + gated["fall_power"]) + 2 * data)


def test_scan_shift_cycle_equals_the_clock_cycle_and_the_scan_figures(measured):
    figures, run = measured
    clock = figures[("CLK", "GATE|SCE")]
    bits = sum(figures[(f"Q[{i}]", bt.SCAN_WHEN)]["fall_power" if bit else "rise_power"]
               for i, bit in enumerate(SCAN_WORD))
    cycle = run[("shift", "scan", "rise")] + run[("shift", "scan", "fall")]
    assert report("scan shift cycle", cycle, clock["rise_power"] + clock["fall_power"] + bits)
