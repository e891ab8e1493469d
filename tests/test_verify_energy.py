import itertools
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import kit_liberty

from drubank import cli, decks, kit, plans
from drubank.corners import corner
from drubank.liberty import read_header
from drubank.liberty.writer import format_library
from drubank.runner import RunError, Runner
from drubank.verify import energy
from drubank.verify.energy import CheckError, Comparison, Group, Point, Table

CORNER = corner("tt_027C_1v80")
ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "tt_027C_1v80" / "drubank_cells_tt_027C_1v80.lib"
VALUES = COMMITTED.with_suffix(".json")
LATCH = "sky130_fd_sc_hd__dlclkp_4"
SCAN = "sky130_fd_sc_hd__sdlclkp_1"
CLOCK_GROUP = Group(LATCH, "GCLK", "CLK")
UNSEEN = decks.settings()["energy_unseen"]
PS = 1e-12
FF = 1e-15
FJ = 1e-15


def chosen(*texts):
    return energy.chosen_groups(list(texts) or None)


def committed_tables(path=COMMITTED, *texts):
    identifier, found, _ = energy.written_tables(path, chosen(*texts))
    return identifier, found


def block(text, start):
    """The end of the group whose opening line starts at start, by its braces."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text.index("\n", k) + 1
    raise AssertionError("unbalanced group")


def power_group_span(text, cell, pin, when=None):
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    marker = f'when : "{when}";' if when else 'related_pin : "CLK";'
    found = text.index(marker, start)
    opening = text.rindex("internal_power () {", start, found)
    line = text.rindex("\n", 0, opening) + 1
    return line, block(text, opening)


def edited(tmp_path, edit, name="edited.lib"):
    path = tmp_path / name
    path.write_text(edit(COMMITTED.read_text()))
    return path


def scaled(tmp_path, factor, table="rise_power", cell=LATCH, pin="GCLK", when=None):
    """The committed library with one energy table of one group scaled."""
    def edit(text):
        start, end = power_group_span(text, cell, pin, when)
        group = text[start:end]
        table_start = group.index(f"{table} (")
        values = group.index("values (", table_start)
        close = group.index(");", values)
        body = re.sub(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}",
                      group[values + len("values ("):close])
        return text[:start] + group[:values + len("values (")] + body + group[close:] + text[end:]
    return edited(tmp_path, edit, f"scaled_{factor:g}.lib")


def comparison(written, measured, arc_class="pin energy rise_power", slew=170e-12):
    table = Table(Group(LATCH, "CLK", "", "!GATE"), arc_class.rsplit(" ", 1)[1], [[10e-12, 1500e-12]],
                  [written, written], "hand table")
    return Comparison(Point(table, (slew,), written, True, arc_class), measured)


# BOUND

@pytest.mark.parametrize("written, measured, misses", [
    (105.0, 100.0, False),  # 5 percent above
    (105.01, 100.0, True),
    (95.0, 100.0, False),  # 5 percent below
    (94.99, 100.0, True),
    (23.0, 20.0, False),  # 3 fJ above, where 5 percent is 1 fJ
    (23.01, 20.0, True),
    (17.0, 20.0, False),
    (16.99, 20.0, True),
    (1.0, -2.0, False),  # a negative figure takes the absolute bound
    (-5.01, -2.0, True),
])
def test_bound_is_five_percent_or_three_femtojoules(written, measured, misses):
    found = comparison(written * FJ, measured * FJ)
    assert found.misses is misses
    assert ("MISSES" in energy.class_lines(energy.worst_by_class([found]))[0]) is misses


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_each_class_is_the_largest_share_of_its_bound(reverse):
    # 4 fJ of a 100 fJ figure is 0.8 of its bound, 2 fJ of a 10 fJ figure 0.67, so the smaller error is not worst
    larger = comparison(104 * FJ, 100 * FJ, slew=170e-12)
    smaller = comparison(12 * FJ, 10 * FJ, slew=1230e-12)
    other = comparison(11 * FJ, 10 * FJ, arc_class="clock-to-output energy fall_power")
    found = [larger, smaller, other]
    worst = energy.worst_by_class(found[::-1] if reverse else found)
    assert list(worst) == ["pin energy rise_power", "clock-to-output energy fall_power"]
    assert worst["pin energy rise_power"] is larger and worst["clock-to-output energy fall_power"] is other

    smaller = comparison(12.9 * FJ, 10 * FJ, slew=1230e-12)  # 0.97 of its bound
    found = [larger, smaller]
    assert energy.worst_by_class(found[::-1] if reverse else found)["pin energy rise_power"] is smaller


# LIBRARY READING

def test_every_group_of_both_clock_gates_is_read():
    identifier, found = committed_tables()
    assert identifier == "617f65cbd4b3"
    groups = {table.group for table in found}
    assert len(groups) == 19 and len(found) == 38
    assert {g.name for g in groups if g.cell == LATCH} == {
        f"{LATCH} CLK when !GATE", f"{LATCH} GATE when !CLK", f"{LATCH} GATE when CLK&!GCLK",
        f"{LATCH} GATE when CLK&GCLK", f"{LATCH} GCLK from CLK"}
    assert {g.when for g in groups if (g.cell, g.pin) == (SCAN, "SCE")} == {
        "!CLK&!GATE", "!CLK&GATE", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"}


def test_reader_gives_the_joules_the_writer_was_given(tmp_path):
    """The committed values, written afresh by our writer, read back in joules through the library's own units."""
    entries = json.loads(VALUES.read_text())["entries"]
    models = [entries[name]["model"] for name in (LATCH, SCAN)]
    header = read_header(kit_liberty(), CORNER.name, CORNER.vdd, CORNER.temp)
    path = tmp_path / "written.lib"
    path.write_text(format_library("written", header, models, "Generated for a test, run 00000000abcd"))

    _, found = committed_tables(path)
    given = {}
    for model in models:
        for pin, entry in model["pins"].items():
            for group in entry.get("internal_power", []):
                key = Group(model["cell"], pin, group.get("related_pin", ""), group.get("when", ""))
                given[key] = group
    assert {table.group for table in found} == set(given)
    for table in found:
        group = given[table.group]
        assert table.indexes[0] == pytest.approx(group["index_1"], rel=1e-5)
        if "index_2" in group:
            assert table.indexes[1] == pytest.approx(group["index_2"], rel=1e-5)
            for row, expected in zip(table.values, group[table.name]):
                assert row == pytest.approx(expected, rel=1e-5, abs=1e-21)
        else:
            assert table.values == pytest.approx(group[table.name], rel=1e-5, abs=1e-21)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        committed_tables(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ('"0.0240212, 0.024119,', '"0.0240212, 0.02x119,', "not a number"),
    ('"0.0240212, 0.024119,', '"0.0240212, nan,', "not a finite number"),
    ('"0.0240212, 0.024119,', '"0.0240212,', "values are"),
    ('index_1 ("0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.075, 1.5");\n          index_2',
     'index_1 ("0.01, 0.023, 0.053, 0.122, 0.65, 0.282, 1.075, 1.5");\n          index_2', "not strictly increasing"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "capacitive_load_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1 volt";', "not a multiple of V"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    with pytest.raises(CheckError, match=message):
        committed_tables(edited(tmp_path, edit))


def test_unparsable_library_fails(tmp_path):
    with pytest.raises(CheckError, match="does not parse"):
        committed_tables(edited(tmp_path, lambda text: text[:len(text) // 2]))


def test_missing_group_fails(tmp_path):
    def edit(text):
        start, end = power_group_span(text, LATCH, "GATE", "CLK&GCLK")
        return text[:start] + text[end:]
    with pytest.raises(CheckError, match=f"no internal_power group of {LATCH} GATE when CLK&GCLK"):
        committed_tables(edited(tmp_path, edit))


def test_missing_table_fails(tmp_path):
    def edit(text):
        start, end = power_group_span(text, LATCH, "GCLK")
        return text[:start] + text[start:end].replace("fall_power (", "fall_transition (") + text[end:]
    with pytest.raises(CheckError, match="0 fall_power tables"):
        committed_tables(edited(tmp_path, edit))


def test_group_no_rerun_knows_fails(tmp_path):
    def edit(text):
        start, end = power_group_span(text, LATCH, "GATE", "CLK&GCLK")
        return text[:start] + text[start:end].replace('"CLK&GCLK"', '"CLK&!GATE"') + text[end:]
    with pytest.raises(CheckError, match=f"no rerun knows: {LATCH} GATE when CLK&!GATE"):
        committed_tables(edited(tmp_path, edit))


def test_swapped_template_variables_fail(tmp_path):
    def edit(text):
        old = ('power_lut_template ("energy_8x7") {\n    variable_1 : input_transition_time;\n'
               '    variable_2 : total_output_net_capacitance;')
        assert old in text
        return text.replace(old, 'power_lut_template ("energy_8x7") {\n    variable_1 : total_output_net_capacitance;\n'
                                 '    variable_2 : input_transition_time;')
    with pytest.raises(CheckError, match="template energy_8x7 has the variables"):
        committed_tables(edited(tmp_path, edit))


# TABLE CHOICE

def test_pins_choose_their_groups():
    assert set(chosen("dlclkp_4/GATE")) == {Group(LATCH, "GATE", "", when)
                                            for when in ("!CLK", "CLK&!GCLK", "CLK&GCLK")}
    assert set(chosen("dlclkp_4/GCLK", "sdlclkp_1/CLK")) == {CLOCK_GROUP, Group(SCAN, "CLK", "", "!GATE&!SCE")}


@pytest.mark.parametrize("text", ["dlclkp_4/SCE", "dlclkp_4", "sdlclkp_1/GCLK/CLK", "nokit_1/CLK"])
def test_unknown_pin_fails(text):
    with pytest.raises(CheckError):
        chosen(text)


# POINTS

def test_header_unseen_points():
    slews = decks.settings()["slews"]
    (first, first_interval, first_share), (second, last_interval, last_share) = UNSEEN
    assert first not in slews and second not in slews
    assert slews[-2] < second < slews[-1]
    assert (first_interval, last_interval) == (1, -1) and 0 < first_share < 1 and 0 < last_share < 1

    # the second lies in the last interval of every axis of every table of the committed library
    _, found = committed_tables()
    for table in found:
        places = energy.unseen_places(table, UNSEEN)
        for axis, value in enumerate(places[1]):
            assert table.indexes[axis][-2] < value < table.indexes[axis][-1], table.where


def test_unseen_load_follows_its_share_of_the_log_interval():
    _, found = committed_tables(COMMITTED, "dlclkp_4/GCLK")
    table = next(t for t in found if t.name == "rise_power")
    loads = table.indexes[1]
    first, second = energy.unseen_places(table, UNSEEN)
    assert first[1] == pytest.approx(loads[1] * (loads[2] / loads[1]) ** UNSEEN[0][2], rel=1e-3)
    assert second[1] == pytest.approx(loads[-2] * (loads[-1] / loads[-2]) ** UNSEEN[1][2], rel=1e-3)


def test_interpolation_against_hand_values():
    _, found = committed_tables(COMMITTED, "dlclkp_4/GCLK")
    points = energy.table_points(found, chosen("dlclkp_4/GCLK"), UNSEEN)
    rise = next(p for p in points if p.table.name == "rise_power" and p.place[0] == 170e-12)

    # 122 to 282 ps by 1.615 to 5.22 fF, whose corners are 23.2598, 23.5302, 23.1199 and 23.2922 fJ
    load = rise.place[1]
    u, v = (170 - 122) / (282 - 122), (load / FF - 1.615) / (5.22 - 1.615)
    hand = ((1 - u) * (1 - v) * 23.2598 + (1 - u) * v * 23.5302 + u * (1 - v) * 23.1199 + u * v * 23.2922) * FJ
    assert 0 < u < 1 and 0 < v < 1
    assert rise.written == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("unseen, message", [
    ([[122e-12, 1, 0.35]], "is a point of index_1"),
    ([[170e-12, 1, 0.0]], "is a point of index_2"),
    ([[170e-12, -1, 1.0]], "is a point of index_2"),
    ([[10e-12, 1, 0.35]], "is a point of index_1"),
    ([[5e-12, 1, 0.35]], "lies outside index_1"),
    ([[1600e-12, 1, 0.35]], "lies outside index_1"),
    ([[170e-12, -1, 1.5]], "lies outside index_2"),
    ([[170e-12, 0, -0.5]], "lies outside index_2"),
    ([[170e-12, 7, 0.35]], "has no interval 7"),
])
def test_unseen_point_on_or_outside_an_index_is_refused(unseen, message):
    _, found = committed_tables(COMMITTED, "dlclkp_4/GCLK")
    with pytest.raises(CheckError, match=message):
        energy.table_points(found, chosen("dlclkp_4/GCLK"), unseen)


def test_unseen_slew_on_a_pin_energy_index_is_refused():
    _, found = committed_tables(COMMITTED, "dlclkp_4/CLK")
    with pytest.raises(CheckError, match="is a point of index_1"):
        energy.table_points(found, chosen("dlclkp_4/CLK"), [[282e-12, 1, 0.35]])


def test_all_entries_adds_every_grid_entry():
    _, found = committed_tables(COMMITTED, "dlclkp_4/GCLK", "dlclkp_4/CLK")
    unseen = energy.table_points(found, chosen("dlclkp_4/GCLK", "dlclkp_4/CLK"), UNSEEN)
    every = energy.table_points(found, chosen("dlclkp_4/GCLK", "dlclkp_4/CLK"), UNSEEN, "all")
    assert len(unseen) == 8 and all(p.unseen for p in unseen)
    grid = [p for p in every if not p.unseen]
    assert len(grid) == 2 * 8 * 7 + 2 * 7
    corner_entry = next(p for p in grid if p.table.group == CLOCK_GROUP and p.table.name == "fall_power"
                        and p.place == pytest.approx((1.5e-9, 0.5688e-12), rel=1e-9))
    assert corner_entry.written == pytest.approx(0.037204 * 1e-12, rel=1e-9)
    assert {p.arc_class for p in every} == set(energy.CLASS_ORDER)


# RERUN PLANS

def test_rerun_decks_include_the_kit_cell_file_at_the_tighter_tolerances(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    groups = chosen("dlclkp_4/GCLK", "dlclkp_4/CLK")
    _, found, _ = energy.written_tables(COMMITTED, groups)
    plan = energy.rerun_plan(characteriser, groups, energy.table_points(found, groups, UNSEEN))
    requests = next(plan)
    assert [request.bench for request in requests] == ["leakage", "delay", "pin_energy"]
    settings = decks.settings()
    for request in requests:
        deck = characteriser.deck(request.bench, request.cell, "test", trials=request.trials, **request.context)
        assert f".include {kit.cell_spice().resolve()}" in deck
        assert f"reltol={settings['reltol'] / energy.SCALE} trtol={settings['trtol'] / energy.SCALE}" in deck
    assert len(requests[1].trials) == 2 and len(requests[2].trials) == 2
    plan.close()


def run_alone(plan, measured):
    next(plan)
    with pytest.raises(StopIteration) as stop:
        plan.send([measured])
    return stop.value.value


def fake_leakage(characteriser, cell):
    characteriser.leakage_power[cell] = {plans.when(dict(zip(("CLK", "GATE", "GCLK"), levels))): 1e-9
                                         for levels in itertools.product([0, 1], repeat=3)}


def pin_measures(charge, low, high):
    return {"charge_rise_from": 0.0, "charge_rise_to": -charge, "charge_fall_from": -charge,
            "charge_fall_to": -2 * charge, "output_low": low, "output_high": high}


def test_pin_energy_rerun_subtracts_the_state_leakage(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    fake_leakage(characteriser, "dlclkp_4")
    rerun = chosen("dlclkp_4/CLK")[Group(LATCH, "CLK", "", "!GATE")]
    plan = rerun.plan(characteriser, [(170e-12,)])
    trials = next(plan)[0].trials
    with pytest.raises(StopIteration) as stop:
        plan.send([[pin_measures(10e-15, 0.0, 0.01)]])
    [figure] = stop.value.value
    trial = trials[0]
    assert figure["rise_power"] == pytest.approx(10e-15 * 1.8 - 1e-9 * (trial["rise_to"] - trial["rise_from"]))
    assert figure["fall_power"] == pytest.approx(10e-15 * 1.8 - 1e-9 * (trial["fall_to"] - trial["fall_from"]))


def test_pin_energy_rerun_fails_where_the_output_moves(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    fake_leakage(characteriser, "dlclkp_4")
    rerun = chosen("dlclkp_4/CLK")[Group(LATCH, "CLK", "", "!GATE")]
    with pytest.raises(CheckError, match="GCLK reached 1.2 V where it must stay at 0.0 V"):
        run_alone(rerun.plan(characteriser, [(170e-12,)]), [pin_measures(10e-15, 0.0, 1.2)])


def test_rerun_without_leakage_fails(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    rerun = chosen("dlclkp_4/CLK")[Group(LATCH, "CLK", "", "!GATE")]
    with pytest.raises(CheckError, match="no leakage power"):
        run_alone(rerun.plan(characteriser, [(170e-12,)]), [pin_measures(10e-15, 0.0, 0.0)])


def test_clock_rerun_fails_without_an_output_edge(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    fake_leakage(characteriser, "dlclkp_4")
    measures = {**pin_measures(30e-15, 0.0, 1.8), "delay_inrise": 80e-12, "delay_infall": -1e-12,
                "slew_rise": 50e-12, "slew_fall": 40e-12}
    with pytest.raises(CheckError, match="delay_infall"):
        run_alone(chosen("dlclkp_4/GCLK")[CLOCK_GROUP].plan(characteriser, [(170e-12, 2e-15)]), [measures])


def test_clock_rerun_takes_the_load_charge_off_the_rise(tmp_path):
    characteriser = energy.kit_characteriser(CORNER, Runner(tmp_path))
    fake_leakage(characteriser, "dlclkp_4")
    measures = {**pin_measures(30e-15, 0.0, 1.8), "delay_inrise": 80e-12, "delay_infall": 70e-12,
                "slew_rise": 50e-12, "slew_fall": 40e-12}
    [figure] = run_alone(chosen("dlclkp_4/GCLK")[CLOCK_GROUP].plan(characteriser, [(170e-12, 2e-15)]), [measures])
    assert figure["rise_power"] == pytest.approx(30e-15 * 1.8 - 2e-15 * 1.8 ** 2, rel=1e-3)
    assert figure["fall_power"] == pytest.approx(30e-15 * 1.8, rel=1e-3)


def test_ngspice_failure_fails_the_check(tmp_path, monkeypatch):
    def failing(characteriser, plan):
        raise RunError("ngspice exited with 1")
    monkeypatch.setattr(energy.Characteriser, "drive", failing)
    with pytest.raises(CheckError, match="a rerun failed: ngspice exited with 1"):
        energy.check(CORNER, tmp_path, chosen("dlclkp_4/CLK"), path=COMMITTED)


# COMMAND

def shifted_reruns(share):
    def rerun(characteriser, groups, points):
        assert all(Path(netlist) == kit.cell_spice().resolve() for netlist in characteriser.netlists.values())
        assert characteriser.scale == energy.SCALE
        return [Comparison(p, p.written + (share * abs(p.written) if n == 1 else 0.0)) for n, p in enumerate(points)]
    return rerun


@pytest.fixture
def build(tmp_path):
    path = tmp_path / "lib" / CORNER.name / COMMITTED.name
    path.parent.mkdir(parents=True)
    shutil.copy(COMMITTED, path)
    return tmp_path


@pytest.mark.parametrize("share, code", [(0.0, 0), (-2.0, 1)])
def test_command_exit_code_and_report(build, monkeypatch, capsys, share, code):
    monkeypatch.setattr(energy, "rerun", shifted_reruns(share))
    command = ["check-energy", "--build", str(build), "--tables", "dlclkp_4/GCLK", "dlclkp_4/CLK"]
    assert cli.main(command) == code
    out, err = capsys.readouterr()
    assert len([line for line in out.splitlines() if " worst " in line]) == 4
    assert ("miss 5 percent or 3 fJ" in err) is bool(code)
    assert ("misses: clock-to-output energy rise_power" in out) is bool(code)
    report = (build / "reports" / "energy_unseen.txt").read_text()
    assert "run 617f65cbd4b3" in report and "4 tables, 8 unseen points and 0 grid entries" in report


def test_command_checks_every_entry_when_asked(build, monkeypatch, capsys):
    monkeypatch.setattr(energy, "rerun", shifted_reruns(0.0))
    command = ["check-energy", "--build", str(build), "--tables", "dlclkp_4/GCLK", "--entries", "all",
               "--library", str(COMMITTED)]
    assert cli.main(command) == 0
    out, _ = capsys.readouterr()
    assert "Grid entries" in out and "2 tables, 4 unseen points, 112 grid entries" in out
    assert (build / "reports" / "energy_unseen_committed.txt").is_file()


def test_command_fails_on_missing_library(tmp_path, capsys):
    report = tmp_path / "reports" / "energy_unseen.txt"
    report.parent.mkdir(parents=True)
    report.write_text("an earlier pass\n")
    assert cli.main(["check-energy", "--build", str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not report.exists()


def test_command_fails_on_unknown_pin(build, capsys):
    assert cli.main(["check-energy", "--build", str(build), "--tables", "dlclkp_4/SCE"]) == 1
    assert "names no pin with internal power" in capsys.readouterr().err


# NGSPICE

def test_one_table_on_the_kit_cell_file_passes_and_fails_scaled_by_two(tmp_path):
    groups = chosen("dlclkp_4/GCLK")
    runner = Runner(tmp_path, jobs=1)
    verdicts = []
    for path in (COMMITTED, scaled(tmp_path, 2.0)):
        _, found, _ = energy.written_tables(path, groups)
        points = energy.table_points(found, groups, UNSEEN)
        verdicts.append(energy.rerun(energy.kit_characteriser(CORNER, runner), groups, points))
    clean, doubled = verdicts
    assert runner.started == 2  # leakage and delay decks, both reused by the scaled copy
    assert len(clean) == 4 and not any(c.misses for c in clean), [(c.point.where, c.error) for c in clean]
    assert all(c.error < 0.01 * abs(c.measured) for c in clean)
    rise = [c for c in doubled if c.point.table.name == "rise_power"]
    fall = [c for c in doubled if c.point.table.name == "fall_power"]
    assert all(c.misses for c in rise) and not any(c.misses for c in fall)
    assert [c.measured for c in doubled] == [c.measured for c in clean]
    clean_rise = [c for c in clean if c.point.table.name == "rise_power"]
    assert all(math.isclose(d.point.written, 2 * c.point.written, rel_tol=1e-5) for d, c in zip(rise, clean_rise))
