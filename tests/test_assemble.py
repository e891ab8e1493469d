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


# BANKS

PORTS = {
    "drubank_flop8": ["CLK", "GATE", "SCE", "SCD", *[f"D[{i}]" for i in range(7, -1, -1)], "TE_B",
                      *[f"Q[{i}]" for i in range(7, -1, -1)], "SO", "VPWR", "VGND", "VPB", "VNB"],
    "drubank_latch8": ["CLK", "GATE", *[f"D[{i}]" for i in range(7, -1, -1)], "TE_B",
                       *[f"Q[{i}]" for i in range(7, -1, -1)], "VPWR", "VGND", "VPB", "VNB"],
    "drubank_flop8_ungated": ["CLK", "SCE", "SCD", *[f"D[{i}]" for i in range(7, -1, -1)], "TE_B",
                              *[f"Q[{i}]" for i in range(7, -1, -1)], "SO", "VPWR", "VGND", "VPB", "VNB"],
    "drubank_latch8_ungated": ["CLK", *[f"D[{i}]" for i in range(7, -1, -1)], "TE_B",
                               *[f"Q[{i}]" for i in range(7, -1, -1)], "VPWR", "VGND", "VPB", "VNB"],
}
USES = {
    "drubank_flop8": {"sdlclkp_1": 1, "clkbuf_8": 1, "sdfxtp_1": 8, "ebufn_2": 9},
    "drubank_latch8": {"dlclkp_4": 1, "clkbuf_8": 1, "dlxtp_1": 8, "ebufn_2": 8},
    "drubank_flop8_ungated": {"clkbuf_8": 1, "sdfxtp_1": 8, "ebufn_2": 9},
    "drubank_latch8_ungated": {"clkbuf_8": 1, "dlxtp_1": 8, "ebufn_2": 8},
}


def instances(bank):
    return [line.split() for line in bank.splitlines() if line.lower().startswith("x")]


@pytest.fixture(scope="module")
def macro_files(tmp_path_factory):
    build = tmp_path_factory.mktemp("macros")
    paths = assemble.assemble_macros(assemble.MACROS, build)
    return {path.stem: path for path in paths}


@pytest.mark.parametrize("macro", assemble.MACROS)
def test_bank_ports_follow_the_port_table(macro_files, macro):
    found = read_subcircuits(macro_files[macro])
    assert assemble.ports(found[macro]) == PORTS[macro]
    assert macro_files[macro].parent.name == "macros"


@pytest.mark.parametrize("macro", assemble.MACROS)
def test_each_cell_instanced_once_per_use(macro_files, macro):
    bank = read_subcircuits(macro_files[macro])[macro]
    cells = [words[-1].removeprefix("sky130_fd_sc_hd__") for words in instances(bank)]
    assert {cell: cells.count(cell) for cell in cells} == USES[macro]
    for line in macro_files[macro].read_text().splitlines():
        assert not re.search(r"(^|\s)m\s*=", line, re.I), line


@pytest.mark.parametrize("macro", assemble.MACROS)
def test_macro_file_holds_a_copy_of_each_cell_it_uses(macro_files, macro):
    found = read_subcircuits(macro_files[macro])
    assert sorted(found) == sorted([macro] + [kit.full_name(cell) for cell in USES[macro]])
    for cell in USES[macro]:
        name = kit.full_name(cell)
        assert found[name].splitlines() == kit_subcircuit(name)


def test_scan_chain_runs_from_bit_0_to_bit_7(macro_files):
    bank = read_subcircuits(macro_files["drubank_flop8"])["drubank_flop8"]
    ports = assemble.ports(kit_subcircuit("sky130_fd_sc_hd__sdfxtp_1")[0] + "\n")
    flops = {words[0]: dict(zip(ports, words[1:-1])) for words in instances(bank) if words[-1].endswith("sdfxtp_1")}
    assert flops["xflop0"]["SCD"] == "SCD"
    for i in range(1, 8):
        assert flops[f"xflop{i}"]["SCD"] == flops[f"xflop{i - 1}"]["Q"]
    assert len({flop["Q"] for flop in flops.values()}) == 8


def test_scan_out_has_its_own_enabled_driver(macro_files):
    bank = read_subcircuits(macro_files["drubank_flop8"])["drubank_flop8"]
    ports = assemble.ports(kit_subcircuit("sky130_fd_sc_hd__ebufn_2")[0] + "\n")
    drivers = [dict(zip(ports, words[1:-1])) for words in instances(bank) if words[-1].endswith("ebufn_2")]
    [scan] = [driver for driver in drivers if driver["Z"] == "SO"]
    [bit7] = [driver for driver in drivers if driver["Z"] == "Q[7]"]
    assert scan["TE_B"] == "VGND"
    assert scan["A"] == bit7["A"]
    assert bit7["TE_B"] == "TE_B"


def test_verification_netlist_drops_the_copies():
    text = assemble.macro_netlist("drubank_latch8", copies=False)
    assert list(assemble.read_subcircuits_text(text, "test")) == ["drubank_latch8"]


def test_copies_are_made_per_macro_and_leave_the_kit_alone(tmp_path, monkeypatch):
    spice = kit.cell_spice()
    before = spice.read_bytes()
    original = assemble.copy

    def longer(name, library, source):
        text = original(name, library, source)
        return text.replace("l=150000u", "l=300000u") if name.endswith("sdlclkp_1") else text

    monkeypatch.setattr(assemble, "copy", longer)
    [path] = assemble.assemble_macros(["drubank_flop8"], tmp_path)
    found = read_subcircuits(path)
    assert "l=300000u" in found["sky130_fd_sc_hd__sdlclkp_1"]
    assert "l=300000u" not in found["sky130_fd_sc_hd__sdfxtp_1"]
    assert spice.read_bytes() == before


# BANK ERRORS

def bad_templates(tmp_path, macro, old, new):
    folder = tmp_path / "banks"
    shutil.copytree(assemble.BANKS, folder)
    path = folder / f"{macro}.sp"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


def test_unknown_macro_writes_nothing(tmp_path):
    with pytest.raises(AssemblyError, match="unknown macro nokit_bank; the macros are drubank_flop8"):
        assemble.assemble_macros(["drubank_flop8", "nokit_bank"], tmp_path)
    assert files_under(tmp_path) == []


def test_missing_cell_in_kit_writes_nothing(tmp_path, fake_kit):
    fake_kit("two_cells.sp")
    with pytest.raises(AssemblyError, match="drubank_latch8: cell sky130_fd_sc_hd__clkbuf_8 is not in"):
        assemble.assemble_macros(["drubank_latch8"], tmp_path / "build")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("old, new, reason", [
    ('A="gclk", X="clock"', 'A="gclk", Y="clock"', "instance spine names Y, which sky130_fd_sc_hd__clkbuf_8 lacks"),
    ('A="gclk", X="clock"', 'A="gclk"', "instance spine leaves X of sky130_fd_sc_hd__clkbuf_8 unconnected"),
    ('"scanout"', '"driver7"', "instance name driver7 is used twice"),
    ("SO VPWR", "SO SPARE VPWR", "port SPARE reaches no instance"),
    ("SO VPWR", "SO SO VPWR", "lists port SO twice"),
    (".ends drubank_flop8", ".ends drubank_flop8\n.subckt extra A\n.ends", "defines drubank_flop8, extra"),
    ('"sdlclkp_1"', '"nokit_gate"', "cell sky130_fd_sc_hd__nokit_gate is not in"),
    ("{{ instance(", "{{ instanc(", "bank template drubank_flop8: 'instanc' is undefined"),
])
def test_bad_template_writes_nothing(tmp_path, old, new, reason):
    folder = bad_templates(tmp_path, "drubank_flop8", old, new)
    with pytest.raises(AssemblyError, match=re.escape(reason)):
        assemble.assemble_macros(["drubank_latch8", "drubank_flop8"], tmp_path / "build", folder)
    assert not (tmp_path / "build").exists()


def test_missing_template_fails(tmp_path):
    with pytest.raises(AssemblyError, match="bank template .*drubank_latch8.sp is missing"):
        assemble.assemble_macros(["drubank_latch8"], tmp_path / "build", tmp_path)
    assert not (tmp_path / "build").exists()


def test_command_assembles_macros(tmp_path, capsys):
    assert assemble.main(["dlclkp_4", "--macros", "drubank_latch8", "--build", str(tmp_path)]) == 0
    assert sorted(path.name for path in files_under(tmp_path)) == ["drubank_latch8.sp", "sky130_fd_sc_hd__dlclkp_4.sp"]
    assert assemble.main(["--macros", "nokit_bank", "--build", str(tmp_path / "other")]) == 1
    assert "unknown macro nokit_bank" in capsys.readouterr().err
