import shutil
import string
import subprocess
import threading
from pathlib import Path

import pytest

from drubank import models, runner
from drubank.runner import FEWEST, MOST, Batch, Job, Runner, RunError, cache_key, parse_log, parse_usage, process_sizes, with_usage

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
    assert (tmp_path / "run" / "failed" / "rc.sp").read_text() == with_usage(case("rc"))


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


def test_parameter_of_a_dropped_model_file_fails(tmp_path):
    # mrcn is kept in models_resistors.spice, but rcn is set in the dropped rescap/res_typical__cap_typical.spice
    deck = string.Template(case("mrcn")).substitute(models="\n".join(models.kept("tt").cards))
    job = Job(deck, ["iin"], label="mrcn")
    with pytest.raises(RunError, match="mrcn"):
        Runner(tmp_path).run([job])
    with pytest.raises(RunError, match=r"ngspice error: Undefined parameter \[rcn\]"):
        parse_log(failed_log(tmp_path, "mrcn"), job, "deck.sp")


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


# TRIALS

def levels(trials, title="* source levels"):
    lines = [title, "v1 in 0 0", "r1 in 0 1k", "", ".control"]
    for k, volts in enumerate(trials):
        lines += [f"* TRIAL {k}: {volts} V", f"alter v1 dc = {volts}", "tran 10p 1n", f"meas tran vin_{k} FIND v(in) AT=0.5n"]
    return "\n".join(lines + [".endc", ".end", ""])


def batch(trials, title="* source levels"):
    return Batch(lambda chosen: levels(chosen, title), list(trials), ["vin"], label="levels")


@pytest.fixture
def stand_in(monkeypatch):
    """Answers each trial with its source level and reports 2.5 s of model load in 4 s."""
    decks = []

    def run(command, cwd, stdout, **options):
        deck = (Path(cwd) / command[-1]).read_text()
        decks.append(deck)
        volts = None
        for line in deck.splitlines():
            if line.startswith("alter v1 dc = "):
                volts = line.split()[-1]
            elif line.startswith("meas tran "):
                stdout.write(f"{line.split()[2]} = {float(volts):e}\n")
        if "rusage all" in deck.splitlines():
            stdout.write("Total elapsed time (seconds) = 4.000 \nNetlist loading time = 2.5\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(runner.subprocess, "run", run)
    return decks


def refuse(monkeypatch):
    def run(*args, **options):
        raise AssertionError("ngspice started for a trial already run")
    monkeypatch.setattr(runner.subprocess, "run", run)


def test_key_ignores_title_and_position(tmp_path, monkeypatch):
    assert cache_key(levels([2])) == cache_key(levels([2], "* another title"))
    assert cache_key(levels([2])) != cache_key(levels([3]))

    Runner(tmp_path).run_batches([batch([1, 2])])
    refuse(monkeypatch)
    again = Runner(tmp_path)
    assert again.run_batches([batch([2], "* another title")]) == [[{"vin": 2.0}]]
    assert again.started == 0


def test_process_deck_holds_only_misses(tmp_path):
    Runner(tmp_path).run_batches([batch([1, 2])])
    simulator = Runner(tmp_path)
    assert simulator.run_batches([batch([3, 1, 4, 2])]) == [[{"vin": v} for v in (3.0, 1.0, 4.0, 2.0)]]
    assert simulator.started == 1
    assert simulator.simulated == 2
    [deck] = simulator.decks
    assert [line for line in deck.splitlines() if line.startswith(("alter", "meas"))] == [
        "alter v1 dc = 3", "meas tran vin_0 FIND v(in) AT=0.5n", "alter v1 dc = 4", "meas tran vin_1 FIND v(in) AT=0.5n"]


def test_trial_asked_twice_runs_once(tmp_path):
    simulator = Runner(tmp_path)
    assert simulator.run_batches([batch([5, 5]), batch([5])]) == [[{"vin": 5.0}] * 2, [{"vin": 5.0}]]
    assert simulator.simulated == 1


def test_rerun_with_other_grouping_and_workers_starts_no_process(tmp_path, monkeypatch):
    volts = [1, 2, 3, 4, 5]
    first = Runner(tmp_path, jobs=1)
    assert first.run_batches([batch(volts)]) == [[{"vin": float(v)} for v in volts]]
    assert first.started == 1

    refuse(monkeypatch)
    again = Runner(tmp_path, jobs=3)
    assert again.run_batches([batch([4, 2]), batch([5, 1, 3], "* the rest")]) == [
        [{"vin": 4.0}, {"vin": 2.0}], [{"vin": 5.0}, {"vin": 1.0}, {"vin": 3.0}]]
    assert again.started == 0
    assert not (tmp_path / "run" / "worker-2").exists()


# MODEL LOAD

def test_load_and_total_time_are_summed(tmp_path, stand_in):
    simulator = Runner(tmp_path, jobs=2)
    simulator.run_batches([batch(range(2 * FEWEST + 1))])
    assert simulator.started == 2
    assert (simulator.load_time, simulator.ngspice_time) == (5.0, 8.0)
    assert simulator.load_share == 0.625
    assert all(deck.splitlines()[-3:] == ["rusage all", ".endc", ".end"] for deck in stand_in)


def test_real_run_reports_its_load(tmp_path):
    simulator = Runner(tmp_path)
    simulator.run_batches([batch([1])])
    assert 0 <= simulator.load_time <= simulator.ngspice_time
    assert simulator.ngspice_time > 0


@pytest.mark.parametrize("log, reason", [
    ("Total elapsed time (seconds) = 4.000 \n", "no model-load time"),
    ("Netlist loading time = 2.5\n", "no total time"),
    ("Total elapsed time (seconds) = 4.000 \nNetlist loading time = 2.5.1\n", "unreadable time figures"),
    ("Total elapsed time (seconds) = 2.000 \nNetlist loading time = 2.5\n", "outside the total"),
])
def test_missing_or_garbled_load_figure_fails(log, reason):
    with pytest.raises(RunError, match=reason):
        parse_usage(log, "deck.sp")


def test_process_without_load_figure_fails(tmp_path):
    deck = levels([1]).replace(".endc", "quit 0\n.endc")
    with pytest.raises(RunError, match="printed no model-load time"):
        Runner(tmp_path).run_batches([Batch(lambda chosen: deck, [1], ["vin"], label="quits")])
    assert not (tmp_path / "cache").exists()


def test_deck_without_control_section_fails(tmp_path):
    deck = "* no control\nv1 in 0 1\nr1 in 0 1k\n.op\n.end\n"
    with pytest.raises(RunError, match="no .control section"):
        Runner(tmp_path).run([Job(deck, [])])


# PROCESS SIZES

def test_odd_round_keeps_both_workers_busy():
    assert process_sizes([2 * FEWEST + 1], 2) == [[FEWEST + 1, FEWEST]]


def test_round_just_short_of_two_processes_stays_whole():
    assert process_sizes([2 * FEWEST - 1], 2) == [[2 * FEWEST - 1]]
    assert process_sizes([2 * FEWEST], 2) == [[FEWEST, FEWEST]]


def test_round_past_the_most_a_process_carries_is_split():
    assert process_sizes([MOST], 1) == [[MOST]]
    assert process_sizes([MOST + 1], 1) == [[MOST // 2 + 1, MOST // 2]]
    assert all(size <= MOST for size in process_sizes([10 * MOST + 3], 2)[0])


@pytest.mark.parametrize("misses, sizes", [
    ([3 * FEWEST, FEWEST], [[3 * FEWEST // 2] * 2, [FEWEST]]),
    ([FEWEST, 3 * FEWEST], [[FEWEST], [3 * FEWEST // 2] * 2]),
    ([0, 5], [[], [5]]),
])
def test_every_batch_gets_its_own_process(misses, sizes):
    assert process_sizes(misses, 2) == sizes


def test_both_workers_run_at_once(tmp_path, monkeypatch):
    running = threading.Barrier(2, timeout=10)

    def run(command, cwd, stdout, **options):
        running.wait()  # breaks, and so fails the run, unless the second worker starts meanwhile
        deck = (Path(cwd) / command[-1]).read_text()
        for line in deck.splitlines():
            if line.startswith("meas tran "):
                stdout.write(f"{line.split()[2]} = 1.0\n")
        stdout.write("Total elapsed time (seconds) = 4.000 \nNetlist loading time = 2.5\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(runner.subprocess, "run", run)
    simulator = Runner(tmp_path, jobs=2)
    simulator.run_batches([batch(range(2 * FEWEST + 1))])
    assert simulator.started == 2
    assert {path.name for path in (tmp_path / "run").iterdir()} == {"worker-0", "worker-1"}


def test_only_kit_file_digests_are_kept(tmp_path, monkeypatch):
    kit_file = tmp_path / "pdk" / "models.spice"
    own_file = tmp_path / "own.spice"
    kit_file.parent.mkdir()
    kit_file.write_text("* first\n")
    own_file.write_text("* first\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit_before, own_before = runner.file_digest(kit_file), runner.file_digest(own_file)
    own_file.write_text("* second\n")
    assert runner.file_digest(own_file) != own_before
    assert runner.file_digest(kit_file) == kit_before
