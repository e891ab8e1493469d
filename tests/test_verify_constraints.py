import json
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import kit_liberty

from drubank import cli, decks, kit, library, search, tables
from drubank.corners import corner
from drubank.liberty import read_header
from drubank.liberty.writer import format_library
from drubank.runner import Runner
from drubank.verify import constraints
from drubank.verify.constraints import CheckError, Confirmation, Entry, Group, Outcome, Point

CORNER = corner("tt_027C_1v80")
CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "verify" / "dlclkp_4.lib"
CELL = "sky130_fd_sc_hd__dlclkp_4"
GROUPS = [Group(CELL, "GATE", "setup_rising"), Group(CELL, "GATE", "hold_rising"),
          Group(CELL, "CLK", "min_pulse_width")]
SETTINGS = decks.settings()
UNSEEN = SETTINGS["constraint_unseen"]
PULSE_UNSEEN = SETTINGS["pulse_unseen"]
PS = 1e-12


def points(path=LIBRARY, groups=GROUPS, unseen=UNSEEN, pulse_unseen=PULSE_UNSEEN):
    return constraints.library_points(path, groups, unseen, pulse_unseen)


def point(timing_type="setup_rising", table="rise_constraint", interpolated=100e-12, related=37e-12):
    return Point(CELL, "GATE", timing_type, table, related, 170e-12, interpolated)


def edited(tmp_path, old, new, count=1):
    text = LIBRARY.read_text()
    assert text.count(old) == count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# BOUND

@pytest.mark.parametrize("interpolated, searched, fails", [
    (0.121e-9, 126, False),  # exactly 5 ps, whose float difference is 5.0000000000000086e-12
    (0.121e-9, 116, False),
    (0.120999e-9, 126, True),
    (0.121001e-9, 116, True),
])
def test_bound_is_five_picoseconds_inclusive(interpolated, searched, fails):
    outcome = Outcome(point(interpolated=interpolated), search.seconds(searched), 9)
    worst = constraints.worst_by_class([outcome])
    assert constraints.exceeds(outcome.error) == fails
    assert ("EXCEEDS" in constraints.class_lines(worst)[0]) == fails


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_each_class_is_kept(reverse):
    small = Outcome(point(interpolated=100e-12, related=37e-12), 103e-12, 7)
    large = Outcome(point(interpolated=100e-12, related=1230e-12), 96e-12, 7)
    other = Outcome(point(table="fall_constraint", interpolated=50e-12), 51e-12, 7)
    outcomes = [small, large, other]
    worst = constraints.worst_by_class(outcomes[::-1] if reverse else outcomes)
    assert list(worst) == ["setup_rising rise_constraint", "setup_rising fall_constraint"]
    assert worst["setup_rising rise_constraint"] is large
    assert worst["setup_rising fall_constraint"] is other
    line = constraints.class_lines(worst)[0]
    assert f"worst   4.000 ps, {CELL} GATE at CLK slew 1230 ps, GATE slew 170 ps" in line


# LIBRARY READING

def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        points(tmp_path / "none.lib")


@pytest.mark.parametrize("groups, message", [
    ([Group("sky130_fd_sc_hd__sdlclkp_1", "GATE", "setup_rising")], "0 cell groups"),
    ([Group(CELL, "SCE", "setup_rising")], "0 pin groups SCE"),
])
def test_missing_group_fails(groups, message):
    with pytest.raises(CheckError, match=message):
        points(groups=groups)


def test_missing_timing_group_fails(tmp_path):
    path = edited(tmp_path, "timing_type : hold_rising;", "timing_type : setup_falling;")
    with pytest.raises(CheckError, match="0 hold_rising timing groups"):
        points(path)


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, 'fall_constraint ("constraint_4") {', 'fall_transition ("constraint_4") {')
    with pytest.raises(CheckError, match="0 fall_constraint tables"):
        points(path)


@pytest.mark.parametrize("old, new", [
    ('"0.091, 0.133, 0.23, 0.48"', '"0.091, 0.1x3, 0.23, 0.48"'),
    ('"0.091, 0.133, 0.23, 0.48"', '"0.091, , 0.23, 0.48"'),
    ('"0.091, 0.133, 0.23, 0.48"', '"0.091, nan, 0.23, 0.48"'),
    ('values ("0.15, 0.17, 0.3, 0.9");', 'values ("0.15, 0.17, 0.3");'),
])
def test_garbled_value_fails(tmp_path, old, new):
    with pytest.raises(CheckError, match=r"not a number|not a finite number|values are"):
        points(edited(tmp_path, old, new))


def test_swapped_template_variables_fail(tmp_path):
    path = edited(tmp_path, "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
                  "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;")
    with pytest.raises(CheckError, match="template constraint_4x4 has the variables"):
        points(path)


def test_run_identifier_is_required(tmp_path):
    path = edited(tmp_path, "run 0a1b2c3d4e5f", "run unknown")
    with pytest.raises(CheckError, match="names no run identifier"):
        points(path)


@pytest.mark.parametrize("unseen, pulse_unseen", [
    ([[60e-12, 250e-12]], []),  # a grid point of both axes
    ([[37e-12, 700e-12]], []),  # on index_2 only
    ([], [1500e-12]),
])
def test_unseen_point_on_the_index_fails(unseen, pulse_unseen):
    with pytest.raises(CheckError, match="is a point of index_"):
        points(unseen=unseen, pulse_unseen=pulse_unseen)


def test_header_unseen_points_lie_off_the_starting_index():
    slews = SETTINGS["constraint_slews"]
    for related, constrained in UNSEEN:
        assert related not in slews and constrained not in slews
    assert not set(PULSE_UNSEEN) & set(slews)
    last = slews[-2], slews[-1]
    assert last[0] < UNSEEN[1][0] < last[1] and last[0] < UNSEEN[1][1] < last[1]


def test_interpolation_against_hand_values():
    identifier, found = points()
    assert identifier == "0a1b2c3d4e5f"
    by_place = {(p.timing_type, p.table, p.related, p.constrained): p.interpolated for p in found}

    # last interval of both axes, 700 to 1500 ps, whose corners are 200, 100, 600 and 450 ps
    u, v = (1230 - 700) / 800, (1370 - 700) / 800
    corners = [(1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v]
    assert sum(w * c for w, c in zip(corners, [200, 100, 600, 450])) == pytest.approx(441.0078125, abs=1e-9)
    assert by_place[("setup_rising", "rise_constraint", 1230e-12, 1370e-12)] == pytest.approx(441.0078125e-12,
                                                                                                  abs=1e-21)

    # first interval of both axes, corners 109, 150, 91 and 133 ps
    u, v = 27 / 50, 110 / 190
    hand = (1 - u) * (1 - v) * 109 + (1 - u) * v * 150 + u * (1 - v) * 91 + u * v * 133
    assert by_place[("setup_rising", "rise_constraint", 37e-12, 170e-12)] == pytest.approx(hand * PS, abs=1e-21)

    # pulse width, 300 to 900 ps over the last interval
    assert by_place[("min_pulse_width", "rise_constraint", 1230e-12, None)] == pytest.approx(697.5e-12, abs=1e-21)
    assert len(found) == 12


def test_reader_follows_the_writer(tmp_path):
    """Tables written by our writer read back at their own index points and at an unseen point."""
    index_1, index_2 = [10e-12, 60e-12, 700e-12, 1500e-12], [60e-12, 250e-12, 700e-12, 1500e-12]
    table = [[(17 * i + 5 * j + (i * j) % 3) * PS for j in range(4)] for i in range(4)]
    model = json.loads((CASES / "liberty" / "dlclkp_4.json").read_text())
    model.pop("note", None)
    groups = {"setup_rising": table, "hold_rising": [[-value for value in row] for row in table]}
    model["pins"]["GATE"]["timing"] = [
        {"related_pin": "CLK", "timing_type": timing_type, "index_1": index_1, "index_2": index_2,
         "rise_constraint": values, "fall_constraint": [row[::-1] for row in values]}
        for timing_type, values in groups.items()]
    model["pins"]["CLK"]["timing"] = [
        {"related_pin": "CLK", "timing_type": "min_pulse_width", "related_output_pin": "GCLK", "index_1": index_1,
         "rise_constraint": [v * PS for v in (150, 170, 300, 900)], "fall_constraint": [v * PS for v in (1, 2, 3, 4)]}]
    header = read_header(kit_liberty(), CORNER.name, CORNER.vdd, CORNER.temp)
    path = tmp_path / "written.lib"
    path.write_text(format_library("written", header, [model], "Generated for a test, run 00000000abcd"))

    identifier, found = points(path)
    assert identifier == "00000000abcd"
    by_place = {(p.timing_type, p.table, p.related, p.constrained): p.interpolated for p in found}
    for x, y in UNSEEN:
        expected = tables.interpolate(index_1, index_2, table, x, y)
        assert by_place[("setup_rising", "rise_constraint", x, y)] == pytest.approx(expected, rel=1e-5)
        expected = tables.interpolate(index_1, index_2, [[-value for value in row[::-1]] for row in table], x, y)
        assert by_place[("hold_rising", "fall_constraint", x, y)] == pytest.approx(expected, rel=1e-5)
    assert by_place[("min_pulse_width", "rise_constraint", 1230e-12, None)] == pytest.approx(697.5e-12, rel=1e-6)


# GROUPS

def test_default_groups_are_every_group_of_both_clock_gates():
    names = [f"{g.cell}.{g.pin}.{g.timing_type}" for g in constraints.default_groups()]
    expected = [name for cell in ("sdlclkp_1", "dlclkp_4") for name in library.cell_groups(kit.full_name(cell))]
    assert names == expected and len(names) == 8
    assert {name.rsplit(".", 1)[1] for name in names} == {"setup_rising", "hold_rising", "min_pulse_width"}


@pytest.mark.parametrize("text", ["dlclkp_4/SCE/setup_rising", "dlclkp_4/GATE", "sdlclkp_1/GATE/setup_falling"])
def test_unknown_group_fails(text):
    with pytest.raises(CheckError):
        constraints.chosen_groups([text])


@pytest.mark.parametrize("timing_type, table, pin, bench", [
    ("setup_rising", "fall_constraint", "GATE", "constraint"),
    ("min_pulse_width", "fall_constraint", "CLK", "pulse_width"),
])
def test_searches_start_from_the_interpolated_value(tmp_path, timing_type, table, pin, bench):
    interpolated = 123.4e-12
    chosen = Point(CELL, pin, timing_type, table, 37e-12, None if bench == "pulse_width" else 170e-12, interpolated)
    plan = constraints.search_plan(constraints.kit_characteriser(CORNER, Runner(tmp_path)), chosen)
    requests = next(plan)
    assert requests and {request.bench for request in requests} == {bench}
    if bench == "pulse_width":
        # each merged search runs its widest pulse alone first
        references = [{"high": VDD, "low": 0.0, "settled": VDD, "check": VDD, "delay": 100e-12} for _ in requests]
        references[-1] = {**references[-1], "high": 0.0, "settled": 0.0}
        requests = plan.send([[values] for values in references])
    ends = {search.seconds(123 - 8), search.seconds(123 + 8)}
    for request in requests:
        placed = {trial["width" if bench == "pulse_width" else "offset"] for trial in request.trials}
        assert ends <= placed and len(placed - ends) <= 1  # a constraint search adds its far reference
    plan.close()


# COMMAND

@pytest.fixture
def build(tmp_path):
    (tmp_path / "pending").write_text("# nothing left out\n")
    path = library.library_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True)
    shutil.copy(LIBRARY, path)
    return tmp_path


def fake_searches(error):
    def search_points(characteriser, chosen):
        assert all(Path(netlist) == kit.cell_spice().resolve() for netlist in characteriser.netlists.values())
        return [Outcome(p, p.interpolated + (error if n == 1 else 0.0), 7) for n, p in enumerate(chosen)]
    return search_points


def fake_confirmations(moved=None):
    def confirm_entries(characteriser, entries):
        assert all(Path(netlist) == kit.cell_spice().resolve() for netlist in characteriser.netlists.values())
        return [Confirmation(entry, {"mode": (True, entry == moved)}) for entry in entries]
    return confirm_entries


@pytest.mark.parametrize("error, code", [(4.9 * PS, 0), (5.1 * PS, 1), (-5.1 * PS, 1)])
def test_command_exit_code_and_report(build, monkeypatch, capsys, error, code):
    monkeypatch.setattr(constraints, "search_points", fake_searches(error))
    monkeypatch.setattr(constraints, "confirm_entries", fake_confirmations())
    chosen = ["dlclkp_4/GATE/setup_rising", "dlclkp_4/CLK/min_pulse_width"]
    command = ["check-constraints", "--build", str(build), "--pending", str(build / "pending")]
    assert cli.main([*command, "--tables", *chosen]) == code
    out, err = capsys.readouterr()
    assert len([line for line in out.splitlines() if " worst " in line]) == 4
    assert f"worst {abs(error) / PS:7.3f} ps, {CELL} GATE at CLK slew 1230 ps, GATE slew 1370 ps" in out
    assert "setup_rising rise_constraint     16 of 16 entries confirm" in out
    assert ("exceed 5 ps" in err) == bool(code) and "do not confirm" not in err
    report = (build / "reports" / "constraints_unseen.txt").read_text()
    assert "run 0a1b2c3d4e5f" in report
    assert "40 confirmations and 8 searches, 56 search trials" in report
    assert len(re.findall(r"^sky130_fd_sc_hd__dlclkp_4 +(GATE|CLK) ", report, re.M)) == 8


def test_command_fails_on_an_entry_that_does_not_confirm(build, monkeypatch, capsys):
    _, entries = constraints.library_entries(LIBRARY, [Group(CELL, "GATE", "hold_rising")])
    moved = entries[5]
    monkeypatch.setattr(constraints, "search_points", fake_searches(0.0))
    monkeypatch.setattr(constraints, "confirm_entries", fake_confirmations(moved))
    command = ["check-constraints", "--build", str(build), "--pending", str(build / "pending")]
    assert cli.main([*command, "--tables", "dlclkp_4/GATE/hold_rising"]) == 1
    out, err = capsys.readouterr()
    assert "1 written entries do not confirm 2 ps safe and 3 ps unsafe" in err and "exceed" not in err
    assert "hold_rising rise_constraint      15 of 16 entries confirm  1 DO NOT CONFIRM" in out
    assert f"does not confirm: hold_rising rise_constraint {moved.value / PS:g} ps, {moved.where}" in out
    report = (build / "reports" / "constraints_unseen.txt").read_text()
    assert "DOES NOT CONFIRM hold_rising rise_constraint" in report and "mode passes at +2 ps and PASSES" in report


# WRITTEN ENTRIES

def test_every_written_entry_is_read():
    identifier, entries = constraints.library_entries(LIBRARY, GROUPS)
    assert identifier == "0a1b2c3d4e5f"
    assert len(entries) == 2 * 16 + 2 * 16 + 2 * 4
    first = entries[0]
    assert (first.timing_type, first.table, first.related, first.constrained) == (
        "setup_rising", "rise_constraint", pytest.approx(10e-12), pytest.approx(60e-12))
    pulse = [entry for entry in entries if entry.timing_type == "min_pulse_width"]
    assert [entry.value for entry in pulse[:4]] == pytest.approx([150e-12, 170e-12, 300e-12, 900e-12])
    assert all(entry.constrained is None for entry in pulse)


def entry(value):
    return Entry(CELL, "GATE", "setup_rising", "rise_constraint", 10e-12, 60e-12, value)


@pytest.mark.parametrize("value, safe, unsafe", [(121e-12, 123, 118), (-49e-12, -47, -52), (0.0, 2, -3)])
def test_margins_lie_on_the_lattice(value, safe, unsafe):
    assert (entry(value).safe, entry(value).unsafe) == (safe, unsafe)


@pytest.mark.parametrize("outcomes, confirmed", [
    ({"a": (True, False)}, True),
    ({"a": (True, True)}, False),  # the entry is pessimistic by more than 3 ps
    ({"a": (False, False)}, False),  # the entry is optimistic by more than 2 ps
    ({"a": (True, False), "b": (True, True)}, True),
    ({"a": (True, True), "b": (True, False)}, True),
    ({"a": (True, False), "b": (False, False)}, False),
    ({"a": (False, False), "b": (True, False)}, False),
    ({"a": (True, True), "b": (True, True)}, False),
])
def test_merged_entry_confirms_in_every_mode(outcomes, confirmed):
    assert Confirmation(entry(100e-12), outcomes).confirmed is confirmed


def fake_pulse_confirmation(value, boundaries):
    """Confirm one low-pulse entry against a boundary per search, in lattice points."""
    chosen = Entry(CELL, "CLK", "min_pulse_width", "fall_constraint", 60e-12, None, value)
    characteriser = constraints.kit_characteriser(CORNER, None)
    plan = constraints.confirm_plan(characteriser, chosen)
    requests = next(plan)
    while True:
        measured = []
        for request in requests:
            values = []
            for trial in request.trials:
                sense = trial["name"].split()[2]
                good = search.lattice(trial["width"]) >= boundaries[sense]
                still = sense == "low_taking_low"
                values.append({"high": (0.0 if good else VDD) if still else VDD, "low": 0.0,
                               "settled": (0.0 if still else VDD) if good else VDD / 2, "check": VDD,
                               "delay": 100e-12 if good else 300e-12})
            measured.append(values)
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return stop.value


VDD = CORNER.vdd
LOW_PULSE = {"low": 150, "low_taking_high": 140, "low_taking_low": 171}


@pytest.mark.parametrize("boundaries, confirmed", [
    (LOW_PULSE, True),
    ({**LOW_PULSE, "low_taking_low": 181}, False),  # the entry is 10 ps short in one search
    ({**LOW_PULSE, "low_taking_low": 161}, False),  # 10 ps long, and no search fails 3 ps short
    ({**LOW_PULSE, "low": 174}, False),  # 3 ps short in another search
    ({**LOW_PULSE, "low": 173}, True),
])
def test_merged_pulse_entry_with_one_mode_moved(boundaries, confirmed):
    found = fake_pulse_confirmation(171e-12, boundaries)
    assert set(found.outcomes) == {"low", "low_taking_high", "low_taking_low"}
    assert found.confirmed is confirmed


def test_command_fails_on_missing_library(tmp_path, capsys):
    report = tmp_path / "reports" / "constraints_unseen.txt"
    report.parent.mkdir()
    report.write_text("an earlier pass\n")
    assert cli.main(["check-constraints", "--build", str(tmp_path)]) == 1
    assert "drubank check-constraints: library" in capsys.readouterr().err
    assert not report.exists()


def test_command_fails_on_unknown_group(build, capsys):
    command = ["check-constraints", "--build", str(build), "--pending", str(build / "pending")]
    assert cli.main([*command, "--tables", "dlclkp_4/SCE/hold_rising"]) == 1
    assert "no constraint group" in capsys.readouterr().err


# NGSPICE

def test_one_search_on_the_kit_cell_file(tmp_path):
    """One unseen point of the hand library, searched from its interpolated value on decks of the kit's own file."""
    _, found = points(groups=[Group(CELL, "GATE", "setup_rising")])
    [chosen] = [p for p in found if p.table == "rise_constraint" and p.related == UNSEEN[0][0]]
    runner = Runner(tmp_path, jobs=2)
    [outcome] = constraints.search_points(constraints.kit_characteriser(CORNER, runner), [chosen])

    centre = round(chosen.interpolated / PS)
    first = runner.decks[0]
    assert f"at {search.seconds(centre - 8)!r}" in first and f"at {search.seconds(centre + 8)!r}" in first
    for deck in runner.decks:
        included = [line.split()[1] for line in deck.splitlines() if re.match(r"\s*\.(include|inc|lib)\s", line, re.I)]
        cells = [path for path in included if "/libs.tech/" not in path and "/sky130_fd_pr/" not in path]
        assert cells == [str(kit.cell_spice().resolve())]
    assert math.isclose(outcome.searched / PS, round(outcome.searched / PS), abs_tol=1e-9)
    assert not constraints.exceeds(outcome.error), f"{outcome.searched / PS} ps against {chosen.interpolated / PS} ps"


COMMITTED = Path(__file__).resolve().parent.parent / "lib" / "tt_027C_1v80" / "drubank_cells_tt_027C_1v80.lib"


def moved_copy(tmp_path, shift):
    """The committed library with the first rising GATE setup entry of dlclkp_4 moved by shift seconds."""
    text = COMMITTED.read_text()
    cell = text.index(f'cell ("{CELL}")')
    group = text.index("timing_type : setup_rising;", cell)
    table = text.index("rise_constraint (", group)
    values = text.index('values ( \\\n', table) + len('values ( \\\n')
    row = text.index('"', values) + 1
    end = text.index(",", row)
    written = float(text[row:end])
    path = tmp_path / f"moved_{shift / PS:+g}.lib"
    path.write_text(text[:row] + f"{written + shift / 1e-9:.6g}" + text[end:])
    return path, written * 1e-9


def test_one_entry_moved_by_ten_picoseconds_fails_on_the_kit_cell_file(tmp_path):
    chosen = []
    for shift in (0.0, 10 * PS, -10 * PS):
        path, written = moved_copy(tmp_path, shift)
        _, entries = constraints.library_entries(path, [Group(CELL, "GATE", "setup_rising")])
        [first] = [e for e in entries if e.table == "rise_constraint" and math.isclose(e.related, 10e-12)
                   and math.isclose(e.constrained, 10e-12)]
        assert math.isclose(first.value, written + shift, abs_tol=1e-16)
        chosen.append(first)
    runner = Runner(tmp_path, jobs=2)
    unmoved, later, earlier = constraints.confirm_entries(constraints.kit_characteriser(CORNER, runner), chosen)
    assert unmoved.confirmed, unmoved.text()
    assert not later.confirmed and not earlier.confirmed
    assert later.outcomes[next(iter(later.outcomes))] == (True, True)
    assert earlier.outcomes[next(iter(earlier.outcomes))] == (False, False)


# TABLES LEFT OUT
# A table that missed its bound is left out of the library and listed in
# signoff/pending; the check then expects it absent and judges the rest.

PULSE_GROUP = Group(CELL, "CLK", "min_pulse_width")


def test_left_out_tables_follow_the_pending_keys():
    keys = {f"design:missed:{CELL}/tt_027C_1v80/CLK/min_pulse_width/fall_constraint",
            f"design:missed:{CELL}/tt_027C_1v80/GATE/hold_rising",
            f"design:missed:{CELL}/ss_027C_1v60/GATE/setup_rising",
            f"design:missed:{CELL}/tt_027C_1v80/CLK/GCLK",
            "design:check:mapping"}
    assert constraints.left_out_tables(keys, CORNER) == {
        (PULSE_GROUP, "fall_constraint"),
        (Group(CELL, "GATE", "hold_rising"), "rise_constraint"),
        (Group(CELL, "GATE", "hold_rising"), "fall_constraint")}


def without_low_pulse(tmp_path):
    text = LIBRARY.read_text()
    start = text.index("        fall_constraint (\"constraint_4\") {\n          index_1 (\"0.01, 0.06, 0.7, 1.5\");\n"
                       "          values (\"0.2, 0.22, 0.5, 1.1\");")
    end = text.index("}\n", start) + 2
    path = tmp_path / "left_out.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_table_left_out_and_listed_is_not_read(tmp_path):
    left_out = frozenset({(PULSE_GROUP, "fall_constraint")})
    _, found = constraints.library_entries(without_low_pulse(tmp_path), GROUPS, left_out)
    assert len(found) == 2 * 16 + 2 * 16 + 4
    assert {entry.table for entry in found if entry.timing_type == "min_pulse_width"} == {"rise_constraint"}
    _, unseen = constraints.library_points(without_low_pulse(tmp_path), GROUPS, UNSEEN, PULSE_UNSEEN, left_out)
    assert len(unseen) == 10


def test_table_left_out_but_not_listed_fails(tmp_path):
    with pytest.raises(CheckError, match="0 fall_constraint tables"):
        constraints.library_entries(without_low_pulse(tmp_path), GROUPS)


def test_table_listed_as_left_out_but_written_fails():
    with pytest.raises(CheckError, match="is written, but signoff/pending lists it as left out"):
        constraints.library_entries(LIBRARY, GROUPS, frozenset({(PULSE_GROUP, "fall_constraint")}))


def test_whole_group_listed_as_left_out_but_written_fails():
    left_out = frozenset({(PULSE_GROUP, "rise_constraint"), (PULSE_GROUP, "fall_constraint")})
    with pytest.raises(CheckError, match="min_pulse_width is written, but signoff/pending lists it"):
        constraints.library_entries(LIBRARY, GROUPS, left_out)


def test_command_reads_the_left_out_tables_from_pending(build, capsys):
    (build / "pending").write_text(f"design:missed:{CELL}/tt_027C_1v80/CLK/min_pulse_width/fall_constraint  missed\n")
    command = ["check-constraints", "--build", str(build), "--pending", str(build / "pending")]
    assert cli.main([*command, "--tables", "dlclkp_4/CLK/min_pulse_width"]) == 1
    assert "fall_constraint is written, but signoff/pending lists it as left out" in capsys.readouterr().err
