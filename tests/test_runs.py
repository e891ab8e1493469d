import argparse
import csv

import pytest

from drubank import runs
from drubank.corners import corner
from drubank.runner import Runner

CORNER = corner("tt_027C_1v80")
ARGS = argparse.Namespace(cells=["sdlclkp_1", "dlclkp_4"], macros=["drubank_flop8", "drubank_latch8"], jobs=2)
OLD_COLUMNS = ["run", "command", "commit", "corner", "cores", "cpu_s"]


def measured_runner(build, started, load, total):
    runner = Runner(build)
    runner.started, runner.load_time, runner.ngspice_time = started, load, total
    return runner


def read_runs(build):
    with open(build / "runs.csv", newline="") as handle:
        return list(csv.reader(handle))


def test_run_record_holds_process_count_and_load_share(tmp_path):
    runs.record_run(ARGS, CORNER, tmp_path, "abc123", measured_runner(tmp_path, 7, 25.0, 200.0))
    header, row = read_runs(tmp_path)
    assert header == OLD_COLUMNS + ["processes", "load_share_pct"]
    assert row[0] == "abc123" and row[-2:] == ["7", "12.5"]


def test_old_rows_are_marked_not_measured(tmp_path):
    old = ["65b2dc0dadb1", "drubank characterise", "431424d", CORNER.name, "2", "285"]
    with open(tmp_path / "runs.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([OLD_COLUMNS, old])
    runs.record_run(ARGS, CORNER, tmp_path, "abc123", measured_runner(tmp_path, 3, 1.0, 4.0))
    header, first, second = read_runs(tmp_path)
    assert first == old + ["not measured", "not measured"]
    assert second[-2:] == ["3", "25.0"]


def test_run_without_process_has_no_load_share(tmp_path):
    runs.record_run(ARGS, CORNER, tmp_path, "abc123", measured_runner(tmp_path, 0, 0.0, 0.0))
    assert read_runs(tmp_path)[1][-2:] == ["0", "not measured"]


def test_run_record_with_other_columns_fails(tmp_path):
    (tmp_path / "runs.csv").write_text("run,when\nabc,today\n")
    with pytest.raises(RuntimeError, match="has the columns run, when"):
        runs.record_run(ARGS, CORNER, tmp_path, "abc123", measured_runner(tmp_path, 1, 1.0, 4.0))
    assert (tmp_path / "runs.csv").read_text() == "run,when\nabc,today\n"


def test_run_record_names_the_macros(tmp_path):
    runs.record_run(ARGS, CORNER, tmp_path, "abc123 def456", measured_runner(tmp_path, 2, 1.0, 40.0))
    row = read_runs(tmp_path)[1]
    assert row[0] == "abc123 def456"
    assert row[1] == ("drubank characterise --corner tt_027C_1v80 --cells sdlclkp_1 dlclkp_4 "
                      "--macros drubank_flop8 drubank_latch8 --jobs 2")
