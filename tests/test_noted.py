import json
import re
from pathlib import Path

import pytest

from drubank import bank_delay, bank_energy, bank_energy_trials as bt, bank_leakage, cli, kit, library
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.liberty import read_header
from drubank.plans import CharacterisationError
from drubank.verify import energy, noted
from drubank.verify.constraints import CheckError
from drubank.verify.noted import Comparison, NotedError, UnreadError
from test_library import made_up_entries
from test_verify_bank_energy import edited, fake_values, leakage_answer, unpowered

CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd
CASES = Path(__file__).parent / "cases" / "noted"
ROOT = Path(__file__).resolve().parent.parent
MACROS = ROOT / "lib" / "tt_027C_1v80" / "drubank_macros_tt_027C_1v80.lib"
CELLS = ROOT / "lib" / "tt_027C_1v80" / "drubank_cells_tt_027C_1v80.lib"
Q6_RISE = "drubank_flop8 CLK-Q[6]@(GATE|SCE)&!TE_B/rise"
PS = 1e-12
TE_B = "drubank_flop8 energy/TE_B"
TE_B_WHENS = [entry.when for entry in bt.PIN_TABLES if entry.pin == "TE_B"]


@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


def edited_report(tmp_path, change):
    report = json.loads((CASES / "flop8_q6_rise.json").read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


# NOTED ITEMS

@pytest.mark.parametrize("text, kind, pin, when, edge", [
    (Q6_RISE, "delay", "Q[6]", "(GATE|SCE)&!TE_B", "rise"),
    ("drubank_flop8 CLK-SO@GATE|SCE/fall", "delay", "SO", "GATE|SCE", "fall"),
    ("sky130_fd_sc_hd__sdlclkp_1 pulse/CLK-CLK/rise", "pulse", "CLK", None, "rise"),
    ("sky130_fd_sc_hd__dlclkp_4 pulse/CLK-CLK/fall", "pulse", "CLK", None, "fall"),
    ("drubank_flop8 leakage", "leakage", None, None, None),
    (TE_B, "energy", "TE_B", None, None),
    ("drubank_flop8 energy/D[3]", "energy", "D[3]", None, None),
    ("drubank_flop8 energy/SCD", "energy", "SCD", None, None),
])
def test_item_forms(text, kind, pin, when, edge):
    item = noted.parse_item(text)
    assert (item.kind, item.pin, item.when, item.edge) == (kind, pin, when, edge)
    assert item.cell == text.split()[0] and item.text == text


@pytest.mark.parametrize("text, message", [
    ("drubank_flop8 CLK-Q[6]/rise", "does not parse"),
    ("drubank_flop8 CLK-Q[6]@(GATE|SCE)&!TE_B/rising", "does not parse"),
    ("drubank_flop8", "is not a cell name and an arc"),
    ("drubank_flop8 CLK-Q[6]@(GATE|SCE) & !TE_B/rise", "is not a cell name and an arc"),
    ("drubank_flop8 CLK-Q[8]@(GATE|SCE)&!TE_B/rise", "has no method"),
    ("drubank_flop8 GATE-Q[6]@(GATE|SCE)&!TE_B/rise", "has no method"),
    ("drubank_latch8 CLK-Q[6]@(GATE|SCE)&!TE_B/rise", "has no method"),
    ("drubank_flop8 CLK-Q[6]@GATE&!SCE&!TE_B/rise", "has no method"),
    ("drubank_flop8 CLK-SO@(GATE|SCE)&!TE_B/rise", "has no method"),
    ("sky130_fd_sc_hd__dlclkp_4 pulse/GATE-GATE/rise", "has no method"),
    ("sky130_fd_sc_hd__nokit_1 pulse/CLK-CLK/rise", "has no method"),
    ("dlclkp_4 pulse/CLK-CLK/rise", "has no method"),
    ("drubank_latch8 leakage", "has no method"),
    ("drubank_flop8 energy/CLK", "has no method, since the bank energy bench runs the own energy of the inputs"),
    ("drubank_flop8 energy/Q[0]", "has no method"),
    ("drubank_flop8 energy/D[8]", "has no method"),
    ("drubank_flop8 energy/VPWR", "has no method"),
    ("drubank_latch8 energy/TE_B", "has no method"),
    ("sky130_fd_sc_hd__sdlclkp_1 energy/GATE", "has no method"),
    ("drubank_flop8 energy/TE_B/rise", "does not parse"),
    ("drubank_flop8 energy/", "does not parse"),
    ("drubank_flop8 CLK-Q[1]@(GATE|SCE)&!TE_B/fall and 44 more", "by count alone"),
])
def test_item_that_cannot_be_run_fails(text, message):
    with pytest.raises(UnreadError, match=re.escape(message)):
        noted.parse_item(text)


def test_every_not_simulated_note_is_read_once():
    # the first note is the one the arcs check wrote in a CI run of signoff/drubank.toml
    items = noted.read_items(CASES / "every_kind.json")
    assert [item.text for item in items] == [
        "sky130_fd_sc_hd__sdlclkp_1 pulse/CLK-CLK/rise", "sky130_fd_sc_hd__dlclkp_4 pulse/CLK-CLK/rise",
        "drubank_flop8 leakage", Q6_RISE, "drubank_flop8 CLK-SO@GATE|SCE/fall"]
    assert [item.kind for item in items] == ["pulse", "pulse", "leakage", "delay", "delay"]


def test_note_with_the_bank_pin_energy_is_read(tmp_path):
    note = ("not simulated, since no allowed input sequence shows them: sky130_fd_sc_hd__sdlclkp_1 pulse/CLK-CLK/rise, "
            f"sky130_fd_sc_hd__dlclkp_4 pulse/CLK-CLK/rise, drubank_flop8 leakage, {TE_B}")
    items = noted.read_items(edited_report(tmp_path, lambda report: report["checks"]["arcs"].update(notes=[note])))
    assert [item.kind for item in items] == ["pulse", "pulse", "leakage", "energy"]
    assert (items[-1].text, items[-1].pin) == (TE_B, "TE_B")


def test_report_without_noted_items_gives_none():
    assert noted.read_items(CASES / "none_noted.json") == []


# UNREAD REPORTS

@pytest.mark.parametrize("case, message", [
    ("missing.json", "the file is missing"),
    ("garbled.json", "unread: Expecting"),
    ("no_arcs.json", "it holds no arcs check, which did not run"),
    ("unparsed.json", "item 'drubank_flop8 CLK-Q[5]/rise' does not parse"),
])
def test_unread_report_fails(case, message):
    with pytest.raises(UnreadError, match=re.escape(message)):
        noted.read_items(CASES / case)


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"]["arcs"].update(status="n/a"), "the arcs check did not run (status 'n/a')"),
    (lambda report: report["checks"]["arcs"].pop("status"), "the arcs check did not run (status None)"),
    (lambda report: report["not_run"].append("arcs"), "the arcs check did not run"),
    (lambda report: report["checks"]["arcs"].update(notes="not simulated: drubank_flop8 leakage"), "not a list"),
    (lambda report: report["checks"]["arcs"]["notes"].append("not simulated, since no allowed input sequence "
                                                             "shows them"), "does not list its items"),
    (lambda report: report["checks"]["arcs"]["notes"].append("not simulated, since no allowed input sequence "
                                                             "shows them: drubank_flop8 leakage, "), "does not list its items"),
    (lambda report: report.pop("checks"), "no signoff report with checks"),
    (lambda report: report["checks"].update(arcs=[]), "the arcs check is []"),
])
def test_garbled_arcs_check_fails(tmp_path, change, message):
    with pytest.raises(UnreadError, match=re.escape(message)):
        noted.read_items(edited_report(tmp_path, change))


def test_report_that_is_no_mapping_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("[]")
    with pytest.raises(UnreadError, match="no signoff report with checks"):
        noted.read_items(path)


# BOUND
# 5 percent or 2 ps, whichever is larger, of the ngspice figure; leakage 5 percent alone.

def comparison(table, simulated, text=Q6_RISE):
    return Comparison(noted.parse_item(text), "cell_rise", "grid", "here", table, simulated)


@pytest.mark.parametrize("table, simulated, fails", [
    (500e-12 * 1.0499, 500e-12, False),
    (500e-12 * 1.0501, 500e-12, True),
    (500e-12 * 0.9501, 500e-12, False),
    (500e-12 * 0.9499, 500e-12, True),
    (500e-12, 500e-12 * 1.0499, False),
    (20e-12 + 1.99e-12, 20e-12, False),
    (20e-12 + 2.01e-12, 20e-12, True),
    (20e-12 - 2.01e-12, 20e-12, True),
    (193e-12, 195e-12, False),  # exactly 2 ps on the 1 ps lattice of a pulse width
])
def test_time_bound_just_inside_and_just_past(table, simulated, fails):
    assert comparison(table, simulated).fails is fails


@pytest.mark.parametrize("table, simulated, fails", [
    (1.0499 * 200e-12, 200e-12, False),
    (1.0501 * 200e-12, 200e-12, True),
    (0.9499 * 200e-12, 200e-12, True),
    (2.01e-12, 1e-12, True),  # no 2 ps floor on a power
])
def test_leakage_bound_just_inside_and_just_past(table, simulated, fails):
    assert comparison(table, simulated, "drubank_flop8 leakage").fails is fails


# 5 percent or 3 fJ, whichever is larger, of the ngspice figure on a pin energy, as the own energy check bounds it
@pytest.mark.parametrize("table, simulated, fails", [
    (200e-15 * 1.0499, 200e-15, False),
    (200e-15 * 1.0501, 200e-15, True),
    (200e-15 * 0.9501, 200e-15, False),
    (200e-15 * 0.9499, 200e-15, True),
    (200e-15, 200e-15 / 0.9501, False),
    (200e-15, 200e-15 / 0.9499, True),
    (20e-15 + 2.99e-15, 20e-15, False),
    (20e-15 + 3.01e-15, 20e-15, True),
    (20e-15 - 2.99e-15, 20e-15, False),
    (20e-15 - 3.01e-15, 20e-15, True),
    (20e-15, 20e-15 + 3.01e-15, True),
])
def test_energy_bound_just_inside_and_just_past(table, simulated, fails):
    assert Comparison(noted.parse_item(TE_B), "rise_power", "grid", "here", table, simulated).fails is fails


def test_energy_bound_is_the_own_energy_check_bound():
    found = Comparison(noted.parse_item(TE_B), "rise_power", "grid", "here", 0.0, 100e-15)
    assert found.bound == max(energy.RELATIVE * 100e-15, energy.ABSOLUTE)


def test_line_gives_table_ngspice_error_and_bound():
    line = comparison(530e-12, 500e-12).line()
    assert line == (f"{Q6_RISE}  cell_rise grid (here)  table 530.00 ps  ngspice 500.00 ps  error 30.00 ps  "
                    f"bound 25.00 ps  FAILS")
    line = Comparison(noted.parse_item(TE_B), "fall_power when GATE|SCE", "unseen", "slew 170 ps", 12e-15,
                      10e-15).line()
    assert line == (f"{TE_B}  fall_power when GATE|SCE unseen (slew 170 ps)  table 12.00 fJ  ngspice 10.00 fJ  "
                    f"error 2.00 fJ  bound 3.00 fJ  passes")


# LIBRARY

def libraries(*paths, corner=CORNER):
    return [noted.read_library(path, corner) for path in paths]


def test_delay_tables_at_the_grid_and_the_unseen_point():
    written, where = noted.delay_tables(libraries(MACROS, CELLS), noted.parse_item(Q6_RISE))
    assert list(written) == ["cell_rise", "rise_transition"]
    grid, unseen = noted.grid_and_unseen(written["cell_rise"], where)
    assert grid == ("grid", pytest.approx(122e-12), pytest.approx(8.313e-15), pytest.approx(0.543512e-9))

    # Q[6] cell_rise between 122 and 282 ps and between 21.22 and 54.15 fF, as written
    u, v = (200 - 122) / (282 - 122), (30 - 21.22) / (54.15 - 21.22)
    hand = ((1 - u) * (1 - v) * 0.647491 + (1 - u) * v * 0.906356 + u * (1 - v) * 0.674489 + u * v * 0.933355)
    assert unseen == ("unseen", 200e-12, 30e-15, pytest.approx(hand * 1e-9, abs=1e-18))


def test_pulse_table_and_leakage_state():
    found = libraries(MACROS, CELLS)
    _, name, indexes, values, _ = noted.pulse_table(found, noted.parse_item("sky130_fd_sc_hd__sdlclkp_1 "
                                                                           "pulse/CLK-CLK/rise"))
    assert name == "rise_constraint" and len(indexes[0]) == len(values) == 10
    assert values[5] == pytest.approx(171e-12)
    when = noted.leakage_state()
    assert when.startswith("!CLK&!GATE&!SCE&!SCD&D[7]&!D[6]&D[5]&D[4]&!D[3]&!D[2]&D[1]&!D[0]&!TE_B&Q[7]")
    assert noted.leakage_value(found, noted.parse_item("drubank_flop8 leakage"), when) == pytest.approx(198.893e-12)


@pytest.fixture(scope="module")
def power_library(tmp_path_factory):
    """A macros library written from made-up entries, with the bank energy that the libraries will carry."""
    folder = tmp_path_factory.mktemp("power")
    header = read_header(kit.liberty(CORNER.kit_header), CORNER.name, CORNER.vdd, CORNER.temp)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(library, "MACRO_GROUPS", library.MEASURED_GROUPS)
        entries = made_up_entries()
        library.write_json(library.values_path(folder / "committed", "macros", CORNER), {"entries": entries})
        library.write_macros_library(CORNER, header, folder / "build", ["drubank_flop8", "drubank_latch8"],
                                     folder / "committed")
    path = folder / "build" / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.lib"
    return path, entries[bank_energy.ENTRY]["groups"]


def test_energy_tables_of_every_when_in_joules(power_library):
    path, groups = power_library
    found = noted.energy_tables(libraries(path), noted.parse_item(TE_B))
    assert list(found) == TE_B_WHENS
    for given in groups["TE_B"]:
        for name in energy.TABLES:
            table = found[given["when"]][name]
            assert table.indexes == [pytest.approx(given["index_1"], rel=1e-6)]
            assert table.values == pytest.approx(given[name], rel=1e-6)
    found = noted.energy_tables(libraries(path), noted.parse_item("drubank_flop8 energy/D[5]"))
    assert sorted(found) == sorted(group["when"] for group in groups["D[5]"]) and len(found) == 4


def test_energy_points_at_the_middle_slew_and_the_first_unseen_slew(power_library, bench):
    path, groups = power_library
    found = noted.energy_tables(libraries(path), noted.parse_item(TE_B))
    given = next(group for group in groups["TE_B"] if group["when"] == "GATE|SCE")
    grid, unseen = noted.energy_points(found["GATE|SCE"], bench.settings["energy_unseen"])
    assert grid == ("grid", pytest.approx(250e-12), {name: pytest.approx(given[name][1]) for name in energy.TABLES})

    # 170 ps lies between 10 and 250 ps of the written index
    u = (170 - 10) / (250 - 10)
    hand = {name: (1 - u) * given[name][0] + u * given[name][1] for name in energy.TABLES}
    assert unseen == ("unseen", 170e-12, {name: pytest.approx(hand[name], rel=1e-9) for name in energy.TABLES})


@pytest.mark.parametrize("unseen, message", [
    ([[250e-12, 1, 0.35]], "the unseen point 2.5e-10 is a point of index_1"),
    ([[5e-12, 1, 0.35]], "the unseen point 5e-12 lies outside index_1"),
    ([[1600e-12, 1, 0.35]], "lies outside index_1"),
    ([], "no energy_unseen slew"),
])
def test_unseen_energy_slew_on_or_outside_the_index_fails(power_library, unseen, message):
    found = noted.energy_tables(libraries(power_library[0]), noted.parse_item(TE_B))
    with pytest.raises(NotedError, match=re.escape(message)):
        noted.energy_points(found["GATE|SCE"], unseen)


def test_pin_without_internal_power_fails(tmp_path):
    with pytest.raises(NotedError, match=re.escape("drubank_flop8 TE_B carries no internal_power group")):
        noted.energy_tables(libraries(unpowered(tmp_path)), noted.parse_item(TE_B))


def last_index_moved(group):
    start = group.rindex('index_1 ("0.01, 0.25, 1.5");')
    return group[:start] + 'index_1 ("0.01, 0.3, 1.5");' + group[start + len('index_1 ("0.01, 0.25, 1.5");'):]


@pytest.mark.parametrize("when, edit, error, message", [
    ("GATE|SCE", lambda group: group.replace("fall_power (", "fall_transition (", 1), CheckError,
     "TE_B when GATE|SCE has 0 fall_power tables"),
    ("!GATE&!SCE", lambda group: re.sub(r'values \("0\.', 'values ("0.x', group, count=1), CheckError,
     "not a number"),
    ("!GATE&!SCE", lambda group: re.sub(r'values \("[0-9.]+, [0-9.]+', 'values ("0.05', group, count=1),
     CheckError, "values are 1 rows of 2"),
    ("GATE|SCE", lambda group: group.replace('index_1 ("0.01, 0.25', 'index_1 ("0.25, 0.01', 1), CheckError,
     "not strictly increasing"),
    ("GATE|SCE", lambda group: group.replace('when : "GATE|SCE";', 'when : "GATE&SCE";'), NotedError,
     "no input energy table of TE_B when GATE&SCE"),
    ("GATE|SCE", lambda group: group.replace('when : "GATE|SCE";', 'when : "!GATE&!SCE";'), NotedError,
     "two internal_power groups with when !GATE&!SCE"),
    ("GATE|SCE", lambda group: group.replace('when : "GATE|SCE";', 'related_pin : "CLK";\n when : "GATE|SCE";'),
     NotedError, "internal power related to CLK"),
    ("GATE|SCE", lambda group: group.replace('when : "GATE|SCE";', ""), NotedError,
     "no input energy table of TE_B when "),
    ("GATE|SCE", last_index_moved, NotedError, "and fall_power lie on different indexes"),
])
def test_missing_or_garbled_energy_group_fails(tmp_path, power_library, bench, when, edit, error, message):
    path = edited(tmp_path, power_library[0], "TE_B", when, edit)
    with pytest.raises(error, match=re.escape(message)):
        noted.item_plan(bench, libraries(path), noted.parse_item(TE_B))


def test_library_of_another_corner_fails():
    with pytest.raises(UnreadError, match="default_operating_conditions are tt_027C_1v80, not ss_027C_1v60"):
        libraries(MACROS, corner=find_corner("ss_027C_1v60"))


def test_cell_in_no_library_fails():
    with pytest.raises(NotedError, match="0 cell groups drubank_flop8"):
        noted.delay_tables(libraries(CELLS), noted.parse_item(Q6_RISE))
    with pytest.raises(NotedError, match="2 cell groups drubank_flop8"):
        noted.delay_tables(libraries(MACROS, MACROS), noted.parse_item(Q6_RISE))


def test_arc_with_another_when_in_the_library_fails(tmp_path):
    text = MACROS.read_text()
    path = tmp_path / "other_when.lib"
    path.write_text(text.replace('when : "(GATE|SCE)&!TE_B";', 'when : "GATE&!TE_B";'))
    with pytest.raises(CheckError, match=re.escape("0 rising_edge timing groups from CLK with when (GATE|SCE)&!TE_B")):
        noted.delay_tables(libraries(path), noted.parse_item(Q6_RISE))


def test_missing_pulse_table_fails():
    with pytest.raises(CheckError, match="0 fall_constraint tables"):
        noted.pulse_table(libraries(CELLS), noted.parse_item("sky130_fd_sc_hd__dlclkp_4 pulse/CLK-CLK/fall"))


@pytest.mark.parametrize("name, value", [("UNSEEN_SLEW", 122e-12), ("UNSEEN_LOAD", 0.2e-12), ("UNSEEN_SLEW", 5e-12)])
def test_unseen_point_on_or_outside_the_index_fails(monkeypatch, name, value):
    monkeypatch.setattr(noted, name, value)
    written, where = noted.delay_tables(libraries(MACROS), noted.parse_item(Q6_RISE))
    with pytest.raises(NotedError, match="lies on or outside index_"):
        noted.grid_and_unseen(written["cell_rise"], where)


def test_unseen_constants_lie_inside_the_committed_intervals():
    written, _ = noted.delay_tables(libraries(MACROS), noted.parse_item(Q6_RISE))
    table = written["cell_rise"]
    assert table.index_1[3] < noted.UNSEEN_SLEW < table.index_1[4]
    assert table.index_2[4] < noted.UNSEEN_LOAD < table.index_2[5]


# PLANS WITH MEASURES GIVEN

def run_plan(plan, answer):
    requests = next(plan)
    while True:
        try:
            requests = plan.send(answer(requests))
        except StopIteration as stop:
            return stop.value


def bank_values(q6_rise):
    """Measures of one bank delay trial, q6 rising after q6_rise seconds and every other figure 300 ps."""
    values = {}
    for i, pin in enumerate(bank_delay.flop_bank().outputs):
        bit = i % 2 if pin != "so" else 1
        for window, value in zip(("before", "between", "after"), (bit, 1 - bit, bit)):
            values[f"{window}_{pin}"] = values[f"low_{window}_{pin}"] = VDD * value
        for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
            values[f"{name}_{pin}"] = 300e-12
    values["delay_rise_q6"] = q6_rise
    return values


@pytest.mark.parametrize("offsets", [(0, 3, 1), (3, 1, 0), (1, 0, 3)])
def test_worst_side_state_is_compared_in_every_order(bench, offsets):
    item = noted.parse_item(Q6_RISE)
    places = [("grid", 122e-12, 8.313e-15), ("unseen", 200e-12, 30e-15)]
    figures = {"cell_rise": [503e-12, 703e-12], "rise_transition": [300e-12, 300e-12]}

    def answer(requests):
        assert [request.trials[0]["when"] for request in requests] == [bank_delay.when(s) for s in bank_delay.CLOCKED]
        assert all(len(request.trials) == 2 for request in requests)
        return [[bank_values(base + offset * PS) for base in (500e-12, 700e-12)] for offset in offsets]

    found = run_plan(noted.delay_plan(bench, item, figures, places), answer)
    assert [(c.figure, c.point) for c in found] == [("cell_rise", "grid"), ("rise_transition", "grid"),
                                                   ("cell_rise", "unseen"), ("rise_transition", "unseen")]
    assert found[0].simulated == pytest.approx(503e-12) and found[2].simulated == pytest.approx(703e-12)
    assert not any(c.fails for c in found)


def leakage_values(currents):
    stored = bank_leakage.bits(noted.LEAKAGE_WORD)
    answers = []
    for current in currents:
        values = {"current": current, "earlier": current}
        for i in range(8):
            values[f"high_q{i}"] = values[f"low_q{i}"] = VDD * stored[i]
        values["high_so"] = values["low_so"] = VDD * stored[7]
        answers.append(values)
    return [answers]


@pytest.mark.parametrize("table, fails", [(1e-10 * 1.8, False), (2e-10 * 1.8, True)])
def test_leakage_compares_the_gated_state(bench, table, fails):
    item = noted.parse_item("drubank_flop8 leakage")
    plan = noted.leakage_plan(bench, item, noted.leakage_state(), table)
    seen = []

    def answer(requests):
        seen.extend(trial["when"] for request in requests for trial in request.trials)
        return leakage_values([-1e-10])

    [comparison] = run_plan(plan, answer)
    assert seen == [noted.leakage_state()] and "!GATE" in seen[0]
    assert comparison.simulated == pytest.approx(1.8e-10) and comparison.fails is fails


def energy_answer(figures, leakage=1e-9, quiet=2e-9):
    """Measures of the pin trials whose read windows come out at figures[(when, table, point)] joules, the bank
    leaking leakage watts in each listed state and quiet watts in the others."""
    def answer(requests):
        found = []
        for request in requests:
            if request.bench == "bank_leakage":
                found.append(leakage_answer(request, leakage))
                continue
            part = []
            for trial, point in zip(request.trials, ("grid", "unseen")):
                def drawn(w, trial=trial, point=point):
                    window = trial["spans"][w]
                    if not window["read"]:
                        return 1e-15
                    _, when, edge = window["read"]
                    power = leakage if window["state"] in bt.LISTED else quiet
                    return figures[(when, f"{edge}_power", point)] + power * (window["end"] - window["start"])
                part.append(fake_values(trial, drawn, quiet))
            found.append(part)
        return found
    return answer


def test_energy_plan_runs_one_pin_trial_per_when_and_place_with_the_leakage_states(power_library, bench):
    path, groups = power_library
    item = noted.parse_item(TE_B)
    plan = noted.item_plan(bench, libraries(path), item)
    requests = next(plan)
    assert [request.bench for request in requests] == ["bank_leakage", "bank_energy", "bank_energy"]
    assert {trial["when"] for trial in requests[0].trials} == bt.LISTED
    for request, when in zip(requests[1:], TE_B_WHENS):
        assert request.title == f"noted energy drubank_flop8 TE_B when {when}"
        assert [trial["name"].rsplit(" ", 1)[1] for trial in request.trials] == ["2.5e-10", "1.7e-10"]
        for trial in request.trials:
            assert [window["read"] for window in trial["spans"] if window["read"]] == [
                ("TE_B", when, "rise"), ("TE_B", when, "fall")]

    written = {}
    for when, read in noted.energy_tables(libraries(path), item).items():
        for point, _, figures in noted.energy_points(read, bench.settings["energy_unseen"]):
            written.update(((when, name, point), value) for name, value in figures.items())
    with pytest.raises(StopIteration) as stop:
        plan.send(energy_answer(written)(requests))
    found = stop.value.value
    assert [(c.figure, c.point, c.place) for c in found] == [
        (f"{name} when {when}", point, place) for when in TE_B_WHENS
        for point, place in (("grid", "slew 250 ps"), ("unseen", "slew 170 ps")) for name in energy.TABLES]
    for c in found:
        when = c.figure.split(" when ")[1]
        assert c.simulated == pytest.approx(written[(when, c.figure.split()[0], c.point)], rel=1e-9)
        assert c.table == written[(when, c.figure.split()[0], c.point)] and not c.fails


HAND = {"rise_power": (10e-15, 12e-15), "fall_power": (200e-15, 190e-15)}  # grid, unseen; the floor rules rise


def hand_written():
    return {when: [(point, slew, {name: HAND[name][k] for name in HAND})
                   for k, (point, slew) in enumerate((("grid", 250e-12), ("unseen", 170e-12)))]
            for when in TE_B_WHENS}


def relative(share):
    # the ngspice figure m such that the written one lies share of 5 percent of m away
    return lambda written: written / (1 + energy.RELATIVE * share)


def absolute(share):
    return lambda written: written - share * energy.ABSOLUTE


@pytest.mark.parametrize("name, point, rule, fails", [
    ("fall_power", "unseen", relative(0.9999), False), ("fall_power", "unseen", relative(1.0001), True),
    ("fall_power", "grid", relative(-0.9999), False), ("fall_power", "grid", relative(-1.0001), True),
    ("rise_power", "grid", absolute(0.9999), False), ("rise_power", "grid", absolute(1.0001), True),
    ("rise_power", "unseen", absolute(-0.9999), False), ("rise_power", "unseen", absolute(-1.0001), True),
])
def test_energy_plan_just_inside_and_just_past_each_bound(bench, name, point, rule, fails):
    written = hand_written()
    figures = {(when, table, place): values[table] for when, places in written.items()
               for place, _, values in places for table in values}
    moved = ("GATE|SCE", name, point)
    figures[moved] = rule(figures[moved])
    found = run_plan(noted.energy_plan(bench, noted.parse_item(TE_B), written), energy_answer(figures))
    assert len(found) == 8
    failing = [(c.figure, c.point) for c in found if c.fails]
    assert failing == ([(f"{name} when GATE|SCE", point)] if fails else [])
    [c] = [c for c in found if (c.figure, c.point) == (f"{name} when GATE|SCE", point)]
    assert c.simulated == pytest.approx(figures[moved], rel=1e-9)


@pytest.mark.parametrize("measure", ["charge_to_3", "level_q0_2"])
def test_energy_plan_with_a_missing_measure_fails(bench, measure):
    written = hand_written()
    figures = {(when, table, place): values[table] for when, places in written.items()
               for place, _, values in places for table in values}
    answer = energy_answer(figures)

    def missing(requests):
        found = answer(requests)
        del found[1][0][measure]
        return found
    with pytest.raises(CharacterisationError, match=f"measure {measure} is missing"):
        run_plan(noted.energy_plan(bench, noted.parse_item(TE_B), written), missing)


# COMMAND

def test_command_fails_on_a_missing_report(tmp_path, capsys):
    report = tmp_path / "reports" / "noted_arcs.txt"
    report.parent.mkdir()
    report.write_text("an earlier pass\n")
    command = ["check-noted", "--report", str(tmp_path / "none.json"), "--library", str(MACROS),
               "--build", str(tmp_path)]
    assert cli.main(command) == 1
    assert "drubank check-noted: report" in capsys.readouterr().err
    assert not report.exists()


def test_command_fails_on_an_unparsed_item(tmp_path, capsys):
    command = ["check-noted", "--report", str(CASES / "unparsed.json"), "--library", str(MACROS),
               "--build", str(tmp_path)]
    assert cli.main(command) == 1
    assert "'drubank_flop8 CLK-Q[5]/rise' does not parse" in capsys.readouterr().err


def test_command_with_no_noted_item_passes_in_one_line(tmp_path, capsys):
    command = ["check-noted", "--report", str(CASES / "none_noted.json"), "--library", str(MACROS),
               "--build", str(tmp_path)]
    assert cli.main(command) == 0
    out, err = capsys.readouterr()
    assert out.splitlines() == [f"report {CASES / 'none_noted.json'} notes no arc as not simulated"] and not err
    assert "notes no arc as not simulated" in (tmp_path / "reports" / "noted_arcs.txt").read_text()


def energy_report(tmp_path):
    note = f"not simulated, since no allowed input sequence shows them: {TE_B}"
    return edited_report(tmp_path, lambda report: report["checks"]["arcs"].update(notes=[note]))


def test_command_fails_on_a_pin_without_internal_power(tmp_path, capsys):
    command = ["check-noted", "--report", str(energy_report(tmp_path)), "--library",
               str(unpowered(tmp_path / "unpowered")), "--build", str(tmp_path)]
    assert cli.main(command) == 1
    assert "drubank_flop8 TE_B carries no internal_power group" in capsys.readouterr().err


@pytest.mark.parametrize("share, code", [(0.9999, 0), (1.0001, 1)])
def test_command_reports_the_pin_energy_in_femtojoules(tmp_path, power_library, monkeypatch, capsys, share, code):
    path, groups = power_library
    given = next(group for group in groups["TE_B"] if group["when"] == "!GATE&!SCE")
    figures = {(group["when"], name, "grid"): group[name][1] for group in groups["TE_B"] for name in energy.TABLES}
    u = (170 - 10) / (250 - 10)
    figures.update(((group["when"], name, "unseen"), (1 - u) * group[name][0] + u * group[name][1])
                   for group in groups["TE_B"] for name in energy.TABLES)
    moved = ("!GATE&!SCE", "rise_power", "grid")
    # the bound is a share of the run's figure, or the floor where that is larger
    written = given["rise_power"][1]
    relative = written / (1 + share * energy.RELATIVE)
    figures[moved] = relative if energy.RELATIVE * relative > energy.ABSOLUTE else written - share * energy.ABSOLUTE
    monkeypatch.setattr(Characteriser, "drive", lambda self, plan: run_plan(plan, energy_answer(figures)))

    command = ["check-noted", "--report", str(energy_report(tmp_path)), "--library", str(path),
               "--build", str(tmp_path)]
    assert cli.main(command) == code
    out, err = capsys.readouterr()
    lines = [line for line in out.splitlines() if line.startswith(TE_B)]
    assert len(lines) == 8 and all(" fJ  " in line for line in lines)
    assert lines[0].split("  ")[1] == "rise_power when !GATE&!SCE grid (slew 250 ps)"
    assert [line.endswith("FAILS") for line in lines] == [bool(code)] + [False] * 7
    assert ("1 of 8 comparisons lie beyond" in err) is bool(code)
    report = (tmp_path / "reports" / "noted_arcs.txt").read_text()
    assert "a pin energy within 5% or 3 fJ" in report and report.count(TE_B) == 8


# NGSPICE
# The right and the moved library share one build folder, so the second check finds every trial in the cache.

def moved_copy(folder, share):
    """The committed macro library with the cell_rise table of Q[6] moved by share."""
    text = MACROS.read_text()
    table = text.index("cell_rise (", text.index('pin ("Q[6]")'))
    start = text.index("values (", table)
    end = text.index(");", start)
    values = re.sub(r"\d+\.\d+", lambda number: f"{float(number.group()) * (1 + share):.6g}", text[start:end])
    path = Path(folder) / "moved.lib"
    path.write_text(text[:start] + values + text[end:])
    return path


@pytest.fixture(scope="module")
def right(tmp_path_factory):
    build = tmp_path_factory.mktemp("noted")
    return build, noted.check(CORNER, CASES / "flop8_q6_rise.json", [MACROS], build, jobs=2)


def test_noted_arc_whose_table_is_right_passes(right):
    build, verdict = right
    assert [item.text for item in verdict.items] == [Q6_RISE]
    assert [(c.figure, c.point) for c in verdict.comparisons] == [
        ("cell_rise", "grid"), ("rise_transition", "grid"), ("cell_rise", "unseen"), ("rise_transition", "unseen")]
    assert not verdict.failing, "\n".join(verdict.lines)
    assert verdict.simulated == 6  # two points in three side states
    report = (build / "reports" / "noted_arcs.txt").read_text()
    assert "every one within its bound" in report and report.count(Q6_RISE) == 4


def test_noted_arc_with_its_table_moved_ten_percent_fails(right, tmp_path, capsys):
    build, _ = right
    command = ["check-noted", "--report", str(CASES / "flop8_q6_rise.json"), "--corner", CORNER.name,
               "--library", str(moved_copy(tmp_path, 0.10)), "--jobs", "2", "--build", str(build)]
    assert cli.main(command) == 1
    out, err = capsys.readouterr()
    assert "2 of 4 comparisons lie beyond 5% or 2 ps" in err
    failing = [line for line in out.splitlines() if line.endswith("FAILS")]
    assert [line.split("  ")[1] for line in failing] == ["cell_rise grid (slew 122 ps, load 8.313 fF)",
                                                          "cell_rise unseen (slew 200 ps, load 30 fF)"]
    assert "0 trials simulated" in out
