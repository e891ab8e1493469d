import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from drubank import library
from drubank.corners import corner as find_corner, kit_header
from drubank.library import LibraryError
from drubank.liberty.writer import write_library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "scan_chain"
NETLIST = CASES / "scan_chain.v"
SCRIPT = ROOT / "sta" / "scan_chain.tcl"
COMMITTED_LIBRARY = ROOT / "lib" / "tt_027C_1v80" / "drubank_macros_tt_027C_1v80.lib"
CORNER = find_corner("tt_027C_1v80")
MACRO = "drubank_flop8"
LIBRARY_NAME = "drubank_scan_chain_test"
SO_WHEN = 'when : "GATE|SCE";'
SO_SDF_COND = "sdf_cond : \"GATE == 1'b1 || SCE == 1'b1\";"
TIME_LIMIT = 120  # seconds for one OpenSTA run


class StaError(RuntimeError):
    pass


class ReportError(ValueError):
    pass


# TEST LIBRARY

def write_test_library(path, committed=library.COMMITTED):
    values = library.values_path(committed, "macros", CORNER)
    if not values.is_file():
        raise LibraryError(f"{values} is missing")
    entries = library.read_values(values)
    names = [MACRO, *library.macro_groups(MACRO)]
    absent = [name for name in names if name not in entries]
    if absent:
        raise LibraryError(f"{values} has no {', '.join(absent)}")
    models, missed = library.macro_models({name: entries[name] for name in names}, CORNER)
    unlisted = [key for key, _ in missed if key not in library.pending_keys(library.PENDING)]
    if unlisted:
        raise LibraryError(f"committed {MACRO} parts missed their bound and are not in signoff/pending: {unlisted}")

    # timing alone, since the chain's reports read no power
    [model] = models
    for pin in model["pins"].values():
        pin.pop("internal_power", None)
    comment = f"Test library of the scan chain test: {MACRO} timing from the committed values of {CORNER.name}"
    return write_library(path, LIBRARY_NAME, kit_header(CORNER), models, comment)


def changed(source, destination, replacements):
    """A copy of the library with each line replaced, each found exactly as often as it is given."""
    text = Path(source).read_text()
    for old, new, count in replacements:
        if text.count(old) != count:
            raise LibraryError(f"{source} holds {old!r} {text.count(old)} times, not {count}")
        text = text.replace(old, new)
    Path(destination).write_text(text)
    return Path(destination)


# OPENSTA RUN

def run_chain(folder, liberty, mode):
    if shutil.which("sta") is None:
        raise StaError("sta is not on PATH")
    driver = Path(folder) / f"chain_{mode}.tcl"
    driver.write_text(f"set library {{{liberty}}}\nset netlist {{{NETLIST}}}\nset mode {mode}\n"
                      f"source {{{SCRIPT}}}\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(driver)], cwd=folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA ran past {TIME_LIMIT} s on {driver}") from None
    output = result.stdout + result.stderr
    flagged = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    if result.returncode != 0 or flagged:
        raise StaError(f"OpenSTA exited {result.returncode} on {driver}:\n{output}")
    return output


# REPORT PARSER

@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    path_type: str
    arrival: tuple  # (pin, edge) of each data path point
    required: tuple  # descriptions of the required time rows
    slack: float  # None where the path is unconstrained


_HEADING = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): (\S+)(?: \((.+)\))?")
_ROW = re.compile(r"\s*(-?\d+\.\d+)?\s+(-?\d+\.\d+)\s+([\^v] )?\s*(\S.*)")
_PIN = re.compile(r"(\S+) \((\w+)\)")
_SLACK = re.compile(r"slack \((MET|VIOLATED)\)")


def timed_path(report):
    """The one path of a report_checks run, or None where OpenSTA found none."""
    lines = [line.rstrip() for line in report.splitlines() if line.strip()]
    if lines == ["No paths found."]:
        return None
    if not lines:
        raise ReportError("the report is empty")

    headings, arrival, required = {}, [], []
    slack = None
    unconstrained = False
    section = arrival
    for line in lines:
        heading = _HEADING.fullmatch(line)
        row = _ROW.fullmatch(line)
        if heading:
            if heading[1] in headings:
                raise ReportError(f"the report holds more than one {heading[1]}: {line!r}")
            headings[heading[1]] = heading[2]
        elif re.fullmatch(r"\s*Delay\s+Time\s+Description", line) or re.fullmatch(r"-+", line):
            continue
        elif line.strip() == "(Path is unconstrained)":
            unconstrained = True
        elif row:
            _, time, edge, description = row.groups()
            if description == "data arrival time" and section is arrival:
                if not arrival:
                    raise ReportError(f"data arrival time with no path before it: {line!r}")
                section = required
            elif _SLACK.fullmatch(description):
                if slack is not None:
                    raise ReportError(f"the report holds more than one slack: {line!r}")
                slack = float(time)
            elif edge and _PIN.fullmatch(description):
                section.append((_PIN.fullmatch(description)[1], edge.strip()))
            else:
                section.append(description)
        else:
            raise ReportError(f"unparsed line: {line!r}")

    missing = [name for name in ("Startpoint", "Endpoint", "Path Type") if name not in headings]
    if missing:
        raise ReportError(f"the report has no {', '.join(missing)}")
    if section is arrival:
        raise ReportError("the report has no data arrival time")
    if unconstrained == (slack is not None):
        raise ReportError("the report gives neither exactly a slack nor an unconstrained path")
    if slack is not None and not math.isfinite(slack):
        raise ReportError(f"slack {slack} is not finite")
    pins = tuple(point for point in arrival if isinstance(point, tuple))
    return TimedPath(headings["Startpoint"], headings["Endpoint"], headings["Path Type"], pins,
                     tuple(point for point in required if isinstance(point, str)), slack)


# FIXTURES

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("scan_chain")


@pytest.fixture(scope="module")
def liberty(folder):
    return write_test_library(folder / f"{LIBRARY_NAME}.lib")


@pytest.fixture(scope="module")
def scan_report(folder, liberty):
    return run_chain(folder, liberty, "scan")


# SO TO SCD HOLD PATH

def test_library_carries_the_committed_arcs_and_scd_tables(liberty):
    text = liberty.read_text()
    assert text.count(SO_WHEN) == 1 and text.count(SO_SDF_COND) == 1
    assert text.count('when : "(GATE|SCE)&!TE_B";') == 8
    scd = text[text.index('pin ("SCD")'):text.index('pin ("SCE")')]
    assert scd.count("timing_type : hold_rising;") == 1 and scd.count("timing_type : setup_rising;") == 1
    assert scd.count('when : "SCE";') == 2 and scd.count("sdf_cond : \"SCE == 1'b1\";") == 2
    committed = COMMITTED_LIBRARY.read_text()
    committed_scd = committed[committed.index('pin ("SCD")', committed.index(f'cell ("{MACRO}")')):]
    tables = re.findall(r"values \(([^;]*)\);", scd)
    assert len(tables) == 4 and all(table in committed_scd for table in tables)


@pytest.mark.parametrize("mode", ["scan", "disabled"])
def test_hold_path_from_first_bank_through_so_to_second_scd(folder, liberty, mode):
    path = timed_path(run_chain(folder, liberty, mode))
    assert path is not None
    assert path.startpoint == "first" and path.endpoint == "second"
    assert path.path_type == "min"
    assert path.arrival[0] == ("first/CLK", "^")
    assert path.arrival[1][0] == "first/SO"  # the CLK to SO arc
    assert path.arrival[-1][0] == "second/SCD"
    assert len(path.arrival) == 3
    assert "library hold time" in path.required
    assert path.slack is not None and math.isfinite(path.slack)


@pytest.mark.parametrize("mode, when, sdf_cond", [
    ("scan", "GATE&!SCE", "GATE == 1'b1 && SCE == 1'b0"),
    ("disabled", "GATE&!SCE&!TE_B", "GATE == 1'b1 && SCE == 1'b0 && TE_B == 1'b0"),
])
def test_narrow_so_condition_loses_the_path(folder, liberty, mode, when, sdf_cond):
    narrow = changed(liberty, folder / f"narrow_{mode}.lib",
                     [(SO_WHEN, f'when : "{when}";', 1), (SO_SDF_COND, f'sdf_cond : "{sdf_cond}";', 1)])
    path = timed_path(run_chain(folder, narrow, mode))
    assert path is None or (path.slack is None and "first/CLK" not in [pin for pin, _ in path.arrival])


def test_hold_check_off_in_scan_mode_leaves_the_path_unconstrained(folder, liberty):
    off = changed(liberty, folder / "scd_off.lib",
                  [('when : "SCE";', 'when : "!SCE";', 2),
                   ("sdf_cond : \"SCE == 1'b1\";", "sdf_cond : \"SCE == 1'b0\";", 2)])
    path = timed_path(run_chain(folder, off, "scan"))
    assert path is not None and path.slack is None
    assert [pin for pin, _ in path.arrival] == ["first/CLK", "first/SO", "second/SCD"]


# FAILURES

def test_missing_liberty_fails(folder):
    with pytest.raises(StaError, match="cannot read file"):
        run_chain(folder, folder / "absent.lib", "scan")


def test_unknown_mode_fails(folder, liberty):
    with pytest.raises(StaError, match="mode shift is neither scan nor disabled"):
        run_chain(folder, liberty, "shift")


def test_missing_committed_values_fail(tmp_path):
    with pytest.raises(LibraryError, match="is missing"):
        write_test_library(tmp_path / "test.lib", committed=tmp_path / "lib")


def garbles(report):
    lines = report.splitlines()
    slack = next(k for k, line in enumerate(lines) if "slack (" in line)
    return {
        "empty": "",
        "cut before the slack": "\n".join(lines[:slack]),
        "slack unreadable": report.replace(lines[slack], lines[slack].replace(".", ",")),
        "no startpoint": "\n".join(line for line in lines if not line.startswith("Startpoint")),
        "two paths": report + report,
        "stray line": report + "\nsomething else\n",
        "no path and a path": "No paths found.\n" + report,
    }


@pytest.mark.parametrize("name", ["empty", "cut before the slack", "slack unreadable", "no startpoint",
                                  "two paths", "stray line", "no path and a path"])
def test_garbled_report_fails(scan_report, name):
    timed_path(scan_report)
    with pytest.raises(ReportError):
        timed_path(garbles(scan_report)[name])
