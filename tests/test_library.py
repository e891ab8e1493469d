import json

import pytest

from drubank import kit, library, macros
from drubank.corners import corner as find_corner
from drubank.liberty import read_header
from drubank.library import LibraryError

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


def commit(folder, entries):
    library.write_json(library.values_path(folder, "macros", CORNER), {"entries": entries})


def written(build):
    return (build / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.lib").read_text()


def test_library_from_committed_values_alone(tmp_path, header):
    entries = {macro: made_up_entry(macro, k) for k, macro in enumerate(macros.MACROS)}
    commit(tmp_path / "lib", entries)
    run = library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    text = written(tmp_path / "build")
    assert f"run {run}" in text
    assert 'cell ("drubank_flop8")' in text and 'cell ("drubank_latch8")' in text
    kept = json.loads(library.values_path(tmp_path / "build" / "lib", "macros", CORNER).read_text())
    assert kept["entries"] == entries


def test_writer_change_reaches_a_library_from_committed_values(tmp_path, header, monkeypatch):
    commit(tmp_path / "lib", {macro: made_up_entry(macro, 0) for macro in macros.MACROS})
    library.write_macros_library(CORNER, header, tmp_path / "before", list(macros.MACROS), tmp_path / "lib")
    monkeypatch.setattr(macros, "flop_next_state", lambda i: f"(SCE&SCD)|(!SCE&GATE&D[{i}])|(!SCE&!GATE&IQ{i})")
    library.write_macros_library(CORNER, header, tmp_path / "after", list(macros.MACROS), tmp_path / "lib")
    assert "(SCE&IQ0)" in written(tmp_path / "before")
    assert "(SCE&IQ0)" not in written(tmp_path / "after")


def test_fresh_table_takes_the_place_of_the_committed_value(tmp_path, header):
    commit(tmp_path / "lib", {macro: made_up_entry(macro, 0) for macro in macros.MACROS})
    fresh = made_up_entry("drubank_latch8", 0.5)
    library.write_json(tmp_path / "build" / "tables" / CORNER.name / "drubank_latch8.json", fresh)
    library.write_macros_library(CORNER, header, tmp_path / "build", list(macros.MACROS), tmp_path / "lib")
    kept = json.loads(library.values_path(tmp_path / "build" / "lib", "macros", CORNER).read_text())
    assert kept["entries"]["drubank_latch8"] == fresh
    assert kept["entries"]["drubank_flop8"] == made_up_entry("drubank_flop8", 0)


def test_macro_without_any_value_fails(tmp_path, header):
    commit(tmp_path / "lib", {"drubank_flop8": made_up_entry("drubank_flop8", 0)})
    with pytest.raises(LibraryError, match="drubank_latch8 has no fresh table"):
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


def test_unknown_macro_fails(tmp_path, header):
    with pytest.raises(LibraryError, match="no Liberty view for drubank_flop8_ungated"):
        library.write_macros_library(CORNER, header, tmp_path, ["drubank_flop8_ungated"], tmp_path / "lib")


def test_area_is_the_sum_of_the_placed_cells():
    expected = (kit.area("sdlclkp_1") + kit.area("clkbuf_8") + 8 * kit.area("sdfxtp_1") + 9 * kit.area("ebufn_2"))
    assert library.macro_area("drubank_flop8") == pytest.approx(expected, abs=1e-6)
