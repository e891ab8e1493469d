import json
import math
import re
import shutil
from pathlib import Path

import pytest

from drubank import assemble, bank_energy as be, bank_energy_trials as bt, cli, decks, kit, library
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.liberty import read_header
from drubank.plans import together
from drubank.runner import RunError, Runner
from drubank.verify import bank_energy, energy
from drubank.verify.energy import CheckError, Comparison, Group, Point, Table
from test_bank_energy import fake_values as bank_values
from test_verify_energy import block

CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
MACRO = "drubank_flop8"
ROOT = Path(__file__).resolve().parent.parent
COMMITTED_VALUES = ROOT / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.json"
CELLS_LIBRARY = ROOT / "lib" / CORNER.name / f"drubank_cells_{CORNER.name}.lib"
UNSEEN = decks.settings()["energy_unseen"]
PS = 1e-12
FF = 1e-15
FJ = 1e-15

CLOCKED = Group(MACRO, "CLK", "", bt.CLOCKED_WHEN)
GATED = Group(MACRO, "CLK", "", bt.GATED_WHEN)
DATA = Group(MACRO, "Q[0]", "CLK", bt.DATA_WHEN)
SCAN = Group(MACRO, "Q[0]", "CLK", bt.SCAN_WHEN)
PIN = Group(MACRO, be.SAMPLE_PIN[0], "", be.SAMPLE_PIN[1])


def committed_entries():
    assert COMMITTED_VALUES.is_file(), f"committed values {COMMITTED_VALUES} are missing"
    return json.loads(COMMITTED_VALUES.read_text())["entries"]


def made_up_power(slews, loads):
    # test values only: every group its own, each table's corners differ; CLK near 140 fJ, Q near 40 fJ and the
    # input pins near 10 fJ, so the 3 fJ floor rules the pins and 5 percent the rest
    keys = [("CLK", when) for when in bt.CLOCK_SIDES]
    keys += [(f"Q[{i}]", when) for i in range(bt.BITS) for when in bt.Q_WHENS]
    keys += [(entry.pin, entry.when) for entry in bt.PIN_TABLES]
    results = {}
    for k, (pin, when) in enumerate(keys):
        if pin.startswith("Q["):
            base = 40 + k
            figures = {name: [[(base + n + 3 * a + 0.7 * b) * FJ for b in range(len(loads))] for a in range(len(slews))]
                       for n, name in enumerate(be.FIGURES)}
            index = {"index_1": slews, "index_2": loads}
        else:
            base = 140 + k if pin == "CLK" else 8 + 0.1 * k
            figures = {name: [(base + n + 0.2 * a) * FJ for a in range(len(slews))] for n, name in enumerate(be.FIGURES)}
            index = {"index_1": slews}
        worst = {name: {"size": 0.2, "error": 0.5 * FJ} for name in be.FIGURES}
        results[(pin, when)] = {**index, **figures, "refinement": {"missed": False, "worst": worst, "points": [7]}}
    groups, refinement = be.written(results)
    return {"groups": groups, "refinement": refinement}


@pytest.fixture(scope="module")
def power():
    arcs = committed_entries()[be.CLOCK_ENTRY]["arcs"]
    return made_up_power(arcs["index_1"], arcs["index_2"])


@pytest.fixture(scope="module")
def macros_library(tmp_path_factory, power):
    """A macros library with the made-up power, written as it will be once the entry joins the libraries; the
    other groups are the committed values."""
    folder = tmp_path_factory.mktemp("macros")
    entries = {**committed_entries(), be.ENTRY: power}
    library.write_json(library.values_path(folder / "committed", "macros", CORNER), {"entries": entries})
    header = read_header(kit.liberty(CORNER.kit_header), CORNER.name, CORNER.vdd, CORNER.temp)
    groups = [name for name in library.MACRO_GROUPS[MACRO] if name != be.ENTRY]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(library, "MACRO_GROUPS", {**library.MACRO_GROUPS, MACRO: (*groups, be.ENTRY)})
        library.write_macros_library(CORNER, header, folder / "build", [MACRO, "drubank_latch8"],
                                     folder / "committed")
    return folder / "build" / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.lib"


def chosen(*texts):
    return energy.chosen_groups(list(texts) or None, "macros")


def read(path, *texts):
    return energy.written_tables(path, chosen(*texts))




def power_group_span(text, pin, when):
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("{MACRO}")'))
    found = text.index(f'when : "{when}";', start)
    opening = text.rindex("internal_power () {", start, found)
    return text.rindex("\n", 0, opening) + 1, block(text, opening)


def edited(tmp_path, source, pin, when, edit):
    text = source.read_text()
    start, end = power_group_span(text, pin, when)
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + edit(text[start:end]) + text[end:])
    return path


# TABLE CHOICE

def test_macros_library_choice_runs_the_sampled_classes_again():
    groups = chosen()
    assert list(groups) == [CLOCKED, GATED, *[Group(MACRO, "Q[0]", "CLK", when) for when in bt.Q_WHENS], PIN]
    assert {(group.pin, rerun.arc_class, rerun.axes) for group, rerun in groups.items()} == {
        ("CLK", bank_energy.BANK_CLOCK, 1), ("Q[0]", bank_energy.BANK_BIT, 2), ("D[0]", bank_energy.BANK_PIN, 1)}
    assert not any(group.cell == MACRO for group in energy.chosen_groups())
    assert set(chosen("drubank_flop8/CLK")) == {CLOCKED, GATED}


@pytest.mark.parametrize("text, library_kind", [
    ("drubank_flop8/Q[1]", "macros"), ("drubank_flop8/SCD", "macros"), ("dlclkp_4/GCLK", "macros"),
    ("drubank_flop8/CLK", "cells"), ("nokit_1/CLK", "macros"),
])
def test_pin_outside_the_library_or_without_a_rerun_fails(text, library_kind):
    with pytest.raises(CheckError, match="names no pin with internal power"):
        energy.chosen_groups([text], library_kind)


def test_scan_path_is_run_again_once_it_is_written(monkeypatch):
    monkeypatch.setattr(bank_energy, "Q_WHENS", (bt.DATA_WHEN, bt.SCAN_WHEN))
    groups = bank_energy.groups()
    assert DATA in groups and SCAN in groups
    trial = groups[SCAN].plan.args[0]
    assert trial.func is bt.scan_trial and trial.keywords == {"shifts": bt.BITS + 1}
    assert groups[DATA].plan.args[0].keywords == {"bits": [0]}

    monkeypatch.setattr(bank_energy, "Q_WHENS", (bt.DATA_WHEN, "GATE&TE_B"))
    with pytest.raises(CheckError, match="Q\\[0\\] when GATE&TE_B is written, but the check has no trial"):
        bank_energy.groups()


def test_chosen_tables_of_both_libraries_are_refused(tmp_path):
    both = {**energy.chosen_groups(["dlclkp_4/GCLK"]), **chosen("drubank_flop8/CLK")}
    with pytest.raises(CheckError, match="lie in the cells and the macros libraries"):
        energy.check(CORNER, tmp_path, both)


# LIBRARY READING

def test_chosen_groups_are_read_and_every_other_named_not_judged(macros_library, power):
    identifier, found, notes = read(macros_library)
    assert len(identifier) == 12
    assert [(table.group, table.name) for table in found] == [(group, name) for group in chosen()
                                                              for name in energy.TABLES]
    carried = bank_energy.carried()
    assert len(notes) == len(carried) - len(chosen()) == 7 * len(bt.Q_WHENS) + 44
    assert "not judged (sampled): drubank_flop8 Q[7] from CLK when GATE&!SCE&!TE_B rise_power and fall_power" in notes
    assert "not judged (sampled): drubank_flop8 D[1] when !CLK&GATE&!SCE rise_power and fall_power" in notes
    assert "not judged (sampled): drubank_flop8 SCD when !SCE rise_power and fall_power" in notes
    assert not any(f"{group.name} " in note for group in chosen() for note in notes)

    # the joules the writer was given, through the library's own units
    for table in found:
        given = next(g for g in power["groups"][table.group.pin] if g["when"] == table.group.when)
        assert table.indexes[0] == pytest.approx(given["index_1"], rel=1e-5)
        if len(table.indexes) == 2:
            assert table.indexes[1] == pytest.approx(given["index_2"], rel=1e-5)
            for row, expected in zip(table.values, given[table.name]):
                assert row == pytest.approx(expected, rel=1e-5)
        else:
            assert table.values == pytest.approx(given[table.name], rel=1e-5)


def test_one_pin_chosen_names_the_other_rerun_groups_as_not_chosen(macros_library):
    _, found, notes = read(macros_library, "drubank_flop8/Q[0]")
    assert {table.group for table in found} == {Group(MACRO, "Q[0]", "CLK", when) for when in bt.Q_WHENS}
    assert "not judged (not chosen): drubank_flop8 CLK when GATE|SCE rise_power and fall_power" in notes
    assert "not judged (not chosen): drubank_flop8 D[0] when !CLK&GATE&!SCE rise_power and fall_power" in notes


def test_unseen_places_and_interpolation_on_the_bank_tables(macros_library):
    _, found, _ = read(macros_library)
    points = energy.table_points(found, chosen(), UNSEEN)
    places = {}
    for point in points:
        places.setdefault(point.table.group, set()).add(point.place)
    assert places[CLOCKED] == places[PIN] == {(170e-12,), (1230e-12,)}
    loads = next(table for table in found if table.group == DATA).indexes[1]
    (first, first_load), (second, second_load) = sorted(places[DATA])
    assert (first, second) == (170e-12, 1230e-12)
    assert first_load == pytest.approx(loads[1] * (loads[2] / loads[1]) ** 0.35, rel=1e-3)
    assert second_load == pytest.approx(loads[-2] * (loads[-1] / loads[-2]) ** 0.65, rel=1e-3)
    assert {point.arc_class for point in points} == {f"{kind} {name}" for kind in (
        bank_energy.BANK_CLOCK, bank_energy.BANK_BIT, bank_energy.BANK_PIN) for name in energy.TABLES}

    # Q[0] rise at 170 ps lies in the slew interval 122 to 282 ps and the load interval 1.276 to 3.257 fF
    rise = next(p for p in points if p.table.group == DATA and p.table.name == "rise_power" and p.place[0] == 170e-12)
    base = 40 + 2 * bt.Q_WHENS.index(bt.DATA_WHEN)  # k of Q[0] in made_up_power
    corner = {(a, b): (base + 3 * a + 0.7 * b) * FJ for a in (3, 4) for b in (1, 2)}
    u = (170 - 122) / (282 - 122)
    v = (rise.place[1] - 1.276e-15) / (3.257e-15 - 1.276e-15)
    hand = ((1 - u) * (1 - v) * corner[3, 1] + (1 - u) * v * corner[3, 2] + u * (1 - v) * corner[4, 1]
            + u * v * corner[4, 2])
    assert 0 < u < 1 and 0 < v < 1
    assert rise.written == pytest.approx(hand, rel=1e-6)


# MISSING OR GARBLED INPUT

def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        read(tmp_path / "none.lib")


def unpowered(folder):
    """The committed macro values written without the bank's internal power."""
    groups = tuple(name for name in library.MACRO_GROUPS["drubank_flop8"] if name != be.ENTRY)
    kept = library.MACRO_GROUPS
    library.MACRO_GROUPS = {**kept, "drubank_flop8": groups}
    try:
        library.write_macros_library(CORNER, kit_header(CORNER), folder, ["drubank_flop8", "drubank_latch8"])
    finally:
        library.MACRO_GROUPS = kept
    return Path(folder) / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.lib"


def test_library_without_the_bank_groups_fails(tmp_path):
    with pytest.raises(CheckError, match="has no internal_power group of drubank_flop8 CLK when GATE\\|SCE"):
        read(unpowered(tmp_path / "unpowered"))


def test_cells_library_holds_no_bank():
    with pytest.raises(CheckError, match="drubank_flop8 has 0 cell groups"):
        read(CELLS_LIBRARY)


@pytest.mark.parametrize("pin, when", [("Q[0]", bt.DATA_WHEN), ("D[0]", "!CLK&GATE&!SCE"), ("D[5]", "SCE")])
def test_group_missing_a_table_fails_judged_or_not(tmp_path, macros_library, pin, when):
    path = edited(tmp_path, macros_library, pin, when,
                  lambda group: group.replace("fall_power (", "fall_transition (", 1))
    group = next(group for group in bank_energy.carried() if (group.pin, group.when) == (pin, when))
    with pytest.raises(CheckError, match=re.escape(f"{group.name} has 0 fall_power tables")):
        read(path)


@pytest.mark.parametrize("pin, when, old, new, message", [
    ("Q[0]", bt.DATA_WHEN, r'"0\.042, ', '"0.0x42, ', "not a number"),
    ("Q[0]", bt.DATA_WHEN, r'"0\.042, 0\.0427, ', '"0.042, ', "values are"),
    ("CLK", "GATE|SCE", r'values \("[0-9.]+', 'values ("nan', "not a finite number"),
    ("D[0]", "!CLK&GATE&!SCE", r'index_1 \("0\.01, 0\.023', 'index_1 ("0.023, 0.01', "not strictly increasing"),
    ("Q[3]", bt.DATA_WHEN, r'"0\.0', '"0.0x', "not a number"),  # a group that is not judged
])
def test_garbled_table_fails(tmp_path, macros_library, pin, when, old, new, message):
    def edit(group):
        assert re.search(old, group)
        return re.sub(old, new, group, count=1)
    with pytest.raises(CheckError, match=message):
        read(edited(tmp_path, macros_library, pin, when, edit))


def test_group_that_no_rerun_or_sample_knows_fails(tmp_path, macros_library):
    path = edited(tmp_path, macros_library, "D[3]", "SCE", lambda group: group.replace('"SCE"', '"SCE&GATE"'))
    with pytest.raises(CheckError, match="no rerun knows: drubank_flop8 D\\[3\\] when SCE&GATE"):
        read(path)


# RERUN PLANS

@pytest.fixture
def checking(tmp_path):
    return energy.kit_characteriser(CORNER, Runner(tmp_path), cells=[MACRO])


def test_rerun_decks_hold_the_bank_on_the_kit_cell_file_at_the_tighter_tolerances(checking, macros_library):
    netlist = Path(checking.netlists[MACRO])
    assert netlist == (checking.runner.build / "verify" / "netlist" / f"{MACRO}.sp").resolve()
    text = netlist.read_text()
    assert text.endswith(f".include {kit.cell_spice().resolve()}\n") and ".subckt sky130_fd_sc_hd__" not in text

    _, found, _ = read(macros_library)
    plan = energy.rerun_plan(checking, chosen(), energy.table_points(found, chosen(), UNSEEN))
    requests = next(plan)
    assert [request.bench for request in requests] == ["bank_leakage"] + ["bank_energy"] * len(chosen())
    settings = decks.settings()
    for request in requests:
        deck = checking.deck(request.bench, request.cell, "test", trials=request.trials, **request.context)
        assert f".include {netlist}" in deck
        assert f"reltol={settings['reltol'] / energy.SCALE} trtol={settings['trtol'] / energy.SCALE}" in deck
    energies = {request.title.split(" when ")[0].split()[-1] + " " + request.title.split(" when ")[1]: request
                for request in requests[1:]}
    clocked, gated = energies[f"CLK {bt.CLOCKED_WHEN}"], energies[f"CLK {bt.GATED_WHEN}"]
    assert clocked.trials == gated.trials and len(clocked.trials) == 2  # one clock trial gives both whens
    reads = [[w["read"] for w in trial["spans"] if w["read"]] for trial in energies[f"Q[0] {bt.DATA_WHEN}"].trials]
    assert reads == [[("CLK", "reference", "rise"), ("Q[0]", bt.DATA_WHEN, "rise"), ("Q[0]", bt.DATA_WHEN, "fall")]] * 2
    assert [trial["load"] for trial in energies[f"Q[0] {bt.DATA_WHEN}"].trials] == pytest.approx(
        [place[1] for place in sorted({p.place for p in energy.table_points(found, chosen(), UNSEEN)
                                       if p.table.group == DATA})])
    pin = energies["D[0] !CLK&GATE&!SCE"].trials
    assert [[w["read"] for w in trial["spans"] if w["read"]] for trial in pin] == [
        [("D[0]", "!CLK&GATE&!SCE", "rise"), ("D[0]", "!CLK&GATE&!SCE", "fall")]] * 2
    plan.close()


def fake_values(trial, drawn, quiet_power=2e-9):
    return bank_values(trial, drawn, quiet_power, VDD)


def leakage_answer(request, power=1e-9):
    answers = []
    for trial in request.trials:
        values = {"current": -power / VDD, "earlier": -power / VDD}
        for pin in bt.OUTPUTS:
            bit = trial["stored"][7] if pin == "so" else trial["stored"][int(pin[1:])]
            values[f"high_{pin}"] = values[f"low_{pin}"] = VDD * bit
        answers.append(values)
    return answers


DRAWN = {("CLK", bt.CLOCKED_WHEN, "rise"): 150e-15, ("CLK", bt.CLOCKED_WHEN, "fall"): 120e-15,
         ("CLK", bt.GATED_WHEN, "rise"): 40e-15, ("CLK", bt.GATED_WHEN, "fall"): 30e-15,
         ("CLK", "reference", "rise"): 151e-15, ("Q[0]", bt.DATA_WHEN, "rise"): 230e-15,
         ("Q[0]", bt.DATA_WHEN, "fall"): 190e-15, ("D[0]", "!CLK&GATE&!SCE", "rise"): 11e-15,
         ("D[0]", "!CLK&GATE&!SCE", "fall"): 9e-15}


def answer(requests, drawn=DRAWN):
    return [leakage_answer(request) if request.bench == "bank_leakage" else
            [fake_values(trial, lambda w, t=trial: drawn[t["spans"][w]["read"]] if t["spans"][w]["read"] else 1e-15)
             for trial in request.trials] for request in requests]


def run_once(plan, drawn=DRAWN):
    requests = next(plan)
    with pytest.raises(StopIteration) as stop:
        plan.send(answer(requests, drawn))
    return requests, stop.value.value


def test_figures_are_the_characterisation_post_processing_of_the_verification_runs(checking):
    groups = chosen()
    places = {CLOCKED: [(170e-12,)], GATED: [(170e-12,)], DATA: [(170e-12, 1.771e-15)], PIN: [(170e-12,)]}
    requests, results = run_once(together(bank_energy.leakage_plan(checking),
                                          *[groups[group].plan(checking, places[group]) for group in places]))
    leakage = checking.leakage_power[MACRO]
    assert set(leakage) == bt.LISTED and all(value == pytest.approx(1e-9) for value in leakage.values())
    _, clocked, gated, data, pin = results

    def expected(request, figures, key):
        trial = request.trials[0]
        values = answer([request])[0][0]
        return figures(be.read_energies(checking, "expected", trial, values, leakage))[key]
    assert clocked == [expected(requests[1], be.clock_figures, ("CLK", bt.CLOCKED_WHEN))]
    assert gated == [expected(requests[2], be.clock_figures, ("CLK", bt.GATED_WHEN))]
    assert data == [expected(requests[3], be.bit_figures, ("Q[0]", bt.DATA_WHEN))]
    assert pin == [expected(requests[4], be.pin_figures, be.SAMPLE_PIN)]

    # the bit figure is its window over the reference rise, less the load's CV squared on the rise
    trial = requests[3].trials[0]
    spans = {w["read"]: w for w in trial["spans"] if w["read"]}
    rise, reference = spans[("Q[0]", bt.DATA_WHEN, "rise")], spans[("CLK", "reference", "rise")]

    def leak(window):
        power = leakage.get(window["state"], 2e-9)
        return power * (window["end"] - window["start"])
    assert data[0]["rise_power"] == pytest.approx(230e-15 - leak(rise) - 1.771e-15 * VDD ** 2
                                                  - (151e-15 - leak(reference)), rel=1e-9)
    assert 70e-15 < data[0]["rise_power"] < 80e-15


def test_rerun_without_the_bank_leakage_fails(checking):
    plan = chosen("drubank_flop8/D[0]")[PIN].plan(checking, [(170e-12,)])
    with pytest.raises(CheckError, match="drubank_flop8: no leakage states on the verification decks"):
        run_once(plan)


def test_rerun_whose_output_moves_fails(tmp_path, macros_library, monkeypatch):
    def moved(self, requests):
        answers = answer(requests)
        for request, values in zip(requests, answers):
            if request.bench == "bank_energy":
                values[0]["high_q0_3"] = 0.5 * VDD
        return answers
    monkeypatch.setattr(Characteriser, "run_groups", moved)
    with pytest.raises(CheckError, match="a rerun failed: .*q0 leaves 0.0 V in span 3"):
        energy.check(CORNER, tmp_path, chosen("drubank_flop8/D[0]"), path=macros_library)


def test_ngspice_failure_fails_the_check(tmp_path, macros_library, monkeypatch):
    def failing(characteriser, plan):
        raise RunError("ngspice exited with 1")
    monkeypatch.setattr(Characteriser, "drive", failing)
    with pytest.raises(CheckError, match="a rerun failed: ngspice exited with 1"):
        energy.check(CORNER, tmp_path, chosen(), path=macros_library)


# BOUND AND WORST PER CLASS

def comparison(written, measured, arc_class, slew=170e-12):
    table = Table(DATA, arc_class.rsplit(" ", 1)[1], [[10e-12, 1500e-12]], [written, written], "hand table")
    return Comparison(Point(table, (slew,), written, True, arc_class), measured)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_each_bank_class_is_the_largest_share_of_its_bound(reverse):
    bit = f"{bank_energy.BANK_BIT} rise_power"
    larger = comparison(42 * FJ, 40 * FJ, bit)  # 2 fJ of a 3 fJ floor, 0.67
    smaller = comparison(104.5 * FJ, 100 * FJ, bit, 1230e-12)  # 4.5 fJ of 5 fJ, 0.9
    clock = comparison(141 * FJ, 140 * FJ, f"{bank_energy.BANK_CLOCK} fall_power")
    gate = comparison(11 * FJ, 10 * FJ, "pin energy rise_power")
    found = [larger, smaller, clock, gate]
    worst = energy.worst_by_class(found[::-1] if reverse else found)
    assert worst[bit] is smaller and worst[f"{bank_energy.BANK_CLOCK} fall_power"] is clock
    assert list(worst)[0] == "pin energy rise_power"  # the clock-gate classes keep their place ahead

    smaller = comparison(102 * FJ, 100 * FJ, bit, 1230e-12)  # 0.4
    found = [larger, smaller]
    assert energy.worst_by_class(found[::-1] if reverse else found)[bit] is larger


# COMMAND

def shifted(targets):
    """Reruns that agree with the written value except at the points named, each moved by its own rule."""
    def rerun(characteriser, groups, points):
        assert set(characteriser.netlists) == {MACRO} and characteriser.scale == energy.SCALE
        found = []
        for p in points:
            rule = targets.get((p.table.group, p.table.name, p.place[0]))
            found.append(Comparison(p, rule(p.written) if rule else p.written))
        return found
    return rerun


def relative(share):
    # the measured figure m such that the written one lies share of 5 percent of m away
    return lambda written: written / (1 + math.copysign(energy.RELATIVE * abs(share), share))


def absolute(share):
    return lambda written: written - share * energy.ABSOLUTE


@pytest.mark.parametrize("group, rule, misses", [
    (DATA, relative(0.9999), False), (DATA, relative(1.0001), True),  # written above, 5 percent
    (DATA, relative(-0.9999), False), (DATA, relative(-1.0001), True),  # written below
    (CLOCKED, relative(1.0001), True), (CLOCKED, relative(-0.9999), False),
    (PIN, absolute(0.9999), False), (PIN, absolute(1.0001), True),  # 3 fJ, where 5 percent is about 0.5 fJ
    (PIN, absolute(-0.9999), False), (PIN, absolute(-1.0001), True),
])
def test_command_passes_and_fails_just_inside_and_past_each_bound(tmp_path, macros_library, monkeypatch, capsys,
                                                                  group, rule, misses):
    monkeypatch.setattr(energy, "rerun", shifted({(group, "fall_power", 1230e-12): rule}))
    code = cli.main(["check-energy", "--macros", "--build", str(tmp_path), "--library", str(macros_library)])
    out, err = capsys.readouterr()
    assert code == int(misses), err
    kind = energy.RERUNS[MACRO].groups()[group].arc_class
    assert (f"misses: {kind} fall_power" in out) is misses
    assert ("miss 5 percent or 3 fJ" in err) is misses
    assert len([line for line in out.splitlines() if " worst " in line]) == 6


def test_command_reports_every_class_and_each_table_not_judged(tmp_path, macros_library, monkeypatch, capsys):
    monkeypatch.setattr(energy, "rerun", shifted({}))
    assert cli.main(["check-energy", "--macros", "--build", str(tmp_path), "--library", str(macros_library)]) == 0
    out, _ = capsys.readouterr()
    unjudged = 2 * (len(bank_energy.carried()) - len(chosen()))
    judged = 2 * len(chosen())
    assert f"{judged} tables, {2 * judged} unseen points, 0 grid entries, {unjudged} tables not judged" in out
    report = (tmp_path / "reports" / "bank_energy_unseen_committed.txt").read_text()
    for kind in (bank_energy.BANK_CLOCK, bank_energy.BANK_BIT, bank_energy.BANK_PIN):
        for name in energy.TABLES:
            assert f"\n{kind} {name} " in report
    assert f"{unjudged} tables are carried and not judged" in report
    assert report.count("not judged (sampled): ") == unjudged // 2
    assert not (tmp_path / "reports" / "energy_unseen_committed.txt").exists()


def test_command_reads_the_macros_library_under_the_build(tmp_path, macros_library, monkeypatch, capsys):
    path = tmp_path / "lib" / CORNER.name / macros_library.name
    path.parent.mkdir(parents=True)
    shutil.copy(macros_library, path)
    monkeypatch.setattr(energy, "rerun", shifted({}))
    assert cli.main(["check-energy", "--macros", "--build", str(tmp_path), "--tables", "drubank_flop8/Q[0]"]) == 0
    out, _ = capsys.readouterr()
    paths = len(bt.Q_WHENS)
    assert f"{2 * paths} tables, {4 * paths} unseen points" in out
    report = (tmp_path / "reports" / "bank_energy_unseen.txt").read_text()
    assert "not judged (not chosen): drubank_flop8 CLK when GATE|SCE" in report


@pytest.mark.parametrize("arguments, message", [
    ([], "is missing"),
    (["--library", "unpowered"], "no internal_power group of drubank_flop8"),
    (["--library", str(CELLS_LIBRARY)], "drubank_flop8 has 0 cell groups"),
    (["--tables", "dlclkp_4/GCLK"], "names no pin with internal power"),
])
def test_command_fails_on_missing_or_wrong_library(tmp_path, capsys, arguments, message):
    report = tmp_path / "reports" / "bank_energy_unseen.txt"
    report.parent.mkdir(parents=True)
    report.write_text("an earlier pass\n")
    if "unpowered" in arguments:
        arguments = ["--library", str(unpowered(tmp_path / "unpowered"))]
    assert cli.main(["check-energy", "--macros", "--build", str(tmp_path), *arguments]) == 1
    assert message in capsys.readouterr().err
    if not arguments:
        assert not report.exists()


# NGSPICE
# One clock trial at the first unseen slew, on the characterisation deck and on the verification deck. The leakage
# states come from the committed bank entry, so the test runs the two energy transients alone; the check measures
# them on the verification decks.

def test_clock_event_on_the_verification_deck_agrees_with_the_characterisation(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    leakage = {state["when"]: state["value"] for state in committed_entries()[MACRO]["leakage"]["leakage"]}
    runner = Runner(tmp_path, jobs=1)
    netlists = {path.stem: path.resolve() for path in assemble.assemble_macros([MACRO], tmp_path)}
    characterisation = Characteriser.from_header(CORNER, runner, netlists, kit_header(CORNER))
    checking = energy.kit_characteriser(CORNER, runner, cells=[MACRO])
    checking.leakage_power[MACRO] = leakage
    slew = UNSEEN[0][0]

    sent = bt.request(characterisation, bt.flop_bank(), "clock", [bt.clock_trial(characterisation, slew)])
    [[values]] = characterisation.run_groups([sent])
    written = be.clock_figures(be.read_energies(characterisation, "clock", sent.trials[0], values, leakage))
    groups = chosen("drubank_flop8/CLK")
    clocked, gated = checking.drive(together(*[groups[group].plan(checking, [(slew,)]) for group in (CLOCKED, GATED)]))
    assert runner.started == 2  # both whens from one verification trial

    comparisons = []
    for group, [pair] in ((CLOCKED, clocked), (GATED, gated)):
        for name in energy.TABLES:
            table = Table(group, name, [[slew]], [0.0], "direct run")
            value = written[("CLK", group.when)][name]
            comparisons.append(Comparison(Point(table, (slew,), value, True, bank_energy.BANK_CLOCK), pair[name]))
    for c in comparisons:
        print(f"{c.point.table.group.name} {c.point.table.name}: {c.point.written / FJ:.3f} fJ characterised, "
              f"{c.measured / FJ:.3f} fJ on the verification deck")
    assert not any(c.misses for c in comparisons)
    assert all(c.error < 0.01 * abs(c.measured) for c in comparisons)
