import itertools
import math
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path
from typing import Callable

from drubank import decks, kit, library, tables
from drubank.cells import CELLS
from drubank.characterise import Characteriser
from drubank.corners import kit_header
from drubank.delay import delay_trial
from drubank.energy import left_powers, pin_state, pin_trial, window_energies
from drubank.leakage import leakage_plan
from drubank.liberty.header import HeaderError, capacitance_scale, unit_scale
from drubank.plans import (WINDOW_CHARGES, CharacterisationError, Request, level, point_key, together, when,
                           window_charges)
from drubank.runner import RunError, Runner
from drubank.verify import classes
from drubank.verify.constraints import CheckError, _named, _one, _plain, _rows, read_library, run_identifier

RELATIVE = 0.05
ABSOLUTE = 3e-15  # joules
ROUNDING = 1e-24  # joules, float rounding of a difference, so an error of exactly the bound passes
SCALE = 4  # the options study's tighter run; characterisation runs at scale 1
TABLES = ("rise_power", "fall_power")
VARIABLES = ("input_transition_time", "total_output_net_capacitance")
ENTRIES = ("unseen", "all")
PIN_ENERGY = "pin energy"
CLOCK_ENERGY = "clock-to-output energy"
CLASS_ORDER = [f"{kind} {table}" for kind in (PIN_ENERGY, CLOCK_ENERGY) for table in TABLES]
REPORT = Path("reports") / "energy_unseen.txt"
COMMITTED_REPORT = Path("reports") / "energy_unseen_committed.txt"
BANK_REPORT = Path("reports") / "bank_energy_unseen.txt"
BANK_COMMITTED_REPORT = Path("reports") / "bank_energy_unseen_committed.txt"
REPORTS = {"cells": (REPORT, COMMITTED_REPORT), "macros": (BANK_REPORT, BANK_COMMITTED_REPORT)}  # built, given
PS = 1e-12
FF = 1e-15
FJ = 1e-15


@dataclass(frozen=True)
class Group:
    """One internal_power group of a cell."""
    cell: str
    pin: str
    related_pin: str = ""  # empty on an input pin's own energy
    when: str = ""  # empty where the group has none

    @property
    def name(self):
        text = f"{self.cell} {self.pin}"
        if self.related_pin:
            text += f" from {self.related_pin}"
        return text + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class Rerun:
    """How the event of one group is run again on the verification decks.

    plan(characteriser, places) is a plan giving a mapping of rise_power and fall_power, in joules, at each place,
    a place being (slew,) on a table of one axis and (slew, load) on a table of two."""
    arc_class: str
    axes: int
    plan: Callable


@dataclass(frozen=True)
class CellReruns:
    """The groups a cell must carry with their reruns. The cell's leakage plan runs in the first round,
    so every rerun takes its leakage term from the verification decks too."""
    groups: Callable  # () -> {Group: Rerun}
    leakage: Callable  # plan(characteriser)
    netlist: Callable = None  # (build) -> verification netlist; the kit's own cell file where None
    sampled: Callable = None  # () -> {Group: axes}, groups the cell may carry that no rerun judges
    library: str = "cells"  # the library that carries the cell, cells or macros


RERUNS = {}  # cell name: CellReruns
LIBRARIES = ("cells", "macros")


def register(cell, groups, leakage, netlist=None, sampled=None, library="cells"):
    if library not in LIBRARIES:
        raise ValueError(f"{cell}: library {library!r} is not one of {', '.join(LIBRARIES)}")
    RERUNS[cell] = CellReruns(groups, leakage, netlist, sampled, library)


@dataclass(frozen=True)
class Table:
    group: Group
    name: str  # rise_power or fall_power
    indexes: list  # seconds, then farads on a table of two axes
    values: list  # joules, rows on a table of two axes
    where: str

    def value(self, place):
        try:
            if len(self.indexes) == 1:
                return tables.interpolate_1d(self.indexes[0], self.values, place[0])
            return tables.interpolate(self.indexes[0], self.indexes[1], self.values, *place)
        except tables.TableError as error:
            raise CheckError(f"{self.where}: {error}") from None


@dataclass(frozen=True)
class Point:
    table: Table
    place: tuple  # (slew,) or (slew, load), seconds and farads
    written: float  # joules, the library's value here
    unseen: bool  # an unseen point, or else a grid entry
    arc_class: str

    @property
    def where(self):
        text = f"{self.table.group.name} at {self.place[0] / PS:g} ps"
        if len(self.place) == 2:
            text += f", {self.place[1] / FF:g} fF"
        return text


@dataclass(frozen=True)
class Comparison:
    point: Point
    measured: float  # joules, on the verification decks

    @property
    def error(self):
        return abs(self.point.written - self.measured)

    @property
    def bound(self):
        return max(RELATIVE * abs(self.measured), ABSOLUTE)

    @property
    def share(self):
        return self.error / self.bound

    @property
    def misses(self):
        return self.error > self.bound + ROUNDING


# CLOCK GATES
# The groups follow the requests of the characteriser's clock-gate plan, and
# each when is formed as the pin energy bench forms it.

def pin_requests(cell):
    gated = {cell.enable: 0, **({cell.test: 0} if cell.test else {})}
    requests = [(cell.clock, gated, None)]
    for pin in cell.inputs:
        if pin == cell.clock:
            continue
        others = [p for p in cell.inputs if p not in (pin, cell.clock)]
        for values in itertools.product([0, 1], repeat=len(others)):
            side = dict(zip(others, values))
            requests.append((pin, {cell.clock: 0, **side}, None))
            for stored in (0, 1):
                requests.append((pin, {cell.clock: 1, **side}, stored))
    return requests


def enabled_side(cell):
    return {cell.enable: 1, **({cell.test: 0} if cell.test else {})}


def clock_gate_groups(cell):
    groups = {}
    for pin, side, stored in pin_requests(cell):
        state, _, _ = pin_state(cell, pin, side, stored)
        groups[Group(cell.full_name, pin, "", state)] = Rerun(PIN_ENERGY, 1,
                                                              partial(pin_energy_plan, cell, pin, side, stored))
    # the clock-to-output tables are measured with the gate enabled and carry no when
    groups[Group(cell.full_name, cell.output, cell.clock, "")] = Rerun(
        CLOCK_ENERGY, 2, partial(clock_energy_plan, cell, enabled_side(cell)))
    return groups


def leakage_power(characteriser, cell, levels):
    table = characteriser.leakage_power.get(cell.name)
    state = when(levels)
    if table is None or state not in table:
        raise CheckError(f"{cell.full_name}: no leakage power of the state {state} on the verification decks")
    return table[state]


def pin_energy_plan(cell, pin, side, stored, characteriser, places):
    state, stored, output = pin_state(cell, pin, side, stored)
    title = f"pin energy {cell.full_name} {pin} with {state}"
    trials = [{**pin_trial(characteriser, cell, pin, side, stored, slew), "state": state} for slew, in places]
    [measured] = yield [Request("pin_energy", cell, title, trials, {"inputs": cell.inputs, "output": cell.output},
                                WINDOW_CHARGES + ["output_low", "output_high"], ())]

    try:
        powers = left_powers(characteriser.leakage_power.get(cell.name), cell, pin, side, output, title)
        energies = [window_energies(characteriser, cell, title, trial, values, output, powers)
                    for trial, values in zip(trials, measured)]
    except CharacterisationError as error:
        raise CheckError(f"{error} on the verification decks") from None
    return [{"rise_power": rise, "fall_power": fall} for rise, fall in energies]


def clock_energy_plan(cell, side, characteriser, places):
    vdd = characteriser.corner.vdd
    related, output = cell.clock, cell.output
    sides = [pin for pin in cell.inputs if pin != related]
    context = {"related": related, "output": output, "sides": sides, "thresholds": characteriser.bench_thresholds(),
               "edge_on_rise": "RISE", "edge_on_fall": "FALL"}
    levels = {pin: level(side[pin], vdd) for pin in sides}
    title = f"delay {cell.full_name} {related} to {output} with {when(side)}"
    trials = [{**delay_trial(characteriser, slew, load), "side": levels, "when": when(side)} for slew, load in places]
    required = ["delay_inrise", "delay_infall", "slew_rise", "slew_fall"] + WINDOW_CHARGES
    [measured] = yield [Request("delay", cell, title, trials, context, required, ())]

    # the clock edge leaves the output high after the rise and low after the fall
    high = leakage_power(characteriser, cell, {**side, related: 1, output: 1})
    low = leakage_power(characteriser, cell, {**side, related: 0, output: 0})
    figures = []
    for trial, values in zip(trials, measured):
        for name in ("delay_inrise", "delay_infall", "slew_rise", "slew_fall"):
            if not values[name] > 0:
                raise CheckError(f"{title}: {name} {values[name]} s at slew {trial['slew'] / PS:g} ps, "
                                 f"load {trial['load'] / FF:g} fF")
        rise_charge, fall_charge = window_charges(values)
        rise = -rise_charge * vdd - high * (trial["rise_to"] - trial["rise_from"]) - trial["load"] * vdd * vdd
        fall = -fall_charge * vdd - low * (trial["fall_to"] - trial["fall_from"])
        figures.append({"rise_power": rise, "fall_power": fall})
    return figures


for gate in CELLS.values():
    register(gate.full_name, partial(clock_gate_groups, gate), partial(leakage_plan, cell=gate))


# TABLE CHOICE

def chosen_groups(texts=None, library="cells"):
    """Every registered group of the cells one library carries, or each of their groups on the pins named as
    CELL/PIN."""
    cells = [name for name, cell in RERUNS.items() if cell.library == library]
    if not cells:
        raise CheckError(f"no cell of the {library} library has reruns registered")
    known = {group: rerun for name in cells for group, rerun in RERUNS[name].groups().items()}
    if not texts:
        return known
    chosen = {}
    for text in texts:
        parts = text.split("/")
        if len(parts) != 2:
            raise CheckError(f"table {text!r} is not CELL/PIN")
        cell, pin = parts[0] if parts[0] in RERUNS else kit.full_name(parts[0]), parts[1]
        found = {group: rerun for group, rerun in known.items() if (group.cell, group.pin) == (cell, pin)}
        if not found:
            raise CheckError(f"{text} names no pin with internal power of "
                             f"{', '.join(sorted({group.cell for group in known}))}")
        chosen.update(found)
    return chosen


# LIBRARY
# Figures are read from the written Liberty text in the library's own units,
# so a fault of the writer's unit conversion shows as a disagreement.

def library_units(parsed, path):
    """Seconds, farads and joules per library unit."""
    where = f"library {path}"
    try:
        time = unit_scale(_plain(_one(parsed.get_attributes("time_unit"), "time_unit attributes", where)), "s")
        volts = unit_scale(_plain(_one(parsed.get_attributes("voltage_unit"), "voltage_unit attributes", where)), "V")
        pair = _one(parsed.get_attributes("capacitive_load_unit"), "capacitive_load_unit attributes", where)
        if not isinstance(pair, list) or len(pair) != 2:
            raise CheckError(f"{where} capacitive_load_unit {pair!r} is not a (value, unit) pair")
        farads = capacitance_scale((float(_plain(pair[0])), _plain(pair[1])))
    except (HeaderError, ValueError) as error:
        raise CheckError(f"{where}: {error}") from None
    return time, farads, volts * volts * farads


def read_power_table(parsed, power, group, name, axes, units, where):
    time, farads, joules = units
    table = _one(power.get_groups(name), f"{name} tables", where)
    where = f"{where} {name}"
    template_name = _plain(_one(table.args, "template names", where))
    template = _one(_named(parsed, "power_lut_template", template_name), f"templates named {template_name}", where)
    found = tuple(_plain(template.get(f"variable_{k}")) for k in (1, 2) if template.get(f"variable_{k}"))
    if found != VARIABLES[:axes]:
        raise CheckError(f"{where} template {template_name} has the variables {', '.join(found) or 'none'}, "
                         f"not {', '.join(VARIABLES[:axes])}")

    indexes = []
    for k, scale in zip((1, 2), (time, farads)[:axes]):
        index = _one(_rows(table, f"index_{k}", where), f"index_{k} rows", where)
        indexes.append([value * scale for value in index])
    if axes == 1 and table.get_attributes("index_2"):
        raise CheckError(f"{where} has an index_2 on a table of one axis")
    rows = [[value * joules for value in row] for row in _rows(table, "values", where)]
    shape = [len(indexes[0]), len(indexes[1])] if axes == 2 else [1, len(indexes[0])]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise CheckError(f"{where} values are {len(rows)} rows of {', '.join(str(len(row)) for row in rows)}, "
                         f"where the index gives {shape[0]} of {shape[1]}")
    for k, index in enumerate(indexes, 1):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise CheckError(f"{where} index_{k} is not strictly increasing")
    return Table(group, name, indexes, rows if axes == 2 else rows[0], where)


def power_groups(parsed, cell, path):
    """Every internal_power group of a cell by its pin, related pin and when, bus pins included."""
    where = f"library {path} {cell}"
    found = {}
    written = _one(_named(parsed, "cell", cell), "cell groups", where)
    pins = written.get_groups("pin") + [pin for bus in written.get_groups("bus") for pin in bus.get_groups("pin")]
    for pin in pins:
        pin_name = _plain(_one(pin.args, "pin names", where))
        for power in pin.get_groups("internal_power"):
            group = Group(cell, pin_name, _plain(power.get("related_pin") or ""), _plain(power.get("when") or ""))
            if group in found:
                raise CheckError(f"library {path}: {group.name} has two internal_power groups")
            found[group] = power
    return found


def written_tables(path, chosen):
    """Run identifier, both tables of every chosen group in SI units, and a note on each group of a chosen cell
    that the library carries and the check does not run again. The tables of those groups are read too, so a
    missing or garbled one fails."""
    parsed = read_library(path)
    identifier = run_identifier(parsed, path)
    units = library_units(parsed, path)
    found, notes = [], []
    for cell in sorted({group.cell for group in chosen}):
        written = power_groups(parsed, cell, path)
        known = RERUNS[cell].groups()
        sampled = RERUNS[cell].sampled() if RERUNS[cell].sampled else {}
        unknown = [group.name for group in written if group not in known and group not in sampled]
        if unknown:
            raise CheckError(f"library {path} holds internal power that no rerun knows: {'; '.join(unknown)}")
        for group, rerun in chosen.items():
            if group.cell != cell:
                continue
            if group not in written:
                raise CheckError(f"library {path} has no internal_power group of {group.name}")
            for name in TABLES:
                found.append(read_power_table(parsed, written[group], group, name, rerun.axes, units,
                                              f"library {path} {group.name}"))

        # carried, not run again
        for group, power in written.items():
            if group in chosen:
                continue
            axes = known[group].axes if group in known else sampled[group]
            for name in TABLES:
                read_power_table(parsed, power, group, name, axes, units, f"library {path} {group.name}")
            reason = "not chosen" if group in known else "sampled"
            notes.append(f"not judged ({reason}): {group.name} {' and '.join(TABLES)}")
    return identifier, found, notes


# POINTS

def _inside(value, index, axis, where):
    if any(math.isclose(value, point, rel_tol=1e-9, abs_tol=0.0) for point in index):
        raise CheckError(f"{where}: the unseen point {value:g} is a point of {axis}, "
                         f"so the check would not test interpolation")
    if not index[0] < value < index[-1]:
        raise CheckError(f"{where}: the unseen point {value:g} lies outside {axis} ({index[0]:g} to {index[-1]:g})")


def unseen_places(table, unseen):
    """The header's unseen points on one table, refused on or outside an index."""
    places = []
    for slew, interval, share in unseen:
        _inside(slew, table.indexes[0], "index_1", table.where)
        if len(table.indexes) == 1:
            places.append((slew,))
            continue
        loads = table.indexes[1]
        intervals = list(zip(loads, loads[1:]))
        if not -len(intervals) <= interval < len(intervals):
            raise CheckError(f"{table.where}: index_2 has no interval {interval} for an unseen load")
        low, high = intervals[interval]
        if not low > 0:
            raise CheckError(f"{table.where}: index_2 starts at {low:g}, so no load lies at a share of its log")
        load = float(f"{low * (high / low) ** share:.4g}")
        _inside(load, loads, "index_2", table.where)
        places.append((slew, load))
    return places


def grid_places(table):
    if len(table.indexes) == 1:
        return [(slew,) for slew in table.indexes[0]]
    return [(slew, load) for slew in table.indexes[0] for load in table.indexes[1]]


def table_points(found, chosen, unseen, entries="unseen"):
    if entries not in ENTRIES:
        raise CheckError(f"entries {entries!r} is not one of {', '.join(ENTRIES)}")
    points = []
    for table in found:
        arc_class = f"{chosen[table.group].arc_class} {table.name}"
        points += [Point(table, place, table.value(place), True, arc_class) for place in unseen_places(table, unseen)]
        if entries == "all":
            flat = table.values if len(table.indexes) == 1 else [value for row in table.values for value in row]
            points += [Point(table, place, value, False, arc_class) for place, value in zip(grid_places(table), flat)]
    return points


# RERUNS

def kit_characteriser(corner, runner, scale=SCALE, cells=None):
    """A characteriser whose decks include the kit's own cell file, at the tighter tolerances. A cell with a
    netlist of its own (a bank subcircuit that includes the kit's cell file) has it written under the runner's
    build; cells are the clock gates where None."""
    netlist = kit.cell_spice().resolve()
    netlists = {}
    for cell in cells or [gate.full_name for gate in CELLS.values()]:
        own = RERUNS[cell].netlist
        netlists[cell] = own(runner.build) if own else netlist
    return Characteriser.from_header(corner, runner, netlists, kit_header(corner), scale)


def rerun_plan(characteriser, chosen, points):
    """Each group's event at every place its points need, once for both tables, with the leakage of every cell."""
    places = {}
    for point in points:
        group = places.setdefault(point.table.group, {})
        group.setdefault(point_key(*point.place), point.place)
    groups = list(places)
    cells = sorted({group.cell for group in groups})
    results = yield from together(*[RERUNS[cell].leakage(characteriser) for cell in cells],
                                  *[chosen[group].plan(characteriser, list(places[group].values()))
                                    for group in groups])
    measured = {}
    for group, figures in zip(groups, results[len(cells):]):
        for key, figure in zip(places[group], figures):
            measured[group, key] = figure
    return [Comparison(point, measured[point.table.group, point_key(*point.place)][point.table.name])
            for point in points]


def rerun(characteriser, chosen, points):
    try:
        return characteriser.drive(rerun_plan(characteriser, chosen, points))
    except (CharacterisationError, RunError) as error:
        raise CheckError(f"a rerun failed: {error}") from None


# JUDGEMENT

def class_order(names):
    """The clock-gate classes in their order, then any other class as it first appears."""
    names = list(dict.fromkeys(names))
    return [name for name in CLASS_ORDER if name in names] + [name for name in names if name not in CLASS_ORDER]


def worst_by_class(comparisons):
    worst = classes.worst_by_class(comparisons, lambda comparison: comparison.point.arc_class,
                                   lambda comparison: comparison.share)
    return {name: worst[name] for name in class_order(worst)}


def class_lines(worst):
    return [f"{name:<34} worst {c.error / FJ:7.3f} fJ against {c.bound / FJ:.3f} fJ "
            f"({c.point.written / FJ:.3f} written, {c.measured / FJ:.3f} run), {c.point.where}"
            f"{'  MISSES' if c.misses else ''}" for name, c in worst.items()]


@dataclass
class Verdict:
    identifier: str
    comparisons: list
    tables: int
    report: Path = None
    notes: list = field(default_factory=list)  # groups carried and not judged

    @property
    def unseen(self):
        return [c for c in self.comparisons if c.point.unseen]

    @property
    def entries(self):
        return [c for c in self.comparisons if not c.point.unseen]

    @property
    def missing(self):
        return [c for c in self.comparisons if c.misses]

    @property
    def failing(self):
        return class_order(c.point.arc_class for c in self.missing)

    def lines(self):
        lines = ["Unseen points", *class_lines(worst_by_class(self.unseen))]
        if self.entries:
            lines += ["Grid entries", *class_lines(worst_by_class(self.entries))]
        return lines


def bound_text():
    return f"{RELATIVE:.0%} or {ABSOLUTE / FJ:g} fJ".replace("%", " percent")


def report_text(corner, path, verdict, runner):
    lines = [f"Own energy check, {corner.name}", "",
             f"Generated by drubank check-energy on library {path}, run {verdict.identifier}.",
             f"Each point is run again on decks that include the kit's own cell file, at {SCALE} times tighter "
             f"tolerances, and the written value must lie within {bound_text()} of it, the larger. "
             + (f"Missed on {', '.join(verdict.failing)}." if verdict.failing else "Every class passes."), "",
             *verdict.lines(), "",
             f"{verdict.tables} tables, {len(verdict.unseen)} unseen points and {len(verdict.entries)} grid entries "
             f"({runner.simulated} trials simulated in this run, in {runner.started} ngspice processes)."
             + (f" {2 * len(verdict.notes)} tables are carried and not judged." if verdict.notes else ""),
             *(["", *verdict.notes] if verdict.notes else []), "",
             f"{'group':<52} {'table':<10} {'kind':<6} {'slew ps':>8} {'load fF':>8} {'written fJ':>10} "
             f"{'run fJ':>10} {'error fJ':>8}"]
    for c in verdict.comparisons:
        point = c.point
        load = f"{point.place[1] / FF:g}" if len(point.place) == 2 else ""
        lines.append(f"{point.table.group.name:<52} {point.table.name:<10} {'unseen' if point.unseen else 'grid':<6} "
                     f"{point.place[0] / PS:>8g} {load:>8} {point.written / FJ:>10.4f} {c.measured / FJ:>10.4f} "
                     f"{c.error / FJ:>8.4f}{'  MISSES' if c.misses else ''}")
    return "\n".join(lines) + "\n"


def macros_path(build, corner):
    return Path(build) / "lib" / corner.name / f"drubank_macros_{corner.name}.lib"


def chosen_library(chosen):
    kinds = sorted({RERUNS[group.cell].library for group in chosen})
    if len(kinds) != 1:
        raise CheckError("no table to check" if not kinds else
                         f"the chosen tables lie in the {' and the '.join(kinds)} libraries; check one at a time")
    return kinds[0]


def check(corner, build, chosen, entries="unseen", jobs=2, path=None):
    """The chosen groups, all of the cells library or all of the macros library, whose copy under build is read
    where no path is given."""
    build = Path(build)
    kind = chosen_library(chosen)
    report = build / REPORTS[kind][bool(path)]
    report.unlink(missing_ok=True)  # a failed check leaves no report of an earlier pass
    if path:
        path = Path(path)
    else:
        path = library.library_path(build, corner) if kind == "cells" else macros_path(build, corner)
    identifier, found, notes = written_tables(path, chosen)
    points = table_points(found, chosen, decks.settings()["energy_unseen"], entries)
    if not points:
        raise CheckError("no table to check")
    runner = Runner(build, jobs=jobs)
    characteriser = kit_characteriser(corner, runner, cells=sorted({group.cell for group in chosen}))
    comparisons = rerun(characteriser, chosen, points)
    verdict = Verdict(identifier, comparisons, len(found), notes=notes)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(corner, path, verdict, runner))
    verdict.report = report
    return verdict
