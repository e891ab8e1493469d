import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

CONVERGENCE = ["timestep too small", "singular matrix", "transient solution failed", "simulation(s) aborted"]
ERRORS = re.compile(r"^\s*(error\b|.*\berror on line\b|.*\bunknown subckt\b|.*\bcould not find\b|.*\bno such vector\b|.*\bsyntax error\b|.*\bis not a valid \w+ instance line\b|.*\bundefined parameter\b|.*\bfatal error\b)", re.I)
MEASURE_ERROR = re.compile(r"^\s*error: measure\s+(\S+)|^\s*meas\w*\s+\w+\s+(\S+)\s.*\bfailed!", re.I)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=\s|$)", re.I)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I)
END_CONTROL = re.compile(r"^\s*\.endc\b", re.I)
LOAD_TIME = re.compile(r"^\s*Netlist loading time\s*=\s*(\S+)", re.I | re.M)
TOTAL_TIME = re.compile(r"^\s*Total (?:elapsed|CPU) time \(seconds\)\s*=\s*(\S+)", re.I | re.M)

FEWEST = 40  # trials a process carries before a round is split across workers
MOST = 100  # trials a process carries at most; ngspice keeps every trial's vectors until it exits


class RunError(RuntimeError):
    pass


@dataclass
class Job:
    deck: str
    required: list = field(default_factory=list)
    optional: list = field(default_factory=list)
    label: str = "deck"


@dataclass
class Batch:
    """Trials that share one netlist, so any of them can go into one process.

    render(trials) returns the deck for a list of trials, the measures of the
    trial at position k carrying the suffix _k."""
    render: Callable
    trials: list
    required: list = field(default_factory=list)
    optional: list = field(default_factory=list)
    label: str = "batch"


@dataclass
class Usage:
    load: float
    total: float


def included_files(deck):
    files = []
    for line in deck.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(2).strip("'\""))
            if not path.is_absolute():
                raise RunError(f"included file {path} is not an absolute path")
            if not path.is_file():
                raise RunError(f"included file {path} is missing")
            files.append(path)
    return files


_kit_digests = {}


def file_digest(path):
    # kit files do not change under a run, so their digests are taken once; every other file is read each time
    root = os.environ.get("PDK_ROOT")
    if not root or not path.resolve().is_relative_to(Path(root).resolve()):
        return hashlib.sha256(path.read_bytes()).hexdigest()
    if path not in _kit_digests:
        _kit_digests[path] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _kit_digests[path]


def cache_key(deck):
    # the title line names the deck, not the trial
    body = deck.split("\n", 1)[1] if "\n" in deck else ""
    digest = hashlib.sha256(body.encode())
    for path in included_files(deck):
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def with_usage(deck):
    lines = deck.split("\n")
    ends = [n for n, line in enumerate(lines) if END_CONTROL.match(line)]
    if not ends:
        raise RunError("deck has no .control section, so ngspice cannot report its model-load time")
    lines.insert(ends[-1], "rusage all")
    return "\n".join(lines)


def parse_usage(text, deck_path):
    load = LOAD_TIME.search(text)
    total = TOTAL_TIME.search(text)
    if not load or not total:
        missing = "model-load time" if not load else "total time"
        raise RunError(f"{deck_path}: ngspice printed no {missing}")
    try:
        usage = Usage(float(load.group(1)), float(total.group(1)))
    except ValueError:
        raise RunError(f"{deck_path}: unreadable time figures {load.group(1)!r}, {total.group(1)!r}") from None
    if not 0 <= usage.load <= usage.total:
        raise RunError(f"{deck_path}: model-load time {usage.load} s outside the total of {usage.total} s")
    return usage


def parse_log(text, job, deck_path):
    lowered = text.lower()
    for phrase in CONVERGENCE:
        if phrase in lowered:
            raise RunError(f"{deck_path}: convergence error ({phrase})")
    wanted = {name.lower(): name for name in list(job.required) + list(job.optional)}
    measures = {}
    failed = set()
    for line in text.splitlines():
        bad = MEASURE_ERROR.match(line)
        if bad:
            failed.add((bad.group(1) or bad.group(2)).lower())
            continue
        if ERRORS.match(line):
            raise RunError(f"{deck_path}: ngspice error: {line.strip()}")
        match = VALUE.match(line)
        if match and match.group(1).lower() in wanted:
            name = wanted[match.group(1).lower()]
            if name in measures:
                raise RunError(f"{deck_path}: measure {name} printed twice")
            measures[name] = float(match.group(2))
    for name in job.required:
        if name.lower() in failed:
            raise RunError(f"{deck_path}: required measure {name} failed")
        if name not in measures:
            raise RunError(f"{deck_path}: required measure {name} is missing")
    for name in job.optional:
        if name.lower() in failed:
            measures.pop(name, None)
    return measures


def simulate(job, folder, keep=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    log_path = folder / "ngspice.log"
    deck_path.write_text(with_usage(job.deck))
    # ngspice starts two OpenMP threads unless its own variable says otherwise
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    text = log_path.read_text(errors="replace")
    failed_copy = folder.parent / "failed" / f"{job.label}.sp"
    try:
        lowered = text.lower()
        for phrase in CONVERGENCE:
            if phrase in lowered:
                raise RunError(f"{deck_path}: convergence error ({phrase})")
        if process.returncode != 0:
            raise RunError(f"{deck_path}: ngspice exited with {process.returncode}")
        measures = parse_log(text, job, deck_path)
        usage = parse_usage(text, deck_path)
    except RunError as error:
        failed_copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(deck_path, failed_copy)
        shutil.copy(log_path, failed_copy.with_suffix(".log"))
        raise RunError(str(error).replace(str(deck_path), str(failed_copy))) from None
    if not keep:
        for raw in folder.glob("*.raw"):
            raw.unlink()
    return measures, usage


def process_sizes(misses, workers, fewest=FEWEST, most=MOST):
    """Trials per process for each batch of one round, by counts alone.

    A round is split over as many processes as there are workers, but never
    into processes of fewer than `fewest` trials nor of more than `most`, and
    every batch with a miss gets at least one process of its own."""
    total = sum(misses)
    if total == 0:
        return [[] for _ in misses]
    processes = max(1, min(workers, total // fewest), math.ceil(total / most))
    share = math.ceil(total / processes)
    sizes = []
    for count in misses:
        parts = math.ceil(count / share) if count else 0
        sizes.append([count // parts + (1 if n < count % parts else 0) for n in range(parts)])
    return sizes


@dataclass
class _Process:
    job: Job
    batch: int
    trials: list  # positions in the batch
    suffixed: bool


class Runner:
    def __init__(self, build="build", jobs=2, executor=None, keep=False):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.jobs = jobs
        self.executor = executor
        self.keep = keep
        self.started = 0  # ngspice processes
        self.simulated = 0  # trials run, cache hits not counted
        self.load_time = 0.0  # seconds, summed over processes
        self.ngspice_time = 0.0
        self.decks = []  # deck of every process started, in start order

    @property
    def load_share(self):
        return self.load_time / self.ngspice_time if self.ngspice_time else None

    # CACHE

    def _cached(self, key, required, optional):
        path = self.cache / f"{key}.json"
        if not path.is_file():
            return None
        entry = json.loads(path.read_text())
        measures = entry["measures"]
        asked = set(entry.get("names", measures))
        if all(name in measures for name in required) and all(name in asked for name in optional):
            return measures
        return None

    def _store(self, key, label, names, measures):
        self.cache.mkdir(parents=True, exist_ok=True)
        temporary = self.cache / f".{key}.tmp"
        entry = {"label": label, "names": list(names), "measures": measures}
        temporary.write_text(json.dumps(entry, indent=1, sort_keys=True))
        os.replace(temporary, self.cache / f"{key}.json")

    # ONE-OFF DECKS

    def run(self, jobs):
        """Each job is one deck of one trial, its measures named as printed."""
        batches = [Batch(lambda trials, deck=job.deck: deck, [job.deck], job.required, job.optional, job.label)
                   for job in jobs]
        return [results[0] for results in self._run(batches, suffixed=False)]

    # TRIALS

    def run_batches(self, batches):
        """Measures of every trial of every batch, as a list per batch."""
        return self._run(batches, suffixed=True)

    def _run(self, batches, suffixed):
        keys = [[cache_key(batch.render([trial])) for trial in batch.trials] for batch in batches]
        results = [[self._cached(key, batch.required, batch.optional) for key in batch_keys]
                   for batch, batch_keys in zip(batches, keys)]

        # a trial asked twice in one call runs once
        missing, seen = [], set()
        for b, batch_keys in enumerate(keys):
            missing.append([])
            for t, key in enumerate(batch_keys):
                if results[b][t] is None and key not in seen:
                    seen.add(key)
                    missing[b].append(t)
        if any(missing):
            self._simulate(batches, keys, missing, suffixed)
            for b, batch_keys in enumerate(keys):
                for t, key in enumerate(batch_keys):
                    if results[b][t] is None:
                        results[b][t] = self._cached(key, batches[b].required, batches[b].optional)
                        if results[b][t] is None:
                            raise RunError(f"{batches[b].label}: trial {t} has no cached measures after its run")
        return results

    def _simulate(self, batches, keys, missing, suffixed):
        processes = []
        for b, sizes in enumerate(process_sizes([len(m) for m in missing], self.jobs)):
            batch, start = batches[b], 0
            for size in sizes:
                positions = missing[b][start:start + size]
                start += size
                trials = [batch.trials[t] for t in positions]
                if suffixed:
                    required = [f"{name}_{k}" for k in range(size) for name in batch.required]
                    optional = [f"{name}_{k}" for k in range(size) for name in batch.optional]
                else:
                    required, optional = list(batch.required), list(batch.optional)
                label = f"{batch.label}-{len(processes)}" if suffixed else batch.label
                processes.append(_Process(Job(batch.render(trials), required, optional, label), b, positions,
                                          suffixed))
        self.simulated += sum(len(process.trials) for process in processes)

        # longest first, so the short ones fill in behind
        order = sorted(range(len(processes)), key=lambda n: -len(processes[n].trials))
        outcomes = self._start([processes[n].job for n in order])
        errors = []
        for n, outcome in zip(order, outcomes):
            if isinstance(outcome, Exception):
                errors.append(outcome)
                continue
            measures, usage = outcome
            self.load_time += usage.load
            self.ngspice_time += usage.total
            process = processes[n]
            batch = batches[process.batch]
            for k, t in enumerate(process.trials):
                if process.suffixed:
                    own = {name: measures[f"{name}_{k}"] for name in list(batch.required) + list(batch.optional)
                           if f"{name}_{k}" in measures}
                else:
                    own = measures
                self._store(keys[process.batch][t], batch.label, list(batch.required) + list(batch.optional), own)
        run_errors = [error for error in errors if isinstance(error, RunError)]
        if run_errors:
            raise RunError("; ".join(str(error) for error in run_errors))
        if errors:
            raise errors[0]

    def _start(self, jobs):
        self.started += len(jobs)
        self.decks.extend(job.deck for job in jobs)
        if self.executor is not None:
            futures = [self.executor.submit(simulate, job, self.build / "run" / f"remote-{n}", self.keep)
                       for n, job in enumerate(jobs)]
            outcomes = [_capture(lambda future: future.result(), future) for future in futures]
        else:
            folders = queue.Queue()
            for n in range(self.jobs):
                folders.put(self.build / "run" / f"worker-{n}")

            def work(job):
                folder = folders.get()
                try:
                    return simulate(job, folder, self.keep)
                finally:
                    folders.put(folder)

            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                outcomes = list(pool.map(lambda job: _capture(work, job), jobs))
        return outcomes


def _capture(function, argument):
    try:
        return function(argument)
    except Exception as error:
        return error
