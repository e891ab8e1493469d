import shutil
import subprocess
import threading
from pathlib import Path

import pytest

from drubank import runner
from drubank.runner import Job, Runner, RunError, cache_key, parse_log

CASES = Path(__file__).parent / "cases" / "runner"


def case(name):
    return (CASES / f"{name}.sp").read_text()


def source(volts):
    return f"""* source at {volts} V
v1 in 0 {volts}
r1 in 0 1k

.control
tran 10p 1n
meas tran vin FIND v(in) AT=0.5n
.endc
.end
"""


def failed_log(build, label):
    return (Path(build) / "run" / "failed" / f"{label}.log").read_text()


class Calls(list):
    shared = None  # folders that two runs used at once


@pytest.fixture
def processes(monkeypatch):
    real = subprocess.run
    calls = Calls()
    calls.shared = []
    busy = set()
    lock = threading.Lock()

    def record(command, **options):
        folder = Path(options["cwd"])
        with lock:
            calls.append(options)
            if folder in busy:
                calls.shared.append(folder)
            busy.add(folder)
        try:
            return real(command, **options)
        finally:
            with lock:
                busy.discard(folder)

    monkeypatch.setattr(runner.subprocess, "run", record)
    return calls


# CACHE

def test_cache_hit_starts_no_process(tmp_path, monkeypatch):
    job = Job(source(1.25), ["vin"])
    first = Runner(tmp_path).run([job])
    assert first == [{"vin": 1.25}]
    shutil.rmtree(tmp_path / "run")

    def refuse(*args, **options):
        raise AssertionError("ngspice started on a cache hit")

    monkeypatch.setattr(runner.subprocess, "run", refuse)
    again = Runner(tmp_path)
    assert again.run([job]) == first
    assert again.started == 0
    assert not (tmp_path / "run").exists()


def test_changed_include_misses_cache(tmp_path):
    included = tmp_path / "source.sp"
    included.write_text("v1 in 0 1\n")
    deck = source(1).replace("v1 in 0 1\n", f".include {included}\n")
    job = Job(deck, ["vin"])
    simulator = Runner(tmp_path)
    assert simulator.run([job]) == [{"vin": 1.0}]

    included.write_text("v1 in 0 2\n")
    assert simulator.run([job]) == [{"vin": 2.0}]
    assert simulator.started == 2


def test_cache_hit_needs_every_asked_name(tmp_path):
    simulator = Runner(tmp_path)
    simulator.run([Job(case("rc"), ["vout"])])
    assert set(simulator.run([Job(case("rc"), ["vout", "vin"])])[0]) == {"vout", "vin"}
    assert simulator.started == 2

    assert set(simulator.run([Job(case("rc"), ["vout"])])[0]) == {"vout", "vin"}
    assert simulator.started == 2
    assert set(simulator.run([Job(case("rc"), ["vout"], ["never"])])[0]) == {"vout"}
    assert simulator.started == 3


@pytest.mark.parametrize("line, reason", [(".include source.sp", "not an absolute path"),
                                          (".include {folder}/absent.sp", "missing")])
def test_bad_include_fails_before_any_run(tmp_path, line, reason):
    deck = source(1).replace("v1 in 0 1\n", line.format(folder=tmp_path) + "\n")
    with pytest.raises(RunError, match=reason):
        Runner(tmp_path).run([Job(deck, ["vin"])])
    assert list(tmp_path.iterdir()) == []


def test_failed_run_is_not_cached(tmp_path):
    good = Job(source(1), ["vin"], label="good")
    bad = Job(case("rc"), ["never"], label="bad")
    with pytest.raises(RunError, match="never"):
        Runner(tmp_path).run([bad, good])
    assert [path.name for path in (tmp_path / "cache").iterdir()] == [f"{cache_key(good.deck)}.json"]


# MEASURES

def test_missing_required_measure_fails(tmp_path):
    with pytest.raises(RunError, match="absent is missing") as error:
        Runner(tmp_path).run([Job(case("rc"), ["vout", "absent"], label="rc")])
    assert str(tmp_path / "run" / "failed" / "rc.sp") in str(error.value)
    assert (tmp_path / "run" / "failed" / "rc.sp").read_text() == case("rc")


def test_failed_required_measure_fails(tmp_path):
    with pytest.raises(RunError, match="never failed"):
        Runner(tmp_path).run([Job(case("rc"), ["vout", "never"])])


def test_optional_measure_may_be_absent(tmp_path):
    [result] = Runner(tmp_path).run([Job(case("rc"), ["vout"], ["vin", "never"])])
    assert sorted(result) == ["vin", "vout"]
    assert result["vin"] == 1.0


def test_duplicate_measure_fails(tmp_path):
    with pytest.raises(RunError, match="vout printed twice"):
        Runner(tmp_path).run([Job(case("twice"), ["vout"])])


# NGSPICE FAILURES

@pytest.mark.parametrize("name, reason", [("dropped_line", "not a valid resistor instance line"),
                                          ("unknown_subckt", "exited with 1"),
                                          ("unknown_model", "exited with 1")])
def test_garbled_deck_fails(tmp_path, name, reason):
    job = Job(case(name), ["vout"], label=name)
    with pytest.raises(RunError, match=reason) as error:
        Runner(tmp_path).run([job])
    assert str(tmp_path / "run" / "failed" / f"{name}.sp") in str(error.value)

    # the log alone must fail too, whatever the exit status
    with pytest.raises(RunError):
        parse_log(failed_log(tmp_path, name), job, "deck.sp")


@pytest.mark.parametrize("line", ["Warning: singular matrix:  check node a",
                                  "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded."])
def test_convergence_error_fails(line):
    text = f"{line}\nvout                =  9.685288e-01\n"
    with pytest.raises(RunError, match=r"deck\.sp: convergence error"):
        parse_log(text, Job("", ["vout"]), "deck.sp")


def test_source_loop_fails_to_converge(tmp_path):
    with pytest.raises(RunError, match="source_loop"):
        Runner(tmp_path).run([Job(case("source_loop"), ["vin"], label="source_loop")])
    assert "timestep too small" in failed_log(tmp_path, "source_loop")


def test_nonzero_exit_fails(tmp_path):
    job = Job(case("quit"), ["vout"], label="quit")
    with pytest.raises(RunError, match="exited with 3"):
        Runner(tmp_path).run([job])
    assert set(parse_log(failed_log(tmp_path, "quit"), job, "deck.sp")) == {"vout"}


# WORKERS

def test_workers_own_folders(tmp_path, processes):
    volts = [4, 1, 3, 2]
    results = Runner(tmp_path, jobs=2).run([Job(source(v), ["vin"]) for v in volts])
    assert results == [{"vin": float(v)} for v in volts]

    workers = {tmp_path / "run" / "worker-0", tmp_path / "run" / "worker-1"}
    assert len(processes) == 4
    assert {Path(call["cwd"]) for call in processes} <= workers
    assert set((tmp_path / "run").iterdir()) <= workers
    assert processes.shared == []


def test_ngspice_runs_single_threaded(tmp_path, processes, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    Runner(tmp_path, jobs=2).run([Job(source(v), ["vin"]) for v in (1, 2)])
    assert [call["env"]["OMP_NUM_THREADS"] for call in processes] == ["1", "1"]
