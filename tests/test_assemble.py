import os
import re
import shutil
from pathlib import Path

import pytest

from drubank import assemble, kit
from drubank.assemble import AssemblyError, cell_netlists, read_subcircuits

CASES = Path(__file__).parent / "cases" / "assemble"


def kit_subcircuit(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    assert path.is_file(), f"kit cell netlist {path} is missing"
    text = path.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    assert match, f"{name} not found in the kit cell netlist"
    return match.group(0).splitlines()


def files_under(folder):
    return sorted(path for path in Path(folder).rglob("*") if path.is_file())


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    def install(case):
        spice = tmp_path / "pdk" / "sky130A" / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
        spice.parent.mkdir(parents=True)
        shutil.copy(CASES / case, spice)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
        return spice

    return install


# COPIES OF THE KIT

@pytest.mark.parametrize("cell", ["sdlclkp_1", "dlclkp_4"])
def test_copy_equals_kit_text(tmp_path, cell):
    name = kit.full_name(cell)
    [path] = assemble.assemble([cell], tmp_path)
    assert path == tmp_path / "netlist" / "cells" / f"{name}.sp"

    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == kit_subcircuit(name)
    assert lines[1].split()[:2] == [".subckt", name]


def test_copies_carry_no_multiplier(tmp_path):
    paths = assemble.assemble(assemble.CELLS, tmp_path)
    assert [path.name for path in paths] == ["sky130_fd_sc_hd__sdlclkp_1.sp", "sky130_fd_sc_hd__dlclkp_4.sp"]
    for path in paths:
        for line in path.read_text().splitlines():
            assert not re.search(r"(^|\s)m\s*=", line, re.I), f"{path.name}: {line}"


def test_ports_follow_kit_order():
    netlists = cell_netlists(["dlclkp_4"])
    body = netlists["sky130_fd_sc_hd__dlclkp_4"].split("\n", 1)[1]
    assert assemble.ports(body) == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


def test_hand_file_reads_each_subcircuit_whole():
    found = read_subcircuits(CASES / "two_cells.sp")
    assert sorted(found) == ["sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__sdlclkp_1"]
    assert found["sky130_fd_sc_hd__dlclkp_4"].splitlines() == [
        ".SUBCKT sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK",
        "X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 GCLK GATE VPWR VPB",
        "+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ENDS",
    ]
    assert found["sky130_fd_sc_hd__sdlclkp_1"].endswith(".ends\n")


# MISSING CELLS AND KIT FILES

@pytest.mark.parametrize("cells", [["sdlclkp_1", "nokit_cell"], ["nokit_cell", "dlclkp_4"]])
def test_missing_cell_writes_nothing(tmp_path, cells):
    with pytest.raises(AssemblyError, match="sky130_fd_sc_hd__nokit_cell is not in"):
        assemble.assemble(cells, tmp_path)
    assert files_under(tmp_path) == []


def test_missing_cell_in_hand_file():
    with pytest.raises(AssemblyError, match="nokit_cell"):
        cell_netlists(["dlclkp_4", "nokit_cell"], CASES / "two_cells.sp")


def test_empty_kit_folder_writes_nothing(tmp_path, monkeypatch):
    (tmp_path / "pdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(kit.KitError, match="sky130A not found"):
        assemble.assemble(assemble.CELLS, tmp_path / "build")
    assert files_under(tmp_path) == []


def test_kit_without_cell_netlist_writes_nothing(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(kit.KitError, match="is missing"):
        assemble.assemble(assemble.CELLS, tmp_path / "build")
    assert files_under(tmp_path) == []


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        assemble.assemble(assemble.CELLS, tmp_path)
    assert files_under(tmp_path) == []


def test_command_reports_missing_cell(tmp_path, capsys):
    assert assemble.main(["dlclkp_4", "nokit_cell", "--build", str(tmp_path)]) == 1
    assert "nokit_cell is not in" in capsys.readouterr().err
    assert files_under(tmp_path) == []


# GARBLED CELL FILES

@pytest.mark.parametrize("case, reason", [
    ("no_ends.sp", "sky130_fd_sc_hd__sdlclkp_1 has no .ends"),
    ("nested.sp", "sky130_fd_sc_hd__dlclkp_4 starts inside sky130_fd_sc_hd__sdlclkp_1"),
    ("twice.sp", "sky130_fd_sc_hd__dlclkp_4 is defined twice"),
    ("stray_ends.sp", ".ends outside any .subckt"),
    ("no_name.sp", ".subckt line without a name"),
])
def test_garbled_file_fails(case, reason):
    with pytest.raises(AssemblyError, match=re.escape(reason)):
        read_subcircuits(CASES / case)


@pytest.mark.parametrize("case", ["no_ends.sp", "nested.sp", "twice.sp", "stray_ends.sp", "no_name.sp"])
def test_garbled_kit_writes_nothing(tmp_path, fake_kit, case):
    fake_kit(case)
    with pytest.raises(AssemblyError):
        assemble.assemble(assemble.CELLS, tmp_path / "build")
    assert not (tmp_path / "build").exists()


def test_hand_kit_assembles(tmp_path, fake_kit):
    spice = fake_kit("two_cells.sp")
    paths = assemble.assemble(["dlclkp_4"], tmp_path / "build")
    assert [path.name for path in paths] == ["sky130_fd_sc_hd__dlclkp_4.sp"]
    assert paths[0].read_text().splitlines()[1:] == spice.read_text().splitlines()[1:6]
    assert files_under(tmp_path / "build") == paths
