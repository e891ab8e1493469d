import math
import re
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from drubank import constraint, decks, kit, library, pulse_width, search, tables
from drubank.cells import CELLS, clock_gate
from drubank.characterise import Characteriser
from drubank.corners import kit_header
from drubank.liberty.header import HeaderError, unit_scale
from drubank.plans import CharacterisationError, together
from drubank.runner import RunError, Runner
from drubank.verify import classes

LIMIT = 5e-12  # seconds, absolute, one figure per arc class
ROUNDING = 1e-18  # float rounding of the difference of two times, so an error of exactly 5 ps passes
SAFE_MARGIN = 2e-12  # a written entry passes this far on its safe side
UNSAFE_MARGIN = 3e-12  # and fails this far on its unsafe side, in at least one mode it merges
PULSE = "min_pulse_width"
TABLES = ("rise_constraint", "fall_constraint")
VARIABLES = {2: ("related_pin_transition", "constrained_pin_transition"), 1: ("related_pin_transition",)}
TIMING_TYPES = ("setup_rising", "hold_rising", PULSE)
CLASS_ORDER = [f"{timing_type} {table}" for timing_type in TIMING_TYPES for table in TABLES]
RUN = re.compile(r"\brun ([0-9a-f]{12})\b")
REPORT = Path("reports") / "constraints_unseen.txt"
COMMITTED_REPORT = Path("reports") / "constraints_unseen_committed.txt"
PS = 1e-12


class CheckError(RuntimeError):
    pass


Group = namedtuple("Group", "cell pin timing_type")


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    timing_type: str
    table: str
    related: float  # seconds, CLK slew
    constrained: float  # seconds, constrained pin slew, None on a pulse-width table
    interpolated: float  # seconds, the library's value at this point

    @property
    def arc_class(self):
        return f"{self.timing_type} {self.table}"

    @property
    def where(self):
        slews = f"CLK slew {self.related / PS:g} ps"
        if self.constrained is not None:
            slews += f", {self.pin} slew {self.constrained / PS:g} ps"
        return f"{self.cell} {self.pin} at {slews}"


@dataclass(frozen=True)
class Outcome:
    point: Point
    searched: float  # seconds
    trials: int

    @property
    def error(self):
        return abs(self.searched - self.point.interpolated)


@dataclass(frozen=True)
class Entry(Point):
    """A written entry, where the library's value is the entry itself."""

    @property
    def value(self):
        return self.interpolated

    @property
    def safe(self):
        return search.lattice(self.value + SAFE_MARGIN)

    @property
    def unsafe(self):
        return search.lattice(self.value - UNSAFE_MARGIN)


@dataclass(frozen=True)
class Confirmation:
    entry: Entry
    outcomes: dict  # mode: (passes on the safe side, passes on the unsafe side)

    @property
    def confirmed(self):
        return (all(safe for safe, _ in self.outcomes.values())
                and any(not unsafe for _, unsafe in self.outcomes.values()))

    def text(self):
        modes = ", ".join(f"{mode} {'passes' if safe else 'FAILS'} at +{SAFE_MARGIN / PS:g} ps and "
                          f"{'PASSES' if unsafe else 'fails'} at -{UNSAFE_MARGIN / PS:g} ps"
                          for mode, (safe, unsafe) in self.outcomes.items())
        return f"{self.entry.arc_class} {self.entry.value / PS:g} ps, {self.entry.where}: {modes}"


def exceeds(error):
    return error > LIMIT + ROUNDING


# GROUPS

def default_groups():
    """Every constraint group of both clock gates."""
    return [Group(*name.rsplit(".", 2)) for cell in CELLS.values() for name in library.cell_groups(cell.full_name)]


def chosen_groups(texts=None):
    known = default_groups()
    if not texts:
        return known
    chosen = []
    for text in texts:
        parts = text.split("/")
        if len(parts) != 3:
            raise CheckError(f"table group {text!r} is not CELL/PIN/TIMING_TYPE")
        group = Group(kit.full_name(parts[0]), parts[1], parts[2])
        if group not in known:
            raise CheckError(f"{text} is no constraint group of {', '.join(cell.name for cell in CELLS.values())}")
        if group not in chosen:
            chosen.append(group)
    return chosen


def left_out_tables(keys, corner):
    """(group, table) pairs that signoff/pending lists as left out of the library at this corner."""
    found = set()
    for key in keys:
        if not key.startswith(library.MISSED):
            continue
        fields = key.removeprefix(library.MISSED).split("/")
        if len(fields) not in (4, 5) or fields[1] != corner.name:
            continue
        cell, _, pin, timing_type = fields[:4]
        if timing_type not in TIMING_TYPES:
            continue
        group = Group(cell, pin, timing_type)
        for table in (fields[4:] or TABLES):
            if table in TABLES:
                found.add((group, table))
    return frozenset(found)


# LIBRARY
# Every figure is read from the written Liberty text, never from the values
# beside it, so a fault of the writer shows as a disagreement.

def _plain(value):
    return str(getattr(value, "value", value))


def _one(found, what, where):
    if len(found) != 1:
        raise CheckError(f"{where} has {len(found)} {what}, expected one")
    return found[0]


def _named(parent, kind, name):
    return [group for group in parent.get_groups(kind) if group.args and _plain(group.args[0]) == name]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"library {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"library {path} does not parse: {error}") from None


def run_identifier(parsed, path):
    comments = " ".join(_plain(value) for value in parsed.get_attributes("comment"))
    match = RUN.search(comments)
    if not match:
        raise CheckError(f"library {path} names no run identifier in its comment")
    return match.group(1)


def time_scale(parsed, path):
    unit = _one(parsed.get_attributes("time_unit"), "time_unit attributes", f"library {path}")
    try:
        return unit_scale(_plain(unit), "s")
    except HeaderError as error:
        raise CheckError(f"library {path}: {error}") from None


def _row(text, where):
    numbers = []
    for item in _plain(text).split(","):
        try:
            value = float(item)
        except ValueError:
            raise CheckError(f"{where} holds {item.strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{where} holds {item.strip()!r}, not a finite number")
        numbers.append(value)
    return numbers


def _rows(table, name, where):
    rows = _one(table.get_attributes(name), f"{name} attributes", where)
    return [_row(row, f"{where} {name}") for row in (rows if isinstance(rows, list) else [rows])]


def read_table(parsed, timing, name, dimensions, scale, where, variables=None, index_scales=None):
    """Indexes and values of one table in SI units; a constraint table's by default, in seconds."""
    variables = variables or VARIABLES[dimensions]
    index_scales = index_scales or (scale,) * dimensions
    table = _one(timing.get_groups(name), f"{name} tables", where)
    where = f"{where} {name}"
    template_name = _plain(_one(table.args, "template names", where))
    template = _one(_named(parsed, "lu_table_template", template_name), f"templates named {template_name}", where)
    found = tuple(_plain(template.get(f"variable_{k}")) for k in (1, 2) if template.get(f"variable_{k}"))
    if found != variables:
        raise CheckError(f"{where} template {template_name} has the variables {', '.join(found) or 'none'}, "
                         f"not {', '.join(variables)}")

    indexes = []
    for k in range(1, dimensions + 1):
        index = _one(_rows(table, f"index_{k}", where), f"index_{k} rows", where)
        indexes.append([value * index_scales[k - 1] for value in index])
    if dimensions == 1 and table.get_attributes("index_2"):
        raise CheckError(f"{where} has an index_2 on a one-axis table")
    values = [[value * scale for value in row] for row in _rows(table, "values", where)]
    shape = [len(indexes[0]), len(indexes[1])] if dimensions == 2 else [1, len(indexes[0])]
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise CheckError(f"{where} values are {len(values)} rows of {', '.join(str(len(row)) for row in values)}, "
                         f"where the index gives {shape[0]} of {shape[1]}")
    return indexes, (values if dimensions == 2 else values[0])


def _on_index(value, index):
    return any(math.isclose(value, point, rel_tol=1e-9, abs_tol=1e-18) for point in index)


def timing_group(parsed, group, path):
    gate = clock_gate(group.cell)
    where = f"library {path} {group.cell}"
    cell = _one(_named(parsed, "cell", group.cell), "cell groups", where)
    pin = _one(_named(cell, "pin", group.pin), f"pin groups {group.pin}", where)
    where = f"{where} {group.pin}"
    timings = [found for found in pin.get_groups("timing") if _plain(found.get("timing_type")) == group.timing_type]
    timing = _one(timings, f"{group.timing_type} timing groups", where)
    where = f"{where} {group.timing_type}"
    if _plain(timing.get("related_pin")) != gate.clock:
        raise CheckError(f"{where} is related to {_plain(timing.get('related_pin'))}, not {gate.clock}")
    if group.timing_type == PULSE and _plain(timing.get("related_output_pin")) != gate.output:
        raise CheckError(f"{where} names {_plain(timing.get('related_output_pin'))} as related_output_pin, "
                         f"not {gate.output}")
    return timing, where


def whole_group_left_out(parsed, group, path, left_out):
    if not all((group, name) in left_out for name in TABLES):
        return False
    for cell in _named(parsed, "cell", group.cell):
        for pin in _named(cell, "pin", group.pin):
            if any(_plain(found.get("timing_type")) == group.timing_type for found in pin.get_groups("timing")):
                raise CheckError(f"library {path} {group.cell} {group.pin} {group.timing_type} is written, but "
                                 f"signoff/pending lists it as left out")
    return True


def written_tables(group, timing, where, left_out):
    """Tables a group must hold: every table but those listed as left out, which must be absent."""
    names = []
    for name in TABLES:
        if (group, name) in left_out:
            if timing.get_groups(name):
                raise CheckError(f"{where} {name} is written, but signoff/pending lists it as left out")
            continue
        names.append(name)
    return names


def written_group_tables(path, groups, left_out):
    """Run identifier, and each written table as (group, name, indexes, values, where), in seconds."""
    parsed = read_library(path)
    identifier = run_identifier(parsed, path)
    scale = time_scale(parsed, path)
    found = []
    for group in groups:
        if whole_group_left_out(parsed, group, path, left_out):
            continue
        timing, where = timing_group(parsed, group, path)
        dimensions = 1 if group.timing_type == PULSE else 2
        for name in written_tables(group, timing, where, left_out):
            indexes, values = read_table(parsed, timing, name, dimensions, scale, where)
            found.append((group, name, indexes, values, f"{where} {name}"))
    return identifier, found


def library_points(path, groups, unseen, pulse_unseen, left_out=frozenset()):
    """Run identifier and the library's interpolated value at every unseen point of every table."""
    identifier, found = written_group_tables(path, groups, left_out)
    return identifier, unseen_points(found, unseen, pulse_unseen)


def library_entries(path, groups, left_out=frozenset()):
    """Run identifier and every written entry of every table."""
    identifier, found = written_group_tables(path, groups, left_out)
    return identifier, written_entries(found)


def unseen_points(found, unseen, pulse_unseen):
    points = []
    for group, name, indexes, values, where in found:
        pulse = group.timing_type == PULSE
        for unseen_point in (pulse_unseen if pulse else unseen):
            coordinates = [unseen_point] if pulse else list(unseen_point)
            for axis, (value, index) in enumerate(zip(coordinates, indexes), 1):
                if _on_index(value, index):
                    raise CheckError(f"{where}: the unseen slew {value / PS:g} ps is a point of "
                                     f"index_{axis}, so the check would not test interpolation")
            try:
                if pulse:
                    value = tables.interpolate_1d(indexes[0], values, coordinates[0])
                else:
                    value = tables.interpolate(indexes[0], indexes[1], values, *coordinates)
            except tables.TableError as error:
                raise CheckError(f"{where}: {error}") from None
            points.append(Point(group.cell, group.pin, group.timing_type, name, coordinates[0],
                                None if pulse else coordinates[1], value))
    return points


def written_entries(found):
    entries = []
    for group, name, indexes, values, _ in found:
        if group.timing_type == PULSE:
            entries += [Entry(group.cell, group.pin, group.timing_type, name, x, None, value)
                        for x, value in zip(indexes[0], values)]
        else:
            entries += [Entry(group.cell, group.pin, group.timing_type, name, x, y, values[i][j])
                        for i, x in enumerate(indexes[0]) for j, y in enumerate(indexes[1])]
    return entries


# SEARCHES

def kit_characteriser(corner, runner):
    """A characteriser whose decks include the kit's own cell file, never an assembled copy."""
    netlist = kit.cell_spice().resolve()
    return Characteriser.from_header(corner, runner, {cell.full_name: netlist for cell in CELLS.values()},
                                     kit_header(corner))


def search_plan(characteriser, point):
    gate = clock_gate(point.cell)
    bracket = search.narrow_bracket(point.interpolated)
    if point.timing_type == PULSE:
        return pulse_width.entry_plan(characteriser, gate, point.table, point.related, bracket)
    edge = {table: edge for edge, table in constraint.TABLES.items()}[point.table]
    arc = constraint.Arc(gate, point.pin, point.timing_type.removesuffix("_rising"), edge)
    return constraint.search_plan(characteriser, arc, point.related, point.constrained, bracket)


def search_points(characteriser, points):
    """Every search advances in the same rounds."""
    try:
        results = characteriser.drive(together(*[search_plan(characteriser, point) for point in points]))
    except (search.SearchError, CharacterisationError, RunError) as error:
        raise CheckError(f"a search failed: {error}") from None
    return [Outcome(point, result["value"], result["trials"]) for point, result in zip(points, results)]


def confirm_plan(characteriser, entry):
    gate = clock_gate(entry.cell)
    points = [entry.unsafe, entry.safe]
    if entry.timing_type == PULSE:
        found = yield from pulse_width.entry_outcomes_plan(characteriser, gate, entry.table, entry.related, points)
        return Confirmation(entry, {mode: (outcomes[entry.safe], outcomes[entry.unsafe])
                                    for mode, outcomes in found.items()})
    edge = {table: edge for edge, table in constraint.TABLES.items()}[entry.table]
    arc = constraint.Arc(gate, entry.pin, entry.timing_type.removesuffix("_rising"), edge)
    outcomes, _, _ = yield from constraint.outcomes_plan(characteriser, arc, entry.related, entry.constrained, points,
                                                         constraint.pair_reference(arc))
    return Confirmation(entry, {arc.name: (outcomes[entry.safe], outcomes[entry.unsafe])})


def confirm_entries(characteriser, entries):
    """Every confirmation advances in the same rounds."""
    try:
        return characteriser.drive(together(*[confirm_plan(characteriser, entry) for entry in entries]))
    except (search.SearchError, CharacterisationError, RunError) as error:
        raise CheckError(f"a confirmation failed to run: {error}") from None


# JUDGEMENT

def worst_by_class(outcomes):
    found = classes.worst_by_class(outcomes, lambda outcome: outcome.point.arc_class, lambda outcome: outcome.error)
    return {name: found[name] for name in sorted(found, key=CLASS_ORDER.index)}


def class_lines(worst):
    return [f"{name:<32} worst {outcome.error / PS:7.3f} ps, {outcome.point.where}"
            f"{f'  EXCEEDS {LIMIT / PS:g} ps' if exceeds(outcome.error) else ''}" for name, outcome in worst.items()]


def confirmation_lines(confirmations):
    lines = []
    for name in CLASS_ORDER:
        chosen = [c for c in confirmations if c.entry.arc_class == name]
        if chosen:
            missed = [c for c in chosen if not c.confirmed]
            lines.append(f"{name:<32} {len(chosen) - len(missed)} of {len(chosen)} entries confirm"
                         f"{f'  {len(missed)} DO NOT CONFIRM' if missed else ''}")
    return lines


def report_text(corner, path, identifier, verdict, runner):
    outcomes, worst, confirmations = verdict.outcomes, verdict.worst, verdict.confirmations
    failing = verdict.failing
    lines = [f"Own constraint check, {corner.name}", "",
             f"Generated by drubank check-constraints on library {path}, run {identifier}.",
             f"Every written entry must pass {SAFE_MARGIN / PS:g} ps on its safe side and fail "
             f"{UNSAFE_MARGIN / PS:g} ps on its unsafe side, in every search it merges (at least one failing). "
             f"At the unseen points the bound is {LIMIT / PS:g} ps absolute per arc class. "
             + (f"Failed on {', '.join(failing)}." if failing else "Every class passes."), "",
             "Written entries", *confirmation_lines(confirmations), "",
             *[f"DOES NOT CONFIRM {c.text()}" for c in confirmations if not c.confirmed],
             "Unseen points", *class_lines(worst), "",
             f"{len(confirmations)} confirmations and {len(outcomes)} searches, "
             f"{sum(outcome.trials for outcome in outcomes)} search trials "
             f"({runner.simulated} trials simulated in this run, in {runner.started} ngspice processes).", "",
             f"{'cell':<28} {'pin':<5} {'class':<32} {'related ps':>10} {'constrained ps':>14} "
             f"{'searched ps':>11} {'library ps':>11} {'error ps':>8}"]
    for outcome in outcomes:
        point = outcome.point
        constrained = "" if point.constrained is None else f"{point.constrained / PS:g}"
        lines.append(f"{point.cell:<28} {point.pin:<5} {point.arc_class:<32} {point.related / PS:>10g} "
                     f"{constrained:>14} {outcome.searched / PS:>11g} {point.interpolated / PS:>11.3f} "
                     f"{outcome.error / PS:>8.3f}")
    return "\n".join(lines) + "\n"


@dataclass
class Verdict:
    identifier: str
    outcomes: list
    worst: dict
    confirmations: list
    report: Path = None

    @property
    def unseen_failing(self):
        return [name for name, outcome in self.worst.items() if exceeds(outcome.error)]

    @property
    def unconfirmed(self):
        return [confirmation for confirmation in self.confirmations if not confirmation.confirmed]

    @property
    def failing(self):
        names = self.unseen_failing
        if self.unconfirmed:
            names = names + [f"{len(self.unconfirmed)} written entries"]
        return names


def check(corner, build, groups, jobs=2, path=None, left_out=frozenset()):
    build = Path(build)
    report = build / (REPORT if path is None else COMMITTED_REPORT)
    report.unlink(missing_ok=True)  # a failed check leaves no report of an earlier pass
    path = Path(path) if path else library.library_path(build, corner)
    settings = decks.settings()
    identifier, found = written_group_tables(path, groups, left_out)
    points = unseen_points(found, settings["constraint_unseen"], settings["pulse_unseen"])
    entries = written_entries(found)
    if not points or not entries:
        raise CheckError("no table to check")
    runner = Runner(build, jobs=jobs)
    characteriser = kit_characteriser(corner, runner)
    confirmations = confirm_entries(characteriser, entries)
    outcomes = search_points(characteriser, points)
    verdict = Verdict(identifier, outcomes, worst_by_class(outcomes), confirmations)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(corner, path, identifier, verdict, runner))
    verdict.report = report
    return verdict
