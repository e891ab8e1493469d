import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from drubank import assemble, constraint, kit, models
from drubank.cells import clock_gate
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import together
from drubank.runner import ERRORS, Runner, RunError

CORNER = "tt_027C_1v80"
CELL = "sdlclkp_1"
PIN = "GATE"
BUILD = Path("build/doubled_length_study")
PAIRS = [(10e-12, 10e-12), (60e-12, 60e-12), (250e-12, 250e-12), (700e-12, 700e-12), (1500e-12, 1500e-12)]
EDGES = ("rise", "fall")
VARIANTS_AT_ONCE = 2  # each variant runs one ngspice at a time
SMALLEST_SHIFT = 5e-12  # a device that moves the setup by no more is never chosen
RAILS = {"VPWR", "VGND"}
UNMODIFIED = "unmodified"


class StudyError(RuntimeError):
    pass


# KIT NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: str
    length: str

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def ends(self):
        return frozenset((self.drain, self.source))

    def other_end(self, net):
        if net not in self.ends or len(self.ends) != 2:
            raise StudyError(f"{self.name} does not join {net} to another net")
        return next(iter(self.ends - {net}))


def devices(subcircuit):
    found = []
    for line in subcircuit.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if not words[0].upper().startswith("X") or len(words) != 8:
            raise StudyError(f"unexpected line in the kit subcircuit: {line}")
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) != {"w", "l"}:
            raise StudyError(f"{words[0]} carries {', '.join(sorted(values))}, not w and l")
        if "fet" not in words[5]:
            raise StudyError(f"{words[0]} is a {words[5]}, not a transistor")
        found.append(Device(words[0], *words[1:6], values["w"], values["l"]))
    return found


def inverters(cell_devices):
    """Static inverters as {input net: (output net, pull-up, pull-down)}."""
    found = {}
    for up in cell_devices:
        if up.kind != "p" or "VPWR" not in up.ends:
            continue
        for down in cell_devices:
            if down.kind == "n" and "VGND" in down.ends and down.gate == up.gate \
                    and down.other_end("VGND") == up.other_end("VPWR"):
                found[up.gate] = (up.other_end("VPWR"), up, down)
    return found


def clock_phases(static, clock):
    """Nets that carry the clock (True) or its complement (False) through the inverters."""
    phases, waiting = {clock: True}, [clock]
    while waiting:
        net = waiting.pop()
        if net in static and static[net][0] not in phases:
            phases[static[net][0]] = not phases[net]
            waiting.append(static[net][0])
    return phases


def only(items, what):
    if len(items) != 1:
        raise StudyError(f"expected exactly one {what}, found {len(items)}")
    return items[0]


def latch(cell_devices, cell):
    """Devices of the internal latch, each with its role, and the nets that name the latch."""
    static = inverters(cell_devices)
    phases = clock_phases(static, cell.clock)

    # transmission gate
    gates = [(up, down) for up in cell_devices if up.kind == "p" for down in cell_devices if down.kind == "n"
             and up.ends == down.ends and not up.ends & RAILS and up.gate in phases and down.gate in phases
             and phases[up.gate] != phases[down.gate]]
    up, down = only(gates, "transmission gate on complementary clock phases")
    open_low = phases[up.gate]  # the p device conducts with its gate low

    # storage node and forward inverter
    node = only([net for net in up.ends if net in static], "transmission gate end that drives an inverter")
    source = up.other_end(node)
    stored, forward_up, forward_down = static[node]

    # clocked feedback, a private two-device stack from each rail to the storage node
    feedback = {}
    for rail, kind in (("VPWR", "p"), ("VGND", "n")):
        stacks = []
        for near in cell_devices:
            if near.kind != kind or node not in near.ends or near in (up, down):
                continue
            middle = near.other_end(node)
            users = [device for device in cell_devices if middle in device.ends or middle == device.gate]
            for far in cell_devices:
                if far.kind == kind and far.ends == frozenset((middle, rail)) and len(users) == 2:
                    stacks.append((near, far))
        near, far = only(stacks, f"feedback stack from {rail} to {node}")
        clocked = only([device for device in (near, far) if device.gate in phases], f"clocked device on {rail}")
        held = only([device for device in (near, far) if device.gate == stored], f"device on {rail} gated by {stored}")
        twin = up if kind == "p" else down
        if phases[clocked.gate] == phases[twin.gate]:
            raise StudyError(f"{clocked.name} and {twin.name} conduct in the same clock phase")
        feedback[kind] = (clocked, held)

    # input stage feeds the complement of the enables
    pulled_down = sorted(device.gate for device in cell_devices
                         if device.kind == "n" and device.ends == frozenset((source, "VGND")))
    enables = sorted(pin for pin in (cell.enable, cell.test) if pin)
    if pulled_down != enables:
        raise StudyError(f"{source} is pulled down by {', '.join(pulled_down) or 'nothing'}, not by "
                         f"{' and '.join(enables)} in parallel")

    roles = {
        up: f"transmission gate, gate {up.gate}",
        down: f"transmission gate, gate {down.gate}",
        forward_up: f"forward inverter to {stored}",
        forward_down: f"forward inverter to {stored}",
    }
    for kind, (clocked, held) in feedback.items():
        side = "pull-up" if kind == "p" else "pull-down"
        roles[clocked] = f"feedback {side}, clocked by {clocked.gate}"
        roles[held] = f"feedback {side}, driven by {held.gate}"
    nets = {"source": source, "node": node, "stored": stored, "open_low": open_low,
            "clock_true": sorted(net for net, phase in phases.items() if phase and net != cell.clock),
            "clock_false": sorted(net for net, phase in phases.items() if not phase)}
    return roles, nets


# VARIANT NETLISTS

def doubled(length):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", length, re.I)
    if not match:
        raise StudyError(f"length {length!r} is not a number with a unit")
    return f"{2 * float(match.group(1)):g}{match.group(2)}"


def variant(copy, device):
    lines = copy.splitlines(keepends=True)
    changed = []
    for number, line in enumerate(lines):
        if line.split()[:1] == [device.name]:
            lines[number] = re.sub(r"(?<=\sl=)(\S+)", lambda match: doubled(match.group(1)), line)
            changed.append(number)
    only(changed, f"line of {device.name} in the copy")
    differing = [a for a, b in zip(copy.splitlines(), "".join(lines).splitlines()) if a != b]
    only(differing, f"changed line of the {device.name} variant")
    return "".join(lines)


# SEARCHES

def run(name, netlist, corner, header, cell):
    runner = Runner(BUILD / name, jobs=1)
    characteriser = Characteriser.from_header(corner, runner, {cell.full_name: netlist.resolve()}, header)
    slews = characteriser.settings["constraint_slews"]
    for pair in PAIRS:
        if not all(any(abs(slew - index) < 1e-15 for index in slews) for slew in pair):
            raise StudyError(f"slew pair {pair} is not on the header's constraint_slews")
    plans = [constraint.search_plan(characteriser, constraint.Arc(cell, PIN, "setup", edge), related, constrained)
             for related, constrained in PAIRS for edge in EDGES]
    try:
        results = characteriser.drive(together(*plans))
    except RunError as error:
        return {"error": str(error), "runner": runner}
    values = {(pair, edge): results[n * len(EDGES) + e]["value"]
              for n, pair in enumerate(PAIRS) for e, edge in enumerate(EDGES)}
    return {"values": values, "runner": runner}


def failure_text(message):
    # ngspice exits before any measure when an instance finds no model, so the cause is only in the kept log
    deck = re.search(r"(\S+/failed/\S+)\.sp", message)
    log = Path(deck.group(1) + ".log") if deck else None
    if log is None or not log.is_file():
        return message
    causes = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERRORS.match(line) and not line.rstrip().endswith(":")]
    return f"{message.split(': ', 1)[-1]}, {causes[0] if causes else 'no error line in its log'}"


def length_bins(model, process):
    """Smallest lmin and largest lmax over the kept model cards of a device model, in metres."""
    limits = []
    for path in models.kept(process).files:
        if path.name.startswith(model + "__"):
            text = path.read_text(errors="replace")
            limits += [(float(low), float(high)) for low, high in
                       re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)", text)]
    if not limits:
        raise StudyError(f"no length bins of {model} in the kept model cards of {process}")
    return min(low for low, _ in limits), max(high for _, high in limits)


def picoseconds(seconds):
    return round(seconds * 1e12, 3)


def source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "drubank", "decks"],
                            capture_output=True, text=True, check=True)
    changed = sorted(line[3:] for line in status.stdout.splitlines())
    text = f"commit {head.stdout.strip()}"
    if changed:
        text += f" with uncommitted changes to {', '.join(changed)}"
    return text


# REPORT

def main():
    corner = find_corner(CORNER)
    header = kit_header(corner)
    cell = clock_gate(CELL)
    source = kit.cell_spice()
    library = assemble.read_subcircuits(source)
    copy = assemble.cell_netlists([CELL])[cell.full_name]
    cell_devices = devices(library[cell.full_name])
    roles, nets = latch(cell_devices, cell)
    studied = [device for device in cell_devices if device in roles]

    # a fresh scratch folder, so every figure and count below is of this run and none is a cache hit
    shutil.rmtree(BUILD, ignore_errors=True)
    netlists = {UNMODIFIED: (BUILD / "netlist" / UNMODIFIED, copy)}
    for device in studied:
        netlists[device.name] = (BUILD / "netlist" / device.name, variant(copy, device))
    paths = {name: assemble.write({cell.full_name: text}, folder)[0] for name, (folder, text) in netlists.items()}

    with ThreadPoolExecutor(max_workers=VARIANTS_AT_ONCE) as pool:
        futures = {name: pool.submit(run, name, path, corner, header, cell) for name, path in paths.items()}
        runs = {name: future.result() for name, future in futures.items()}
    if "error" in runs[UNMODIFIED]:
        raise StudyError(f"the unmodified copy failed: {runs[UNMODIFIED]['error']}")
    base = runs[UNMODIFIED]["values"]

    shifts = {}
    for device in studied:
        if "values" in runs[device.name]:
            shifts[device.name] = {key: runs[device.name]["values"][key] - base[key] for key in base}
    largest = {name: max(abs(shift) for shift in values.values()) for name, values in shifts.items()}

    trials = sum(entry["runner"].simulated for entry in runs.values())
    processes = sum(entry["runner"].started for entry in runs.values())
    load = sum(entry["runner"].load_time for entry in runs.values())
    total = sum(entry["runner"].ngspice_time for entry in runs.values())

    print("Generated by reports/doubled_length_study.py, run from the repository root as "
          "PYTHONPATH=. .venv/bin/python reports/doubled_length_study.py > reports/doubled_length_study.txt")
    print()
    print(f"GATE setup_rising of {cell.full_name} at {CORNER} with one latch transistor's length doubled in the "
          f"assembled copy, against the unmodified copy. Benches and search of {source_state()}. "
          f"Every search started from its own default bracket. {trials} trials in {processes} ngspice processes, "
          f"model load {load / total:.0%} of {total:.0f} s ngspice time, at most {VARIANTS_AT_ONCE} ngspice "
          f"processes at once.")
    print()
    print("The latch devices were picked from the kit netlist's connectivity. "
          f"The clock reaches {', '.join(nets['clock_false'])} through one inverter and "
          f"{', '.join(nets['clock_true'])} through two. "
          f"A transmission gate of a p and an n device on those complementary phases joins {nets['source']}, "
          f"which n devices on {cell.enable} and {cell.test} pull down in parallel and so carries "
          f"!({cell.enable}|{cell.test}), to the storage node {nets['node']}. "
          f"It is open while {cell.clock} is {'low' if nets['open_low'] else 'high'}. "
          f"An inverter drives the stored {cell.enable}|{cell.test} onto {nets['stored']}, and a clocked stack "
          f"from each rail, gated by {nets['stored']} and by the opposite clock phase, feeds it back to "
          f"{nets['node']} while the gate is shut. These eight devices form the latch. The enable NOR, the clock "
          f"inverters and the output NAND and inverter were not studied.")
    print()
    columns = [f"{edge} {related * 1e12:g}/{constrained * 1e12:g}" for related, constrained in PAIRS for edge in EDGES]
    keys = [(pair, edge) for pair in PAIRS for edge in EDGES]
    print("Setup values in ps, columns by edge and related/constrained slew in ps. Sizes are written as in the kit "
          "netlist, whose model cards scale them by 1e-6, so l=300000u is 0.3 um.")
    print()
    print(f"{'netlist':<10} {'model':<30} {'w':>8} {'l':>8} " + " ".join(f"{c:>14}" for c in columns))
    print(f"{UNMODIFIED:<10} {'':<30} {'':>8} {'':>8} " + " ".join(f"{picoseconds(base[k]):>14g}" for k in keys))
    for device in studied:
        entry = runs[device.name]
        prefix = f"{device.name:<10} {device.model:<30} {device.width:>8} {doubled(device.length):>8} "
        if "values" in entry:
            print(prefix + " ".join(f"{picoseconds(entry['values'][k]):>14g}" for k in keys))
        else:
            print(prefix + "no result, the run failed")
    print()
    print("Shift from the unmodified copy in ps, and the largest absolute shift of each device.")
    print()
    print(f"{'device':<10} {'role':<42} " + " ".join(f"{c:>14}" for c in columns) + f" {'largest':>8}")
    for device in studied:
        prefix = f"{device.name:<10} {roles[device]:<42} "
        if device.name in shifts:
            print(prefix + " ".join(f"{picoseconds(shifts[device.name][k]):>+14g}" for k in keys)
                  + f" {picoseconds(largest[device.name]):>8g}")
        else:
            print(prefix + f"no result: {failure_text(runs[device.name]['error'])}")
    print()

    failed = [device.name for device in studied if device.name not in shifts]
    for model in sorted({device.model for device in studied if device.name in failed}):
        names = [device.name for device in studied if device.name in failed and device.model == model]
        low, high = length_bins(model, corner.process)
        print(f"The runs of {' and '.join(names)} failed, so they have no values and are not candidates. The kept "
              f"{model} cards of process {corner.process} cover lengths from {low * 1e6:g} to {high * 1e6:g} um "
              f"only, and ngspice finds no model for the doubled length.")
    if not largest:
        raise StudyError("no variant gave a result")
    top = max(largest.values())
    leaders = sorted(name for name, value in largest.items() if value == top)
    if top <= SMALLEST_SHIFT:
        leader = " and ".join(leaders)
        print(f"No latch device moves the GATE setup by more than {picoseconds(SMALLEST_SHIFT):g} ps at any "
              f"studied point. The largest shift is {picoseconds(top):g} ps ({leader}), so no device is chosen.")
    elif len(leaders) > 1:
        print(f"{' and '.join(leaders)} tie at the largest shift of {picoseconds(top):g} ps, so no device is chosen.")
    else:
        [name] = leaders
        where = max(shifts[name], key=lambda key: abs(shifts[name][key]))
        (related, constrained), edge = where
        runner_up = max((value for other, value in largest.items() if other != name), default=None)
        second = "" if runner_up is None else f" The next largest is {picoseconds(runner_up):g} ps."
        print(f"Chosen device: {name} ({roles[next(d for d in studied if d.name == name)]}). Its doubled length moves "
              f"the {edge} setup by {picoseconds(shifts[name][where]):+g} ps at {related * 1e12:g} ps/"
              f"{constrained * 1e12:g} ps.{second}")
    print()
    print(f"Not run: corners other than {CORNER}, the {cell.test} and hold arcs, off-diagonal slew pairs, "
          f"and devices outside the latch.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
