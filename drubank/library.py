import hashlib
import json
import os
from pathlib import Path

from drubank import assemble, bank_constraint, bank_energy, bank_pulse_width, constraint, kit
from drubank.cells import clock_gate
from drubank.liberty.writer import write_library
from drubank.macros import MACROS, functional_model

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib"
PENDING = ROOT / "signoff" / "pending"


class LibraryError(RuntimeError):
    pass


def identifier(values):
    return hashlib.sha256(json.dumps(values, sort_keys=True).encode()).hexdigest()[:12]


def write_json(path, values):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    os.replace(temporary, path)
    return path


def macro_area(macro):
    return round(sum(kit.area(cell) for cell in assemble.bank_cells(macro)), 6)


# VALUES

def values_path(folder, kind, corner):
    return Path(folder) / corner.name / f"drubank_{kind}_{corner.name}.json"


def read_values(path):
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibraryError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict) or not isinstance(values.get("entries"), dict):
        raise LibraryError(f"{path}: no entries mapping")
    return values["entries"]


def gather(names, fresh_folder, committed_path):
    """Fresh tables where the sample made them, committed values for the rest."""
    committed = read_values(committed_path)
    entries, sources = {}, {}
    for name in names:
        fresh = Path(fresh_folder) / f"{name}.json"
        if fresh.is_file():
            entries[name] = json.loads(fresh.read_text())
            sources[name] = "fresh"
        elif name in committed:
            entries[name] = committed[name]
            sources[name] = "committed"
        else:
            raise LibraryError(f"{name} has no fresh table in {fresh_folder} and no committed value in {committed_path}")
    return entries, sources


# CONSTRAINT GROUPS
# Each setup, hold and pulse-width group is an entry of its own, so one group
# can be rebuilt while the rest of its cell comes from committed values.

def group_name(cell, pin, timing_type):
    return f"{cell}.{pin}.{timing_type}"


def cell_groups(cell):
    gate = clock_gate(cell)
    names = [group_name(gate.full_name, pin, f"{kind}_rising") for pin, kind in constraint.groups(gate)]
    return names + [group_name(gate.full_name, gate.clock, "min_pulse_width")]


# CELL LIBRARY

def library_path(build, corner):
    return Path(build) / "lib" / corner.name / f"drubank_cells_{corner.name}.lib"


def split_refinement(model):
    refinement = {}
    for name, pin in model["pins"].items():
        if "refinement" in pin:
            refinement[name] = pin.pop("refinement")
    return refinement


MISSED = "design:missed:"  # pending keys of the parts left out, fields joined by "/"


def missed_key(*fields):
    return MISSED + "/".join(fields)


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def leave_out_missed(model, refinement, corner):
    missed = []
    for name, pin in model["pins"].items():
        record = refinement.get(name)
        if record is None:
            continue
        if isinstance(record, dict) and record["missed"]:
            worst = max(record["worst"].items(), key=lambda item: item[1]["size"])
            related = pin["timing"][0]["related_pin"]
            key = missed_key(model["cell"], corner.name, name, related)
            missed.append((key, f"{model['cell']} {related} to {name} misses its bound by {worst[1]['size']:.2f} "
                                f"times on {worst[0]} ({worst[1]['error']:.3g} SI units) at {record['points']} points"))
            pin.pop("timing")
            pin.pop("internal_power", None)
        elif isinstance(record, list):
            kept = []
            for group, entry in zip(pin["internal_power"], record):
                if entry["missed"]:
                    worst = max(entry["worst"].items(), key=lambda item: item[1]["size"])
                    key = missed_key(model["cell"], corner.name, name, "power", group["when"])
                    missed.append((key, f"{model['cell']} {name} power when {group['when']} misses its bound by "
                                        f"{worst[1]['size']:.2f} times on {worst[0]} ({worst[1]['error']:.3g} J)"))
                else:
                    kept.append(group)
            pin["internal_power"] = kept
    return missed


def add_groups(model, entries, names, corner):
    """Add each constraint group to its pin, less what missed its bound. A pulse-width table has its own index,
    so it is left out alone; the two tables of a setup or hold group share one and leave together."""
    missed = []
    for name in names:
        entry = json.loads(json.dumps(entries[name]))
        group, refinement = entry["group"], entry["refinement"]
        pin = name.split(".")[-2]
        fields = (model["cell"], corner.name, pin, group["timing_type"])
        own_indexes = [table for table in constraint.TABLES.values() if f"{table}_index_1" in group]
        if refinement["missed"] and own_indexes:
            for table in missed_tables(refinement):
                worst = refinement["worst"][table]
                missed.append((missed_key(*fields, table),
                               f"{model['cell']} {pin} {group['timing_type']} {table} misses its bound by "
                               f"{worst['size']:.2f} times ({worst['error']:.3g} s) at "
                               f"{len(group[f'{table}_index_1'])} points"))
                del group[table], group[f"{table}_index_1"]
            if not any(table in group for table in own_indexes):
                continue
        elif refinement["missed"]:
            worst = max(refinement["worst"].items(), key=lambda item: item[1]["size"])
            missed.append((missed_key(*fields),
                           f"{model['cell']} {pin} {group['timing_type']} misses its bound by "
                           f"{worst[1]['size']:.2f} times on {worst[0]} ({worst[1]['error']:.3g} s) "
                           f"at {refinement['points']} points"))
            continue
        model["pins"][pin].setdefault("timing", []).append(group)
    return missed


def missed_tables(refinement):
    if "missed_tables" in refinement:
        return refinement["missed_tables"]
    return [table for table, worst in refinement["worst"].items() if worst["size"] > 1]


def report_missed(missed, pending):
    """Print every part left out; each must stand in the pending list."""
    for key, text in missed:
        print(f"left out of the library: {text} ({key})")
    unlisted = [key for key, _ in missed if key not in pending_keys(pending)]
    if unlisted:
        raise RuntimeError(f"{len(unlisted)} parts missed their bound and are not in {pending}: {', '.join(unlisted)}")


def cell_models(entries, names, corner):
    """Models of the named cells with their constraint groups, less any part that missed its bound."""
    models, missed = [], []
    for name in names:
        saved = json.loads(json.dumps(entries[name]))
        models.append(saved["model"])
        missed.extend(leave_out_missed(saved["model"], saved["refinement"], corner))
        missed.extend(add_groups(saved["model"], entries, cell_groups(name), corner))
    return models, missed


def write_cells_library(corner, header, build, cells, pending=PENDING, committed=COMMITTED):
    names = [kit.full_name(cell) for cell in cells]
    entries, sources = gather(names + [group for name in names for group in cell_groups(name)],
                              Path(build) / "tables" / corner.name, values_path(committed, "cells", corner))
    models, missed = cell_models(entries, names, corner)
    report_missed(missed, pending)
    return write_both("cells", f"--cells {' '.join(cells)}", corner, header, build, models, entries, sources)


def write_both(kind, option, corner, header, build, models, entries, sources):
    """The Liberty of one kind and, beside it, the values its writer read."""
    run = identifier(models if kind == "cells" else entries)
    comment = (f"Generated by drubank characterise --corner {corner.name} {option}, "
               f"run {run}, from our own ngspice runs")
    path = Path(build) / "lib" / corner.name / f"drubank_{kind}_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(path, f"drubank_{kind}_{corner.name}", header, models, comment)
    write_json(values_path(Path(build) / "lib", kind, corner),
               {"generated": f"written by drubank liberty with {path.name}, run {run}", "entries": entries})
    for name in sorted(sources):
        print(f"{path}: {name} from {sources[name]} values")
    print(f"{path}: run {run}")
    return run


# MACROS

def macro_entry(macro, capacitances, leakage=None):
    entry = {"area": macro_area(macro), "capacitances": capacitances}
    if leakage is not None:
        entry["leakage"] = leakage
    return entry


# measured groups of each macro, each an entry of its own
MEASURED_GROUPS = {"drubank_flop8": ("drubank_flop8.CLK.rising_edge", *bank_constraint.entries(),
                                     bank_pulse_width.ENTRY, bank_energy.ENTRY)}
# groups the libraries carry; the SCE setup and hold groups join once their full run is committed
MACRO_GROUPS = {"drubank_flop8": ("drubank_flop8.CLK.rising_edge", "drubank_flop8.D.setup_rising",
                                  "drubank_flop8.D.hold_rising", "drubank_flop8.SCD.setup_rising",
                                  "drubank_flop8.SCD.hold_rising", "drubank_flop8.GATE.setup_rising",
                                  "drubank_flop8.GATE.hold_rising", bank_pulse_width.ENTRY, bank_energy.ENTRY)}


def macro_groups(macro, measured=False):
    return list((MEASURED_GROUPS if measured else MACRO_GROUPS).get(macro, ()))


def constraint_entry(name):
    """A macro group written on its pins as a timing group: setup, hold or pulse width."""
    return name in bank_constraint.entries() or name == bank_pulse_width.ENTRY


def constraint_pins(entry_name):
    """Pins that carry a macro constraint group: every bit of a bus, else the pin itself."""
    pin = entry_name.split(".")[1]
    return [f"{pin}[{i}]" for i in range(bank_constraint.BITS)] if pin == "D" else [pin]


def add_macro_constraints(model, entries, names, corner):
    """Each macro constraint group on its pins, less the groups that missed their bound; a pulse-width table
    leaves alone, as on the clock gates."""
    missed = []
    for name in names:
        if name == bank_pulse_width.ENTRY:
            missed.extend(add_groups(model, entries, [name], corner))
            continue
        entry = json.loads(json.dumps(entries[name]))
        group, refinement = entry["group"], entry["refinement"]
        if refinement["missed"]:
            worst = max(refinement["worst"].items(), key=lambda item: item[1]["size"])
            pin = name.split(".")[1]
            missed.append((missed_key(model["cell"], corner.name, *name.split(".")[1:]),
                           f"{model['cell']} {pin} {group['timing_type']} when {group['when']} misses its bound by "
                           f"{worst[1]['size']:.2f} times on {worst[0]} ({worst[1]['error']:.3g} s) "
                           f"at {refinement['points']} points"))
            continue
        for pin in constraint_pins(name):
            model["pins"][pin].setdefault("timing", []).append(json.loads(json.dumps(group)))
    return missed


def power_pins(pins, outputs=None):
    """Pins whose internal power a view keeps: every pin, or with its outputs named, those outputs, the data
    bits of their registers and every pin outside the buses."""
    if outputs is None:
        return list(pins)
    bits = {pin[2:] for pin in outputs if pin.startswith("Q[")}
    return [pin for pin in pins if pin in outputs or "[" not in pin or pin.startswith("D[") and pin[2:] in bits]


def add_macro_power(model, entry, corner, outputs=None):
    """Each internal power group on its pin, less the groups that missed their bound, each left out alone."""
    groups, refinement = entry["groups"], entry["refinement"]
    missed = []
    for pin in power_pins(groups, outputs):
        if pin not in model["pins"]:
            raise LibraryError(f"{model['cell']} has no pin {pin} for its internal power")
        records = refinement.get(pin, [])
        if len(records) != len(groups[pin]):
            raise LibraryError(f"{model['cell']} {pin}: {len(groups[pin])} internal power groups and "
                               f"{len(records)} refinement records")
        kept = []
        for group, record in zip(groups[pin], records):
            if record["missed"]:
                worst = max(record["worst"].items(), key=lambda item: item[1]["size"])
                missed.append((missed_key(model["cell"], corner.name, pin, "power", group["when"]),
                               f"{model['cell']} {pin} power when {group['when']} misses its bound by "
                               f"{worst[1]['size']:.2f} times on {worst[0]} ({worst[1]['error']:.3g} J) at "
                               f"{record['points']} points"))
            else:
                kept.append(json.loads(json.dumps(group)))
        if kept:
            model["pins"][pin]["internal_power"] = kept
    return missed


def macro_models(entries, corner, views=None):
    """Models of the macros among the entries, each with its arc groups, less any group that missed its bound.

    views maps a macro to the outputs whose clock arcs it keeps; a macro not named keeps every arc."""
    views = views or {}
    models, missed = [], []
    for name in sorted(name for name in entries if name in MACROS):
        entry = entries[name]
        arcs = None
        constraints = [group for group in macro_groups(name) if constraint_entry(group)]
        power = None
        for group_name in macro_groups(name):
            if group_name in constraints:
                if "group" not in entries[group_name]:
                    raise LibraryError(f"{group_name} holds no constraint group")
                continue
            if group_name == bank_energy.ENTRY:
                if "groups" not in entries[group_name]:
                    raise LibraryError(f"{group_name} holds no internal power groups")
                power = entries[group_name]
                continue
            group = entries[group_name]
            if "arcs" not in group:
                raise LibraryError(f"{group_name} holds no clock arcs")
            refinement = group["refinement"]
            if refinement["missed"]:
                worst = max(refinement["worst"].items(), key=lambda item: item[1]["size"])
                pin, timing_type = group_name.split(".")[1:]
                missed.append((missed_key(name, corner.name, pin, timing_type),
                               f"{name} {pin} {timing_type} misses its bound by {worst[1]['size']:.2f} times on "
                               f"{worst[0]} ({worst[1]['error']:.3g} SI units) at {refinement['points']} points"))
            else:
                arcs = group["arcs"]
        model = functional_model(name, entry["capacitances"], entry["area"], arcs, entry.get("leakage"),
                                 views.get(name) if arcs is not None else None)
        missed.extend(add_macro_constraints(model, entries, constraints, corner))
        if power is not None:
            missed.extend(add_macro_power(model, power, corner, views.get(name)))
        models.append(model)
    return models, missed


def write_macros_library(corner, header, build, macros, committed=COMMITTED, pending=PENDING):
    unknown = [macro for macro in macros if macro not in MACROS]
    if unknown:
        raise LibraryError(f"no Liberty view for {', '.join(unknown)}; the macros are {', '.join(MACROS)}")
    names = [name for macro in macros for name in (macro, *macro_groups(macro))]
    entries, sources = gather(names, Path(build) / "tables" / corner.name, values_path(committed, "macros", corner))
    models, missed = macro_models(entries, corner)
    report_missed(missed, pending)
    return write_both("macros", f"--macros {' '.join(sorted(macros))}", corner, header, build, models, entries, sources)


# SAMPLE LIBRARY
# signoff judges this one whole on every landing: both clock gates and a view of each bank with a fixed list of
# arcs, written from the values of the full libraries, so that together they carry every construct of the writer

SAMPLE_CELLS = ("sdlclkp_1", "dlclkp_4")
SAMPLE_VIEWS = {"drubank_flop8": ("Q[0]", "SO"), "drubank_latch8": ()}


def sample_path(build, corner):
    return Path(build) / "lib" / corner.name / f"drubank_sample_{corner.name}.lib"


def has_sample(cells, macros):
    return set(SAMPLE_CELLS) <= set(cells) and set(SAMPLE_VIEWS) <= set(macros)


def write_sample_library(corner, header, build, cells_run, macros_run):
    """The sample views, from the values written beside the full libraries of the same runs."""
    folder = Path(build) / "lib"
    cells, macros = (read_values(values_path(folder, kind, corner)) for kind in ("cells", "macros"))
    names = [kit.full_name(cell) for cell in SAMPLE_CELLS]
    wanted = names + [group for name in names for group in cell_groups(name)]
    wanted_macros = [name for macro in SAMPLE_VIEWS for name in (macro, *macro_groups(macro))]
    missing = [name for name in wanted if name not in cells] + [name for name in wanted_macros if name not in macros]
    if missing:
        raise LibraryError(f"the sample needs {', '.join(missing)}, which the values in {folder / corner.name} lack")
    models, _ = cell_models(cells, names, corner)
    views, _ = macro_models({name: macros[name] for name in wanted_macros}, corner, SAMPLE_VIEWS)
    path = sample_path(build, corner)
    comment = (f"Generated by drubank liberty --corner {corner.name}: the CI sample view of runs {cells_run} "
               f"and {macros_run}, from the values beside those libraries")
    write_library(path, f"drubank_sample_{corner.name}", header, models + views, comment)
    print(f"{path}: sample of runs {cells_run} and {macros_run}")
    return path
