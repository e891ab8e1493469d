import os
import shutil
import subprocess
from pathlib import Path

import pytest


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", *parts)
    assert path.is_file(), f"kit file {path} is missing"
    return path


def kit_liberty():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture
def models():
    # decks read their model cards from the kit under PDK_ROOT, so the tests that fake ngspice still render real ones
    from drubank import kit
    return kit.models()


# TOOLS

def run_tool(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def opensta_report(folder, library, library_name, cells):
    """OpenSTA's report of the cells, after a read with no warning or error."""
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {library}\n" + "".join(f"report_lib_cell {library_name}/{cell}\n" for cell in cells))
    code, output = run_tool(["sta", "-no_init", "-exit", str(script)], folder)
    assert code == 0, output
    flagged = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not flagged, output
    return output


def yosys_reads(folder, library, cells):
    code, output = run_tool(["yosys", "-p", f"read_liberty -lib {library}"], folder)
    assert code == 0, output
    flagged = [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    assert not flagged, output
    assert f"Imported {cells} cell types from liberty file." in output, output
