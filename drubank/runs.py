import csv
import os
import resource
import subprocess
from pathlib import Path

RUN_COLUMNS = ["run", "command", "commit", "corner", "cores", "cpu_s", "processes", "load_share_pct"]
NOT_MEASURED = "not measured"


def share_text(runner):
    share = runner.load_share
    return NOT_MEASURED if share is None else f"{100 * share:.1f} percent of {runner.ngspice_time:.0f} s"


def record_run(args, corner, build, identifier, runner):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    share = runner.load_share
    macros = f" --macros {' '.join(args.macros)}" if args.macros else ""
    only = f" --only {' '.join(args.only)}" if getattr(args, "only", None) else ""
    only += f" --leave {' '.join(args.leave)}" if getattr(args, "leave", None) else ""
    only += f" --macro-groups {' '.join(args.macro_groups)}" if getattr(args, "macro_groups", None) else ""
    brackets = " --default-brackets" if getattr(args, "default_brackets", False) else ""
    brackets += " --sample-macros" if getattr(args, "sample_macros", False) else ""
    cells = " ".join(["--cells", *args.cells])
    row = [identifier, f"drubank characterise --corner {corner.name} {cells}{macros}{only}{brackets} --jobs {args.jobs}",
           commit or "none", corner.name, args.jobs, f"{cpu:.0f}", runner.started,
           NOT_MEASURED if share is None else f"{100 * share:.1f}"]
    path = Path(build) / "runs.csv"
    rows = []
    if path.is_file():
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    if rows and rows[0] != RUN_COLUMNS:
        # rows written before the process count and the load share were recorded
        if rows[0] != RUN_COLUMNS[:len(rows[0])]:
            raise RuntimeError(f"{path} has the columns {', '.join(rows[0])}, not {', '.join(RUN_COLUMNS)}")
        width = len(rows[0])
        rows = [RUN_COLUMNS] + [old + [NOT_MEASURED] * (len(RUN_COLUMNS) - width) for old in rows[1:]]
    if not rows:
        rows = [RUN_COLUMNS]
    rows.append(row)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    os.replace(temporary, path)
