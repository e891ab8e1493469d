import copy
import json
import re

import pytest

from drubank import bank_constraint, bank_energy, bank_energy_trials, bank_pulse_width, kit, library, macros
from drubank.corners import corner as find_corner
from drubank.liberty import read_header
from drubank.library import LibraryError


@pytest.fixture(autouse=True)
def written_constraints(monkeypatch):
    """The libraries as they will be once the flop bank's setup and hold are committed."""
    monkeypatch.setattr(library, "MACRO_GROUPS", library.MEASURED_GROUPS)

CORNER = find_corner("tt_027C_1v80")


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty(CORNER.kit_header), CORNER.name, CORNER.vdd, CORNER.temp)


def made_up_entry(macro, offset):
    # test values only, each pin different
    pins = macros.MACROS[macro].capacitance_pins
    capacitances = {pin: {"rise_capacitance": (1.0 + offset + 0.01 * k) * 1e-15,
                          "fall_capacitance": (1.5 + offset + 0.01 * k) * 1e-15} for k, pin in enumerate(pins)}
    return library.macro_entry(macro, capacitances)


def made_up_arcs(offset=0.0, missed=False):
    # test values only: a 2 by 2 table whose corners all differ, each output its own
    index_1, index_2 = [10e-12, 100e-12], [1e-15, 50e-15]
    outputs = [f"q{i}" for i in range(8)] + ["so"]
    tables = {pin: {name: [[(400 + 10 * k + n + offset + 3 * a + 7 * b) * 1e-12 for b in range(2)] for a in range(2)]
                    for n, name in enumerate(macros.DELAY_TABLES)} for k, pin in enumerate(outputs)}
    worst = {f"{pin}/{name}": {"size": 1.4 if missed else 0.3, "error": 1.7e-12} for pin in outputs
             for name in macros.DELAY_TABLES}
    return {"arcs": {"index_1": index_1, "index_2": index_2, "tables": tables, "max_capacitance": 50e-15,
                     "max_transition": 1.5e-9},
            "refinement": {"missed": missed, "worst": worst, "points": [2, 2]}}


def made_up_constraint(name, missed=False):
    # test values only: a 2 by 2 table per edge whose corners all differ, each group its own
    group_, kind = bank_constraint.entries()[name]
    shift = sorted(bank_constraint.entries()).index(name)
    tables = {table: [[(20 + shift + 5 * n + 3 * a + 7 * b) * 1e-12 for b in range(2)] for a in range(2)]
              for n, table in enumerate(("rise_constraint", "fall_constraint"))}
    group = {"related_pin": "CLK", "timing_type": f"{kind}_rising", "when": group_.when, "sdf_cond": group_.sdf_cond,
             "index_1": [10e-12, 250e-12], "index_2": [10e-12, 250e-12], **tables}
    worst = {"rise_constraint": {"size": 1.4 if missed else 0.3, "error": 3.5e-12},
             "fall_constraint": {"size": 0.6, "error": 1.5e-12}}
    return {"group": group, "refinement": {"missed": missed, "worst": worst, "points": [2, 2]}}


def made_up_pulse_width(missed=False):
    # test values only, rising and falling differ at every slew
    group = {"related_pin": "CLK", "timing_type": "min_pulse_width",
             "rise_constraint_index_1": [10e-12, 250e-12, 1500e-12], "rise_constraint": [115e-12, 131e-12, 402e-12],
             "fall_constraint_index_1": [10e-12, 250e-12, 1500e-12], "fall_constraint": [158e-12, 171e-12, 455e-12]}
    worst = {"rise_constraint": {"size": 0.2, "error": 0.5e-12},
             "fall_constraint": {"size": 1.6 if missed else 0.4, "error": 4e-12}}
    return {"group": group, "refinement": {"missed": missed, "worst": worst, "points": [3, 3]}}


def made_up_power(missed=()):
    # test values only: every group its own, each table's corners differ; missed names (pin, when) pairs
    slews, loads = [10e-12, 250e-12, 1500e-12], [1e-15, 50e-15]
    keys = [("CLK", when) for when in bank_energy_trials.CLOCK_SIDES]
    keys += [(f"Q[{i}]", when) for i in range(8) for when in bank_energy_trials.Q_WHENS]
    keys += [(entry.pin, entry.when) for entry in bank_energy_trials.PIN_TABLES]
    results = {}
    for k, (pin, when) in enumerate(keys):
        if pin.startswith("Q["):
            tables = {name: [[(50 + k + n + 3 * a + 7 * b) * 1e-15 for b in range(2)] for a in range(3)]
                      for n, name in enumerate(bank_energy.FIGURES)}
            index = {"index_1": slews, "index_2": loads}
        else:
            tables = {name: [(5 + k + n + 2 * a) * 1e-15 for a in range(3)] for n, name in enumerate(bank_energy.FIGURES)}
            index = {"index_1": slews}
        worst = {name: {"size": 1.3 if (pin, when) in missed else 0.2, "error": 2e-15} for name in bank_energy.FIGURES}
        results[(pin, when)] = {**index, **tables, "refinement": {"missed": (pin, when) in missed, "worst": worst,
                                                                 "points": [3]}}
    groups, refinement = bank_energy.written(results)
    return {"groups": groups, "refinement": refinement}


def made_up_group(name, offset):
    if name in bank_constraint.entries():
        return made_up_constraint(name)
    if name == bank_pulse_width.ENTRY:
        return made_up_pulse_width()
    if name == bank_energy.ENTRY:
        return made_up_power()
    return made_up_arcs(offset)


def made_up_entries(offset=0.0):
    entries = {macro: made_up_entry(macro, offset) for macro in macros.MACROS}
    entries.update((group, made_up_group(group, offset))
                   for macro in macros.MACROS for group in library.macro_groups(macro))
    return entries


def commit(folder, entries):
    library.write_json(library.values_path(folder, "macros", CORNER), {"entries": entries})


def written(build):
    return (build / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.lib").read_text()


def test_library_from_committed_values_alone(tmp_path, header):
    entries = made_up_entries()
    entries["drubank_latch8"] = made_up_entry("drubank_latch8", 1)
    commit(tmp_path / "lib", entries)
    run = library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    text = written(tmp_path / "build")
    assert f"run {run}" in text
    assert 'cell ("drubank_flop8")' in text and 'cell ("drubank_latch8")' in text
    kept = json.loads(library.values_path(tmp_path / "build" / "lib", "macros", CORNER).read_text())
    assert kept["entries"] == entries


def test_writer_change_reaches_a_library_from_committed_values(tmp_path, header, monkeypatch):
    commit(tmp_path / "lib", made_up_entries())
    library.write_macros_library(CORNER, header, tmp_path / "before", list(macros.MACROS), tmp_path / "lib")
    monkeypatch.setattr(macros, "flop_next_state", lambda i: f"(SCE&SCD)|(!SCE&GATE&D[{i}])|(!SCE&!GATE&IQ{i})")
    library.write_macros_library(CORNER, header, tmp_path / "after", list(macros.MACROS), tmp_path / "lib")
    assert "(SCE&IQ0)" in written(tmp_path / "before")
    assert "(SCE&IQ0)" not in written(tmp_path / "after")


def test_fresh_table_takes_the_place_of_the_committed_value(tmp_path, header):
    commit(tmp_path / "lib", made_up_entries())
    fresh = made_up_entry("drubank_latch8", 0.5)
    library.write_json(tmp_path / "build" / "tables" / CORNER.name / "drubank_latch8.json", fresh)
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    kept = json.loads(library.values_path(tmp_path / "build" / "lib", "macros", CORNER).read_text())
    assert kept["entries"]["drubank_latch8"] == fresh
    assert kept["entries"]["drubank_flop8"] == made_up_entry("drubank_flop8", 0)


@pytest.mark.parametrize("name", ["drubank_latch8", "drubank_flop8.CLK.rising_edge"])
def test_macro_entry_without_any_value_fails(tmp_path, header, name):
    entries = made_up_entries()
    del entries[name]
    commit(tmp_path / "lib", entries)
    with pytest.raises(LibraryError, match=f"{name} has no fresh table"):
        library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    assert not (tmp_path / "build" / "lib").exists()


def test_garbled_committed_values_fail(tmp_path, header):
    path = library.values_path(tmp_path / "lib", "macros", CORNER)
    path.parent.mkdir(parents=True)
    path.write_text('{"entries": {"drubank_flop8": ')
    with pytest.raises(LibraryError, match="not JSON"):
        library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    path.write_text('{"drubank_flop8": {}}')
    with pytest.raises(LibraryError, match="no entries mapping"):
        library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")


def test_clock_arcs_of_every_output_are_written_with_their_condition(tmp_path, header):
    commit(tmp_path / "lib", made_up_entries())
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    text = written(tmp_path / "build")
    flop = text[text.index('cell ("drubank_flop8")'):text.index('cell ("drubank_latch8")')]
    assert flop.count("timing_type : rising_edge") == 9
    assert flop.count('when : "(GATE|SCE)&!TE_B"') == 8
    assert flop.count('when : "GATE|SCE"') == 3  # the SO arc, and the internal power of CLK and TE_B
    assert "sdf_cond : \"(GATE == 1'b1 || SCE == 1'b1) && TE_B == 1'b0\"" in flop
    q3 = flop[flop.index('pin ("Q[3]")'):flop.index('pin ("Q[2]")')]
    # bit 3 is output k = 3 of the made-up tables; its cell_rise ends 400 + 30 + 3 + 7 ps
    rise = q3[q3.index("cell_rise"):q3.index("cell_fall")]
    assert '"0.43, 0.437"' in rise and '"0.433, 0.44"' in rise
    assert "max_capacitance : 0.05;" in q3


def test_clock_arcs_that_miss_are_left_out_and_must_be_listed(tmp_path, header):
    entries = made_up_entries()
    entries["drubank_flop8.CLK.rising_edge"] = made_up_arcs(missed=True)
    commit(tmp_path / "lib", entries)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    with pytest.raises(RuntimeError, match="design:missed:drubank_flop8/tt_027C_1v80/CLK/rising_edge"):
        library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib",
                                     pending=pending)
    pending.write_text("design:missed:drubank_flop8/tt_027C_1v80/CLK/rising_edge  test row\n")
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib",
                                 pending=pending)
    text = written(tmp_path / "build")
    assert "rising_edge" not in text[text.index('cell ("drubank_flop8")'):text.index('cell ("drubank_latch8")')]


def test_unknown_macro_fails(tmp_path, header):
    with pytest.raises(LibraryError, match="no Liberty view for drubank_flop8_ungated"):
        library.write_macros_library(CORNER, header, tmp_path, ["drubank_flop8_ungated"], tmp_path / "lib")


def test_area_is_the_sum_of_the_placed_cells():
    expected = (kit.area("sdlclkp_1") + kit.area("clkbuf_8") + 8 * kit.area("sdfxtp_1") + 9 * kit.area("ebufn_2"))
    assert library.macro_area("drubank_flop8") == pytest.approx(expected, abs=1e-6)


# CELL LIBRARY

MODEL = {
    "cell": "sky130_fd_sc_hd__dlclkp_4",
    "pins": {
        "GCLK": {"direction": "output",
                 "timing": [{"related_pin": "CLK", "timing_type": "combinational"}],
                 "internal_power": [{"related_pin": "CLK"}]},
        "GATE": {"direction": "input",
                 "internal_power": [{"when": "!CLK"}, {"when": "CLK&!GCLK"}, {"when": "CLK&GCLK"}]},
        "CLK": {"direction": "input"},
    },
}


def record(missed, size=0.5):
    return {"missed": missed, "points": [12, 7],
            "worst": {"cell_rise": {"size": size, "error": 3e-12}, "cell_fall": {"size": size / 2, "error": 1e-12}}}


def power(missed):
    return {"missed": missed, "points": [12], "worst": {"rise_energy": {"size": 1.4, "error": 2e-15}}}


def test_passing_tables_stay():
    model = copy.deepcopy(MODEL)
    refinement = {"GCLK": record(False), "GATE": [power(False)] * 3}
    assert library.leave_out_missed(model, refinement, CORNER) == []
    assert model == MODEL


def test_missed_arc_is_left_out_with_its_error():
    model = copy.deepcopy(MODEL)
    [(key, text)] = library.leave_out_missed(model, {"GCLK": record(True, 1.8)}, CORNER)
    assert key == "design:missed:sky130_fd_sc_hd__dlclkp_4/tt_027C_1v80/GCLK/CLK"
    assert "1.80 times on cell_rise" in text and "3e-12" in text
    assert "timing" not in model["pins"]["GCLK"] and "internal_power" not in model["pins"]["GCLK"]


def test_missed_power_group_is_left_out_alone():
    model = copy.deepcopy(MODEL)
    [(key, _)] = library.leave_out_missed(model, {"GATE": [power(False), power(True), power(False)]}, CORNER)
    assert key.endswith("/GATE/power/CLK&!GCLK")
    assert [group["when"] for group in model["pins"]["GATE"]["internal_power"]] == ["!CLK", "CLK&GCLK"]


def write_tables(build, refinement):
    folder = build / "tables" / CORNER.name
    folder.mkdir(parents=True)
    (folder / f"{MODEL['cell']}.json").write_text(json.dumps({"model": MODEL, "refinement": refinement}))
    for name in library.cell_groups(MODEL["cell"]):
        timing_type = name.rsplit(".", 1)[1]
        group = {"related_pin": "CLK", "timing_type": timing_type, "index_1": [1e-11], "rise_constraint": [1e-10]}
        (folder / f"{name}.json").write_text(json.dumps({"group": group, "refinement": {"missed": False}}))


def test_unlisted_miss_fails_and_writes_nothing(tmp_path):
    write_tables(tmp_path, {"GCLK": record(True, 1.8)})
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    with pytest.raises(RuntimeError, match="GCLK/CLK"):
        library.write_cells_library(CORNER, {}, tmp_path, ["dlclkp_4"], pending)
    assert not (tmp_path / "lib").exists()


def test_missing_tables_fail(tmp_path):
    with pytest.raises(LibraryError, match="sky130_fd_sc_hd__dlclkp_4 has no fresh table .* and no committed value"):
        library.write_cells_library(CORNER, {}, tmp_path, ["dlclkp_4"], tmp_path / "pending", tmp_path / "lib")


def test_pending_keys_read_first_word(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\ndesign:missed:a/b/c/d  reason words\n  drubank:liberty:x/present  more\n")
    assert library.pending_keys(pending) == {"design:missed:a/b/c/d", "drubank:liberty:x/present"}


def test_missed_group_is_left_out_and_must_be_listed(tmp_path):
    write_tables(tmp_path, {"GCLK": record(False), "GATE": [power(False)] * 3})
    name = "sky130_fd_sc_hd__dlclkp_4.GATE.setup_rising"
    entry = tmp_path / "tables" / CORNER.name / f"{name}.json"
    saved = json.loads(entry.read_text())
    saved["refinement"] = {"missed": True, "points": [12, 12],
                           "worst": {"rise_constraint": {"size": 1.6, "error": 4e-12},
                                     "fall_constraint": {"size": 0.8, "error": 2e-12}}}
    entry.write_text(json.dumps(saved))
    key = "design:missed:sky130_fd_sc_hd__dlclkp_4/tt_027C_1v80/GATE/setup_rising"
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    with pytest.raises(RuntimeError, match="GATE/setup_rising"):
        library.write_cells_library(CORNER, {}, tmp_path, ["dlclkp_4"], pending)
    model = copy.deepcopy(MODEL)
    entries = {name: saved}
    [(found, text)] = library.add_groups(model, entries, [name], CORNER)
    assert found == key and "1.60 times on rise_constraint" in text
    assert "timing" not in model["pins"]["GATE"]


def pulse_entry(missed_tables):
    group = {"related_pin": "CLK", "timing_type": "min_pulse_width", "related_output_pin": "GCLK",
             "rise_constraint_index_1": [1e-11, 6e-11], "rise_constraint": [9e-11, 1.1e-10],
             "fall_constraint_index_1": [1e-11, 3.5e-11, 6e-11], "fall_constraint": [1.5e-10, 1.6e-10, 1.7e-10]}
    worst = {"rise_constraint": {"size": 1.4 if "rise_constraint" in missed_tables else 0.9, "error": 3.5e-12},
             "fall_constraint": {"size": 2.4 if "fall_constraint" in missed_tables else 0.7, "error": 6e-12}}
    return {"group": group, "refinement": {"missed": bool(missed_tables), "missed_tables": list(missed_tables),
                                           "worst": worst, "points": [2, 3]}}


PULSE_NAME = "sky130_fd_sc_hd__dlclkp_4.CLK.min_pulse_width"
PULSE_KEY = "design:missed:sky130_fd_sc_hd__dlclkp_4/tt_027C_1v80/CLK/min_pulse_width"


@pytest.mark.parametrize("missed, kept", [(["fall_constraint"], ["rise_constraint"]),
                                          (["rise_constraint"], ["fall_constraint"])])
def test_missed_pulse_table_is_left_out_alone(missed, kept):
    model = copy.deepcopy(MODEL)
    [(key, text)] = library.add_groups(model, {PULSE_NAME: pulse_entry(missed)}, [PULSE_NAME], CORNER)
    assert key == f"{PULSE_KEY}/{missed[0]}" and f"{missed[0]} misses its bound" in text
    [group] = model["pins"]["CLK"]["timing"]
    assert [name for name in ("rise_constraint", "fall_constraint") if name in group] == kept
    assert f"{missed[0]}_index_1" not in group and f"{kept[0]}_index_1" in group


def test_pulse_group_with_both_tables_missed_is_left_out():
    model = copy.deepcopy(MODEL)
    found = library.add_groups(model, {PULSE_NAME: pulse_entry(["rise_constraint", "fall_constraint"])},
                               [PULSE_NAME], CORNER)
    assert [key for key, _ in found] == [f"{PULSE_KEY}/rise_constraint", f"{PULSE_KEY}/fall_constraint"]
    assert "timing" not in model["pins"]["CLK"]


def test_pulse_misses_read_from_older_values_without_their_list():
    entry = pulse_entry(["fall_constraint"])
    del entry["refinement"]["missed_tables"]
    model = copy.deepcopy(MODEL)
    [(key, _)] = library.add_groups(model, {PULSE_NAME: entry}, [PULSE_NAME], CORNER)
    assert key == f"{PULSE_KEY}/fall_constraint"


# SAMPLE LIBRARY

def cell_block(text, name):
    start = text.index(f'cell ("{name}")')
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else text.rstrip().rindex("\n}")]


@pytest.fixture
def full_libraries(tmp_path, header):
    committed = library.values_path(library.COMMITTED, "cells", CORNER)
    library.write_json(library.values_path(tmp_path / "lib", "cells", CORNER), json.loads(committed.read_text()))
    commit(tmp_path / "lib", made_up_entries())
    build = tmp_path / "build"
    cells_run = library.write_cells_library(CORNER, header, build, list(library.SAMPLE_CELLS),
                                            committed=tmp_path / "lib")
    macros_run = library.write_macros_library(CORNER, header, build, list(macros.MACROS), tmp_path / "lib")
    return build, cells_run, macros_run


def test_sample_holds_the_views_of_the_full_libraries(full_libraries, header):
    build, cells_run, macros_run = full_libraries
    path = library.write_sample_library(CORNER, header, build, cells_run, macros_run)
    sample = path.read_text()
    assert f"runs {cells_run} and {macros_run}" in sample
    cells = (build / "lib" / CORNER.name / f"drubank_cells_{CORNER.name}.lib").read_text()
    for name in ("sky130_fd_sc_hd__sdlclkp_1", "sky130_fd_sc_hd__dlclkp_4"):
        assert cell_block(sample, name) == cell_block(cells, name)
    assert cell_block(sample, "drubank_latch8") == cell_block(written(build), "drubank_latch8")
    flop = cell_block(sample, "drubank_flop8")
    assert flop.count("timing_type : rising_edge") == 2
    for pin in ('pin ("Q[0]")', 'pin ("SO")'):
        assert "rising_edge" in flop[flop.index(pin):flop.index(pin) + 3000]
    full = cell_block(written(build), "drubank_flop8")
    for construct in ("test_cell ()", "ff (", "bus (\"Q\")", "three_state"):
        assert flop.count(construct) == full.count(construct) > 0


def test_sample_without_values_fails(full_libraries, header):
    build, cells_run, macros_run = full_libraries
    values = library.values_path(build / "lib", "macros", CORNER)
    kept = json.loads(values.read_text())
    del kept["entries"]["drubank_flop8.CLK.rising_edge"]
    library.write_json(values, kept)
    with pytest.raises(LibraryError, match="the sample needs drubank_flop8.CLK.rising_edge"):
        library.write_sample_library(CORNER, header, build, cells_run, macros_run)
    assert not library.sample_path(build, CORNER).exists()


@pytest.mark.parametrize("cells, macros_given, expected", [
    (["sdlclkp_1", "dlclkp_4"], ["drubank_flop8", "drubank_latch8"], True),
    (["dlclkp_4", "sdlclkp_1"], ["drubank_latch8", "drubank_flop8"], True),
    (["sdlclkp_1"], ["drubank_flop8", "drubank_latch8"], False),
    (["sdlclkp_1", "dlclkp_4"], ["drubank_flop8"], False),
    ([], [], False),
])
def test_sample_is_written_only_with_every_part(cells, macros_given, expected):
    assert library.has_sample(cells, macros_given) is expected


# MACRO CONSTRAINT GROUPS

def flop_model(entries):
    entry = entries["drubank_flop8"]
    return macros.functional_model("drubank_flop8", entry["capacitances"], entry["area"])


def flop_constraints():
    return [name for name in library.macro_groups("drubank_flop8") if name in bank_constraint.entries()]


def test_bus_group_goes_on_every_bit_and_sce_gets_both_states():
    entries = made_up_entries()
    model = flop_model(entries)
    names = ["drubank_flop8.D.setup_rising", "drubank_flop8.SCE.setup_rising.GATE1",
             "drubank_flop8.SCE.setup_rising.GATE0"]
    assert library.add_macro_constraints(model, entries, names, CORNER) == []
    assert {pin for pin, entry in model["pins"].items() if "timing" in entry} == {*(f"D[{i}]" for i in range(8)), "SCE"}
    for i in range(8):
        assert model["pins"][f"D[{i}]"]["timing"] == [entries["drubank_flop8.D.setup_rising"]["group"]]
    assert model["pins"]["D[0]"]["timing"][0] is not model["pins"]["D[1]"]["timing"][0]
    assert [group["when"] for group in model["pins"]["SCE"]["timing"]] == ["GATE", "!GATE"]
    assert [group["timing_type"] for group in model["pins"]["SCE"]["timing"]] == ["setup_rising"] * 2


@pytest.mark.parametrize("name, pin, key", [
    ("drubank_flop8.D.hold_rising", "D[5]", "design:missed:drubank_flop8/tt_027C_1v80/D/hold_rising"),
    ("drubank_flop8.SCE.setup_rising.GATE0", "SCE", "design:missed:drubank_flop8/tt_027C_1v80/SCE/setup_rising/GATE0"),
])
def test_macro_constraint_group_that_misses_is_left_out_alone(name, pin, key):
    entries = made_up_entries()
    entries[name] = made_up_constraint(name, missed=True)
    model = flop_model(entries)
    [(found, text)] = library.add_macro_constraints(model, entries, flop_constraints(), CORNER)
    assert found == key and "1.40 times on rise_constraint" in text
    group_, kind = bank_constraint.entries()[name]
    kept = [(group["timing_type"], group["when"]) for group in model["pins"][pin]["timing"]]
    assert (f"{kind}_rising", group_.when) not in kept
    assert len(kept) == (3 if pin == "SCE" else 1)


def test_missed_macro_constraint_must_be_listed(tmp_path, header):
    name = "drubank_flop8.SCE.setup_rising.GATE0"
    entries = made_up_entries()
    entries[name] = made_up_constraint(name, missed=True)
    commit(tmp_path / "lib", entries)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    key = "design:missed:drubank_flop8/tt_027C_1v80/SCE/setup_rising/GATE0"
    with pytest.raises(RuntimeError, match=key):
        library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib",
                                     pending=pending)
    pending.write_text(f"{key}  test row\n")
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib",
                                 pending=pending)
    text = cell_block(written(tmp_path / "build"), "drubank_flop8")
    start = text.index('pin ("SCE")')
    sce = text[start:text.index("pin (", start + 1)]
    assert sce.count("timing_type : setup_rising") == 1 and sce.count("timing_type : hold_rising") == 2
    assert 'when : "!GATE"' in sce and 'when : "GATE"' in sce
    assert text.count("timing_type : setup_rising") == 11


def test_pulse_width_goes_on_clk_and_a_missed_table_leaves_alone():
    entries = made_up_entries()
    model = flop_model(entries)
    assert library.add_macro_constraints(model, entries, [bank_pulse_width.ENTRY], CORNER) == []
    assert model["pins"]["CLK"]["timing"] == [entries[bank_pulse_width.ENTRY]["group"]]
    entries[bank_pulse_width.ENTRY] = made_up_pulse_width(missed=True)
    entries[bank_pulse_width.ENTRY]["refinement"]["missed_tables"] = ["fall_constraint"]
    model = flop_model(entries)
    [(key, text)] = library.add_macro_constraints(model, entries, [bank_pulse_width.ENTRY], CORNER)
    assert key == "design:missed:drubank_flop8/tt_027C_1v80/CLK/min_pulse_width/fall_constraint"
    assert text.startswith("drubank_flop8 CLK min_pulse_width fall_constraint misses its bound by 1.60 times")
    [group] = model["pins"]["CLK"]["timing"]
    assert "fall_constraint" not in group and "fall_constraint_index_1" not in group
    assert group["rise_constraint"] == entries[bank_pulse_width.ENTRY]["group"]["rise_constraint"]
    entries[bank_pulse_width.ENTRY]["refinement"]["missed_tables"] = ["rise_constraint", "fall_constraint"]
    model = flop_model(entries)
    missed = library.add_macro_constraints(model, entries, [bank_pulse_width.ENTRY], CORNER)
    assert [key.rsplit("/", 1)[1] for key, _ in missed] == ["rise_constraint", "fall_constraint"]
    assert "timing" not in model["pins"]["CLK"]


def test_pulse_width_is_written_in_the_kit_form(tmp_path, header):
    entries = made_up_entries()
    commit(tmp_path / "lib", entries)
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    text = cell_block(written(tmp_path / "build"), "drubank_flop8")
    start = text.index('pin ("CLK")')
    clk = text[start:text.index("pin (", start + 1)]
    assert clk.count("timing_type : min_pulse_width;") == 1 and 'related_pin : "CLK";' in clk
    assert 'values ("0.115, 0.131, 0.402");' in clk and 'values ("0.158, 0.171, 0.455");' in clk


def test_constraint_entry_without_its_group_fails():
    entries = made_up_entries()
    entries["drubank_flop8.CLK.rising_edge"] = made_up_arcs(missed=True)
    entries["drubank_flop8.D.setup_rising"] = made_up_arcs(5.0)
    with pytest.raises(LibraryError, match="drubank_flop8.D.setup_rising holds no constraint group"):
        library.macro_models(entries, CORNER)


def test_clock_entry_without_its_arcs_fails():
    entries = made_up_entries()
    entries["drubank_flop8.CLK.rising_edge"] = entries["drubank_flop8.D.setup_rising"]
    with pytest.raises(LibraryError, match="drubank_flop8.CLK.rising_edge holds no clock arcs"):
        library.macro_models(entries, CORNER)


# MACRO INTERNAL POWER

def test_every_power_group_goes_on_its_pin():
    entries = made_up_entries()
    model = flop_model(entries)
    assert library.add_macro_power(model, entries[bank_energy.ENTRY], CORNER) == []
    for pin, groups in entries[bank_energy.ENTRY]["groups"].items():
        assert model["pins"][pin]["internal_power"] == groups
    assert [group["when"] for group in model["pins"]["D[5]"]["internal_power"]] == [
        "!GATE&!SCE", "!CLK&GATE&!SCE", "CLK&GATE&!SCE", "SCE"]
    assert {group["related_pin"] for group in model["pins"]["Q[5]"]["internal_power"]} == {"CLK"}


def test_missed_power_group_is_left_out_alone_and_named():
    entries = made_up_entries()
    entries[bank_energy.ENTRY] = made_up_power(missed={("Q[2]", "SCE&!TE_B"), ("SCD", "!SCE")})
    model = flop_model(entries)
    missed = library.add_macro_power(model, entries[bank_energy.ENTRY], CORNER)
    assert sorted(key for key, _ in missed) == ["design:missed:drubank_flop8/tt_027C_1v80/Q[2]/power/SCE&!TE_B",
                                                "design:missed:drubank_flop8/tt_027C_1v80/SCD/power/!SCE"]
    assert "misses its bound by 1.30 times" in missed[0][1]
    assert [group["when"] for group in model["pins"]["Q[2]"]["internal_power"]] == ["GATE&!SCE&!TE_B"]
    assert [group["when"] for group in model["pins"]["SCD"]["internal_power"]] == ["!CLK&SCE", "CLK&SCE"]
    assert len(model["pins"]["Q[3]"]["internal_power"]) == 2


def test_power_view_keeps_its_outputs_their_data_bits_and_the_single_pins():
    entries = made_up_entries()
    model = flop_model(entries)
    library.add_macro_power(model, entries[bank_energy.ENTRY], CORNER, ("Q[0]", "SO"))
    powered = sorted(pin for pin, entry in model["pins"].items() if "internal_power" in entry)
    assert powered == ["CLK", "D[0]", "GATE", "Q[0]", "SCD", "SCE", "TE_B"]


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["refinement"]["SCE"].pop(), "SCE: 4 internal power groups and 3 refinement records"),
    (lambda entry: entry["groups"].update(X=[]), "drubank_flop8 has no pin X for its internal power"),
])
def test_power_entry_that_does_not_fit_the_pins_fails(change, message):
    entries = made_up_entries()
    change(entries[bank_energy.ENTRY])
    with pytest.raises(LibraryError, match=re.escape(message)):
        library.add_macro_power(flop_model(entries), entries[bank_energy.ENTRY], CORNER)


def test_power_entry_without_its_groups_fails():
    entries = made_up_entries()
    entries[bank_energy.ENTRY] = {"refinement": {}}
    with pytest.raises(LibraryError, match="drubank_flop8.internal_power holds no internal power groups"):
        library.macro_models(entries, CORNER)
