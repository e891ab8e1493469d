import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from drubank.functional import MACROS, SimulationError, expected

VERILOG = Path(__file__).resolve().parent.parent / "verilog"
LIBRARY = VERILOG.parent / "lib" / "tt_027C_1v80" / "drubank_macros_tt_027C_1v80.json"
MODELS = list(MACROS)
FLOPS = ["drubank_flop8", "drubank_flop8_ungated"]
GATED = ["drubank_flop8", "drubank_latch8"]
DEFINES = [[], ["-DUSE_POWER_PINS"]]
WRITTEN = 0b10110010
COMPLEMENT = 0b01001101


def q(value):
    return [str(value >> i & 1) for i in range(8)]


def step(macro, **values):
    inputs = MACROS[macro][0]
    return {port: values.get(port, 0) for port in inputs}


def cycle(macro, **values):
    low = step(macro, **values)
    return [low, {**low, "CLK": 1}, low]


def walk(macro, *changes):
    steps = [step(macro)]
    for change in changes:
        steps.append({**steps[-1], **change})
    return steps[1:]


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# TOOLS ACCEPT THE MODELS
@pytest.mark.parametrize("macro", MODELS)
def test_model_file(macro):
    lines = (VERILOG / f"{macro}.v").read_text().splitlines()
    assert re.fullmatch(r"// [A-Z][^.]*\.", lines[0])
    assert re.findall(r"^module (\w+)", "\n".join(lines), re.M) == [macro]


@pytest.mark.parametrize("defines", DEFINES)
@pytest.mark.parametrize("macro", MODELS)
def test_iverilog_compiles(macro, defines, tmp_path):
    run(["iverilog", "-g2005", *defines, "-o", str(tmp_path / "model.vvp"), str(VERILOG / f"{macro}.v")], tmp_path)


@pytest.mark.parametrize("defines", DEFINES)
@pytest.mark.parametrize("macro", MODELS)
def test_yosys_reads(macro, defines, tmp_path):
    script = f"read_verilog {' '.join(defines)} {VERILOG / f'{macro}.v'}; proc; check -assert"
    run(["yosys", "-q", "-p", script], tmp_path)


@pytest.mark.parametrize("defines", DEFINES)
@pytest.mark.parametrize("macro", MODELS)
def test_verilator_lints(macro, defines, tmp_path):
    run(["verilator", "--lint-only", *defines, str(VERILOG / f"{macro}.v")], tmp_path)


# SPECIFY DELAYS
def committed_worst(table, outputs):
    entry = json.loads(LIBRARY.read_text())["entries"]["drubank_flop8.CLK.rising_edge"]["arcs"]
    assert entry["index_1"][3] == pytest.approx(122e-12) and entry["index_2"][3] == pytest.approx(8.313e-15)
    return max(entry["tables"][output][table][3][3] for output in outputs) * 1e9


def test_flop8_specify_holds_the_worst_bit_at_the_middle_point():
    text = (VERILOG / "drubank_flop8.v").read_text()
    paths = dict((path, (float(rise), float(fall))) for path, rise, fall in
                 re.findall(r"^\s*\((CLK [*=]> \w+)\) = \(([\d.]+), ([\d.]+)\);", text, re.M))
    assert set(paths) == {"CLK *> Q", "CLK => SO"}
    for path, outputs in (("CLK *> Q", [f"q{i}" for i in range(8)]), ("CLK => SO", ["so"])):
        rise, fall = paths[path]
        assert rise == pytest.approx(committed_worst("cell_rise", outputs), abs=1e-4)
        assert fall == pytest.approx(committed_worst("cell_fall", outputs), abs=1e-4)


# EXPECTED VALUES
@pytest.mark.parametrize("macro", MODELS)
def test_state_starts_unknown(macro):
    result = expected(macro, [step(macro)])
    assert result[0]["Q"] == ["x"] * 8
    if macro in FLOPS:
        assert result[0]["SO"] == "x"


@pytest.mark.parametrize("macro", GATED)
def test_write_hold_and_write_complement(macro):
    steps = cycle(macro, GATE=1, D=WRITTEN)
    hold = []
    for value in [COMPLEMENT, 0xFF, 0x00]:
        hold += walk(macro, {"D": value}, {"CLK": 1}, {"D": value ^ 0xFF}, {"CLK": 0})
    steps += hold + cycle(macro, GATE=1, D=COMPLEMENT)
    result = expected(macro, steps)

    assert result[2]["Q"] == q(WRITTEN)
    for sample in result[3:3 + len(hold)]:
        assert sample["Q"] == q(WRITTEN)
    assert result[-1]["Q"] == q(COMPLEMENT)


@pytest.mark.parametrize("macro", GATED)
def test_gate_rising_while_clock_high_waits_for_the_next_cycle(macro):
    steps = cycle(macro, GATE=1, D=WRITTEN)
    steps += walk(macro, {"D": COMPLEMENT}, {"CLK": 1}, {"GATE": 1}, {"CLK": 0}, {"CLK": 1}, {"CLK": 0})
    result = expected(macro, steps)

    assert [sample["Q"] for sample in result[3:]] == [q(WRITTEN)] * 4 + [q(COMPLEMENT)] * 2


@pytest.mark.parametrize("macro", FLOPS)
def test_scan_shifts_toward_bit_7(macro):
    scan_in = [1, 1, 0, 1, 0, 0, 1, 0]
    steps = cycle(macro, GATE=1, D=WRITTEN)
    for bit in scan_in:
        steps += cycle(macro, SCE=1, SCD=bit, D=COMPLEMENT)
    result = expected(macro, steps)

    stored = [int(c) for c in q(WRITTEN)]
    assert result[2]["SO"] == str(stored[7])
    for k, bit in enumerate(scan_in):
        stored = [bit] + stored[:7]
        sample = result[3 * k + 5]
        assert sample["Q"] == [str(b) for b in stored]
        assert sample["SO"] == str(stored[7])
    assert result[-1]["Q"] == [str(b) for b in reversed(scan_in)]


def test_latch_transparent_while_clock_high():
    steps = walk("drubank_latch8", {"GATE": 1, "D": COMPLEMENT}, {"CLK": 1}, {"D": WRITTEN}, {"GATE": 0}, {"D": 0x0F}, {"CLK": 0}, {"D": 0xF0})
    result = expected("drubank_latch8", steps)

    assert result[0]["Q"] == ["x"] * 8
    assert [sample["Q"] for sample in result[1:]] == [q(COMPLEMENT), q(WRITTEN), q(WRITTEN), q(0x0F), q(0x0F), q(0x0F)]


def test_ungated_latch_transparent_while_clock_high():
    steps = walk("drubank_latch8_ungated", {"D": WRITTEN}, {"CLK": 1}, {"D": COMPLEMENT}, {"CLK": 0}, {"D": 0xFF})
    result = expected("drubank_latch8_ungated", steps)

    assert result[0]["Q"] == ["x"] * 8
    assert [sample["Q"] for sample in result[1:]] == [q(WRITTEN), q(COMPLEMENT), q(COMPLEMENT), q(COMPLEMENT)]


@pytest.mark.parametrize("macro", ["drubank_flop8_ungated", "drubank_latch8_ungated"])
def test_ungated_twin_loads_every_cycle(macro):
    words = [WRITTEN, COMPLEMENT, 0xFF, 0x00]
    steps = []
    for value in words:
        steps += cycle(macro, D=value)
    result = expected(macro, steps)

    assert [result[3 * k + 2]["Q"] for k in range(len(words))] == [q(value) for value in words]


@pytest.mark.parametrize("macro", MODELS)
def test_outputs_float_while_te_b_high(macro):
    steps = cycle(macro, GATE=1, D=WRITTEN)
    steps.append({**steps[-1], "TE_B": 1})
    result = expected(macro, steps)

    assert result[-1]["Q"] == ["z"] * 8
    if macro in FLOPS:
        assert result[-1]["SO"] == "1"


# THE TEST OF THE TEST
@pytest.mark.parametrize("macro", MODELS)
def test_model_with_swapped_d_bits_differs(macro, tmp_path):
    text = (VERILOG / f"{macro}.v").read_text()
    load = ": D;" if macro in FLOPS else "stored <= D;"
    assert text.count(load) == 1
    swapped = load.replace("D;", "{D[7:2], D[0], D[1]};")
    (tmp_path / f"{macro}.v").write_text(text.replace(load, swapped))
    steps = cycle(macro, GATE=1, D=WRITTEN)

    assert expected(macro, steps) != expected(macro, steps, verilog_folder=tmp_path)


# REJECTED CALLS
def test_unknown_macro():
    with pytest.raises(ValueError, match="unknown macro"):
        expected("drubank_flop9", [step("drubank_flop8")])


def test_step_missing_a_port():
    low = step("drubank_flop8")
    del low["SCD"]
    with pytest.raises(ValueError, match="missing ports \\['SCD'\\]"):
        expected("drubank_flop8", [low])


def test_step_with_an_unknown_port():
    with pytest.raises(ValueError, match="unknown ports \\['GATE'\\]"):
        expected("drubank_latch8_ungated", [{**step("drubank_latch8_ungated"), "GATE": 1}])


@pytest.mark.parametrize("port, value", [("D", 256), ("D", -1), ("CLK", 2), ("TE_B", -1), ("GATE", "1")])
def test_value_out_of_range(port, value):
    with pytest.raises(ValueError, match=f"{port} = "):
        expected("drubank_flop8", [step("drubank_flop8", **{port: value})])


def test_largest_values_are_accepted():
    result = expected("drubank_flop8", cycle("drubank_flop8", GATE=1, D=255, SCD=1, TE_B=0))
    assert result[-1]["Q"] == ["1"] * 8


def test_no_steps():
    with pytest.raises(ValueError, match="no steps"):
        expected("drubank_flop8", [])


def test_clock_edge_with_another_change():
    low = step("drubank_flop8", GATE=1)
    with pytest.raises(ValueError, match="step 1: D change with the CLK edge"):
        expected("drubank_flop8", [low, {**low, "CLK": 1, "D": 1}])


def test_garbled_model_fails_to_compile(tmp_path):
    text = (VERILOG / "drubank_flop8.v").read_text()
    (tmp_path / "drubank_flop8.v").write_text(text.replace("endmodule", ""))
    with pytest.raises(SimulationError, match="iverilog failed"):
        expected("drubank_flop8", [step("drubank_flop8")], verilog_folder=tmp_path)


def test_missing_model(tmp_path):
    with pytest.raises(SimulationError, match="is missing"):
        expected("drubank_latch8", [step("drubank_latch8")], verilog_folder=tmp_path)


def bin_folder(tmp_path, monkeypatch, keep):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in keep:
        (folder / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(folder))
    return folder


@pytest.mark.parametrize("tool, other", [("iverilog", "vvp"), ("vvp", "iverilog")])
def test_missing_simulator(tool, other, tmp_path, monkeypatch):
    bin_folder(tmp_path, monkeypatch, [other])
    with pytest.raises(SimulationError, match=f"{tool} is not on PATH"):
        expected("drubank_flop8", [step("drubank_flop8")])


def test_vvp_failing(tmp_path, monkeypatch):
    vvp = bin_folder(tmp_path, monkeypatch, ["iverilog"]) / "vvp"
    vvp.write_text("#!/bin/sh\necho 'stand-in vvp' >&2\nexit 3\n")
    vvp.chmod(0o755)
    with pytest.raises(SimulationError, match="vvp failed with code 3"):
        expected("drubank_flop8", [step("drubank_flop8")])


def test_simulation_stopping_early(tmp_path):
    text = (VERILOG / "drubank_flop8.v").read_text()
    (tmp_path / "drubank_flop8.v").write_text(text.replace("endmodule", "initial $finish;\n\nendmodule"))
    with pytest.raises(SimulationError, match="vvp printed 0 of 2 steps"):
        expected("drubank_flop8", walk("drubank_flop8", {}, {"D": 1}), verilog_folder=tmp_path)
