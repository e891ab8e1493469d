import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

CONVERGENCE = ["timestep too small", "singular matrix", "transient solution failed", "simulation(s) aborted"]
ERRORS = re.compile(r"^\s*(error\b|.*\berror on line\b|.*\bunknown subckt\b|.*\bcould not find\b|.*\bno such vector\b|.*\bsyntax error\b|.*\bis not a valid \w+ instance line\b)", re.I)
MEASURE_ERROR = re.compile(r"^\s*error: measure\s+(\S+)|^\s*meas\w*\s+\w+\s+(\S+)\s.*\bfailed!", re.I)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=\s|$)", re.I)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I)


class RunError(RuntimeError):
    pass


@dataclass
class Job:
    deck: str
    required: list = field(default_factory=list)
    optional: list = field(default_factory=list)
    label: str = "deck"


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


def cache_key(deck):
    digest = hashlib.sha256(deck.encode())
    for path in included_files(deck):
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    return digest.hexdigest()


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
    deck_path.write_text(job.deck)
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
    except RunError as error:
        failed_copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(deck_path, failed_copy)
        shutil.copy(log_path, failed_copy.with_suffix(".log"))
        raise RunError(str(error).replace(str(deck_path), str(failed_copy))) from None
    if not keep:
        for raw in folder.glob("*.raw"):
            raw.unlink()
    return measures


class Runner:
    def __init__(self, build="build", jobs=2, executor=None, keep=False):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.jobs = jobs
        self.executor = executor
        self.keep = keep
        self.started = 0

    def _cached(self, key, job):
        path = self.cache / f"{key}.json"
        if not path.is_file():
            return None
        entry = json.loads(path.read_text())
        measures = entry["measures"]
        asked = set(entry.get("names", measures))
        if all(name in measures for name in job.required) and all(name in asked for name in job.optional):
            return measures
        return None

    def _store(self, key, job, measures):
        self.cache.mkdir(parents=True, exist_ok=True)
        temporary = self.cache / f".{key}.tmp"
        entry = {"label": job.label, "names": list(job.required) + list(job.optional), "measures": measures}
        temporary.write_text(json.dumps(entry, indent=1, sort_keys=True))
        os.replace(temporary, self.cache / f"{key}.json")

    def run(self, jobs):
        keys = [cache_key(job.deck) for job in jobs]
        results = [self._cached(key, job) for key, job in zip(keys, jobs)]
        missing = [i for i, result in enumerate(results) if result is None]
        if not missing:
            return results
        folders = queue.Queue()
        for n in range(self.jobs):
            folders.put(self.build / "run" / f"worker-{n}")

        def work(index):
            folder = folders.get()
            try:
                return simulate(jobs[index], folder, self.keep)
            finally:
                folders.put(folder)

        self.started += len(missing)
        if self.executor is None:
            with ThreadPoolExecutor(max_workers=self.jobs) as pool:
                outcomes = list(pool.map(lambda i: _capture(work, i), missing))
        else:
            futures = [self.executor.submit(simulate, jobs[i], self.build / "run" / f"remote-{i}", self.keep)
                       for i in missing]
            outcomes = [_capture(lambda f: f.result(), future) for future in futures]
        errors = [outcome for outcome in outcomes if isinstance(outcome, RunError)]
        for index, outcome in zip(missing, outcomes):
            if not isinstance(outcome, Exception):
                self._store(keys[index], jobs[index], outcome)
                results[index] = outcome
        if errors:
            raise RunError("; ".join(str(error) for error in errors))
        for outcome in outcomes:
            if isinstance(outcome, Exception):
                raise outcome
        return results


def _capture(function, argument):
    try:
        return function(argument)
    except Exception as error:
        return error
