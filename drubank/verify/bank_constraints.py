from dataclasses import dataclass, field
from pathlib import Path

from drubank import assemble, bank_constraint, decks, kit, library, search, tables
from drubank.characterise import Characteriser
from drubank.constraint import EDGES, TABLES
from drubank.corners import kit_header
from drubank.plans import CharacterisationError, together
from drubank.runner import RunError, Runner
from drubank.verify import bank_pulse_width as pulse, classes
from drubank.verify.constraints import (LIMIT, PS, PULSE, SAFE_MARGIN, UNSAFE_MARGIN, CheckError, _named, _one,
                                        _plain, exceeds, read_library, read_table, run_identifier, time_scale)

MACRO = "drubank_flop8"
REPORT = Path("reports") / "bank_constraints_unseen.txt"
EDGE_OF = {table: edge for edge, table in TABLES.items()}


# ENTRIES CI CONFIRMS
# The first index point of every table: the smallest slews, where the internal clock delay weighs most.
# A one-axis table is a table of one column.
def ci_entries(index_1, index_2=(None,)):
    return [(0, 0)]


def every_entry(index_1, index_2=(None,)):
    return [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]


ENTRY_LISTS = {"ci": ci_entries, "all": every_entry}


@dataclass(frozen=True)
class Table:
    """One written constraint table of the bank, read from each pin that carries it."""
    entry: str  # values entry name, such as drubank_flop8.SCE.setup_rising.GATE1
    table: str
    index_1: list  # seconds
    index_2: list
    values: dict  # pin to rows, seconds

    @property
    def group(self):
        return bank_constraint.entries()[self.entry][0]

    @property
    def kind(self):
        return bank_constraint.entries()[self.entry][1]

    @property
    def arc_class(self):
        group = self.group
        return f"{group.pin} {self.kind}_rising {self.table}" + (f" when {group.when}" if group.state else "")

    def written(self, x, y):
        """Each pin's value at a slew pair, by the library's interpolation."""
        try:
            return {pin: tables.interpolate(self.index_1, self.index_2, rows, x, y) for pin, rows in self.values.items()}
        except tables.TableError as error:
            raise CheckError(f"{self.entry} {self.table}: {error}") from None


# LIBRARY

def left_out_groups(keys, corner):
    """Entry names that signoff/pending lists as left out of the library at this corner."""
    found = set()
    for key in keys:
        fields = key.removeprefix(library.MISSED).split("/") if key.startswith(library.MISSED) else []
        if len(fields) >= 4 and fields[0] == MACRO and fields[1] == corner.name:
            found.add(".".join([MACRO, *fields[2:]]))
    return found


def pin_groups(cell, name):
    pins = _named(cell, "pin", name)
    for bus in cell.get_groups("bus"):
        pins += _named(bus, "pin", name)
    return pins


def timing_of(cell, pin_name, group, kind, where):
    pin = _one(pin_groups(cell, pin_name), f"pin groups {pin_name}", where)
    found = [timing for timing in pin.get_groups("timing")
             if _plain(timing.get("timing_type")) == f"{kind}_rising"
             and _plain(timing.get("when")) == group.when]
    return found


def written_tables(path, names, left_out=frozenset()):
    """Run identifier, every written table of the named groups, and notes on the groups not judged."""
    parsed = read_library(path)
    identifier = run_identifier(parsed, path)
    scale = time_scale(parsed, path)
    cell = _one(_named(parsed, "cell", MACRO), f"cell groups {MACRO}", f"library {path}")
    where = f"library {path} {MACRO}"
    found, notes = [], []
    for name in names:
        if name == pulse.ENTRY:
            tables_left_out = pulse.left_out_tables(name, left_out)
            pulse_tables, pulse_notes = pulse.written_tables(parsed, cell, scale, where, tables_left_out)
            found += pulse_tables
            notes += pulse_notes
            continue
        group, kind = bank_constraint.entries()[name]
        pins = library.constraint_pins(name)
        timings = {pin: timing_of(cell, pin, group, kind, where) for pin in pins}
        if name in left_out:
            written = [pin for pin, timing in timings.items() if timing]
            if written:
                raise CheckError(f"{where} {', '.join(written)} {kind}_rising when {group.when} is written, but "
                                 f"signoff/pending lists it as left out")
            continue
        per_table = {table: {} for table in TABLES.values()}
        indexes = {}
        for pin, timing in timings.items():
            timing = _one(timing, f"{kind}_rising timing groups when {group.when}", f"{where} {pin}")
            pin_where = f"{where} {pin} {kind}_rising when {group.when}"
            if _plain(timing.get("related_pin")) != "CLK":
                raise CheckError(f"{pin_where} is related to {_plain(timing.get('related_pin'))}, not CLK")
            if _plain(timing.get("sdf_cond")) != group.sdf_cond:
                raise CheckError(f"{pin_where} has sdf_cond {_plain(timing.get('sdf_cond'))!r}, "
                                 f"not {group.sdf_cond!r}")
            for table in TABLES.values():
                axes, values = read_table(parsed, timing, table, 2, scale, pin_where)
                if indexes.setdefault(table, axes) != axes:
                    raise CheckError(f"{pin_where} {table} has another index than {pins[0]}")
                per_table[table][pin] = values
        found += [Table(name, table, *indexes[table], per_table[table]) for table in TABLES.values()]
    unknown = stray_groups(cell)
    if unknown:
        raise CheckError(f"library {path} {MACRO} carries constraint groups no search made: {', '.join(unknown)}")
    return identifier, found, notes


def stray_groups(cell):
    """Setup and hold groups on any pin of the bank that no constraint group of the search accounts for, and a pulse
    width on any pin but CLK."""
    expected = {(pin, f"{kind}_rising", group.when) for name, (group, kind) in bank_constraint.entries().items()
                for pin in library.constraint_pins(name)}
    pins = [(_plain(pin.args[0]), pin) for pin in cell.get_groups("pin")]
    pins += [(_plain(pin.args[0]), pin) for bus in cell.get_groups("bus") for pin in bus.get_groups("pin")]
    stray = []
    for name, pin in pins:
        for timing in pin.get_groups("timing"):
            timing_type = _plain(timing.get("timing_type"))
            if timing_type.startswith(("setup", "hold")):
                key = (name, timing_type, _plain(timing.get("when")))
                if key not in expected:
                    stray.append(f"{name} {timing_type} when {key[2]}")
            elif timing_type == PULSE and name != pulse.CLOCK:
                stray.append(f"{name} {timing_type}")
    return stray


# VERIFICATION DECKS

def verification_netlist(build):
    """The bank subcircuit with the kit's own cell file included, never the assembled cell copies."""
    path = Path(build) / "verify" / "netlist" / f"{MACRO}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = assemble.macro_netlist(MACRO, copies=False) + f".include {kit.cell_spice().resolve()}\n"
    path.write_text(text)
    return path.resolve()


def kit_characteriser(corner, runner, build):
    return Characteriser.from_header(corner, runner, {MACRO: verification_netlist(build)}, kit_header(corner))


# SEARCHES AND CONFIRMATIONS

@dataclass(frozen=True)
class Outcome:
    table: Table
    related: float
    constrained: float
    written: dict  # pin to the library's value
    lanes: list  # searched lane values
    trials: int

    @property
    def strictest(self):
        return bank_constraint.worst_lane([{"value": value} for value in self.lanes])[0]

    @property
    def error(self):
        """Largest distance of a written pin from the strictest lane, which every pin must carry."""
        return max(abs(value - self.strictest) for value in self.written.values())

    @property
    def where(self):
        return f"{self.table.entry} {self.table.table} at CLK slew {self.related / PS:g} ps, " \
               f"constrained slew {self.constrained / PS:g} ps"


def search_plan(characteriser, table, x, y):
    """A search from each lane's written value plus and minus 8 ps; a lane whose value confirms needs no more."""
    written = table.written(x, y)
    case = bank_constraint.case(table.group, table.kind, EDGE_OF[table.table])
    start = [search.lattice(written[pin]) for pin in library.constraint_pins(table.entry)]
    result = yield from bank_constraint.search_plan(characteriser, case, x, y, start)
    return Outcome(table, x, y, written, [lane["value"] for lane in result["lanes"]], result["trials"])


@dataclass(frozen=True)
class Confirmation:
    """A written entry of every pin that carries a table. The bus entry is the strictest bit, so each pin's value
    is tried in every lane: all lanes pass on its safe side and at least one fails on its unsafe side."""
    table: Table
    related: float
    constrained: float
    written: dict  # pin to its written entry
    safe: dict  # pin to each lane's outcome on that pin's safe side
    unsafe: dict  # pin to each lane's outcome on its unsafe side

    def pin_confirmed(self, pin):
        return all(self.safe[pin]) and not all(self.unsafe[pin])

    @property
    def confirmed(self):
        return all(self.pin_confirmed(pin) for pin in self.written)

    def text(self):
        lanes = self.table.group.lanes
        failing = []
        for pin in self.written:
            if self.pin_confirmed(pin):
                continue
            safe = ", ".join(lane for lane, passed in zip(lanes, self.safe[pin]) if not passed)
            failing.append(f"{pin} {self.written[pin] / PS:g} ps: " +
                           (f"{safe} FAIL {SAFE_MARGIN / PS:g} ps on the safe side" if safe else
                            f"every lane passes {UNSAFE_MARGIN / PS:g} ps on the unsafe side"))
        return (f"{self.table.arc_class} at {self.related / PS:g} ps, {self.constrained / PS:g} ps: "
                + ("; ".join(failing) if failing else "confirmed"))


def confirm_plan(characteriser, table, i, j):
    vdd = characteriser.corner.vdd
    x, y = table.index_1[i], table.index_2[j]
    case = bank_constraint.case(table.group, table.kind, EDGE_OF[table.table])
    lanes = len(table.group.lanes)
    written = {pin: rows[i][j] for pin, rows in table.values.items()}
    far = bank_constraint.far_point(characteriser, x, y)
    where = f"{table.entry} {table.table} at {x:.4g}, {y:.4g}"
    [measured] = yield [bank_constraint.request(characteriser, case, x, y, [[far] * lanes])]
    references = bank_constraint.reference_delays(case, measured[0], vdd, where)

    # one pair of rows for each distinct written value
    offsets = sorted({point for value in written.values()
                      for point in (search.lattice(value + SAFE_MARGIN), search.lattice(value - UNSAFE_MARGIN))})
    [measured] = yield [bank_constraint.request(characteriser, case, x, y, [[point] * lanes for point in offsets],
                                                references)]
    outcomes = {point: bank_constraint.lane_outcomes(case, values, references, vdd)
                for point, values in zip(offsets, measured)}
    safe = {pin: outcomes[search.lattice(value + SAFE_MARGIN)] for pin, value in written.items()}
    unsafe = {pin: outcomes[search.lattice(value - UNSAFE_MARGIN)] for pin, value in written.items()}
    return Confirmation(table, x, y, written, safe, unsafe)


def drive(characteriser, plans, what):
    try:
        return characteriser.drive(together(*plans))
    except (search.SearchError, CharacterisationError, RunError) as error:
        raise CheckError(f"{what} failed to run: {error}") from None


# JUDGEMENT

def worst_by_class(outcomes):
    return classes.worst_by_class(outcomes, lambda outcome: outcome.table.arc_class, lambda outcome: outcome.error)


def class_lines(worst):
    return [f"{name:<44} worst {outcome.error / PS:7.3f} ps, {outcome.where}"
            f"{f'  EXCEEDS {LIMIT / PS:g} ps' if exceeds(outcome.error) else ''}"
            for name, outcome in sorted(worst.items())]


@dataclass
class Verdict:
    identifier: str
    outcomes: list
    confirmations: list
    report: Path = None
    notes: list = field(default_factory=list)  # groups not judged

    @property
    def worst(self):
        return worst_by_class(self.outcomes)

    @property
    def unseen_failing(self):
        return [name for name, outcome in sorted(self.worst.items()) if exceeds(outcome.error)]

    @property
    def unconfirmed(self):
        return [confirmation for confirmation in self.confirmations if not confirmation.confirmed]

    @property
    def failing(self):
        return self.unseen_failing + ([f"{len(self.unconfirmed)} written entries"] if self.unconfirmed else [])


def outcome_row(outcome):
    if isinstance(outcome, pulse.Outcome):
        constrained, searched, written = "", outcome.searched, outcome.written
    else:
        constrained, searched = f"{outcome.constrained / PS:g}", outcome.strictest
        written = max(outcome.written.values(), key=lambda value: abs(value - outcome.strictest))
    return (f"{outcome.table.arc_class:<44} {outcome.related / PS:>10g} {constrained:>14} {searched / PS:>11g} "
            f"{written / PS:>11.3f} {outcome.error / PS:>8.3f}")


def report_text(corner, path, entries, verdict, runner):
    lines = [f"Own constraint check of {MACRO}, {corner.name}", "",
             f"Generated by drubank check-bank-constraints on library {path}, run {verdict.identifier}.",
             f"Written entries confirmed ({entries}) must pass {SAFE_MARGIN / PS:g} ps on their safe side in every "
             f"lane and fail {UNSAFE_MARGIN / PS:g} ps on the unsafe side in at least one. A pulse-width entry is "
             f"tried in each sense its table stands for in place of lanes. At the unseen points every pin's table "
             f"must lie within {LIMIT / PS:g} ps of the strictest searched lane, and a pulse-width table within "
             f"{LIMIT / PS:g} ps of its longest searched sense, per arc class. "
             + (f"Failed on {', '.join(verdict.failing)}." if verdict.failing else "Every class passes."),
             *(["", *verdict.notes] if verdict.notes else []), "",
             "Written entries",
             f"{len(verdict.confirmations) - len(verdict.unconfirmed)} of {len(verdict.confirmations)} confirm",
             *[f"DOES NOT CONFIRM {c.text()}" for c in verdict.unconfirmed], "",
             "Unseen points", *class_lines(verdict.worst), "",
             f"{len(verdict.confirmations)} confirmations and {len(verdict.outcomes)} searches "
             f"({runner.simulated} trials simulated in this run, in {runner.started} ngspice processes).", "",
             f"{'class':<44} {'related ps':>10} {'constrained ps':>14} {'searched ps':>11} {'library ps':>11} "
             f"{'error ps':>8}", *[outcome_row(outcome) for outcome in verdict.outcomes]]
    return "\n".join(lines) + "\n"


def chosen_entries(texts=None):
    known = [*bank_constraint.entries(), pulse.ENTRY]
    if not texts:
        return known
    wanted = [text.replace("/", ".") for text in texts]
    unknown = [text for text, name in zip(texts, wanted) if name not in known]
    if unknown:
        raise CheckError(f"{', '.join(unknown)} names no constraint group of {MACRO}")
    return [name for name in known if name in wanted]


def check(corner, build, names, entries="ci", jobs=2, path=None, left_out=frozenset()):
    build = Path(build)
    report = build / REPORT
    report.unlink(missing_ok=True)
    path = Path(path) if path else Path(build) / "lib" / corner.name / f"drubank_macros_{corner.name}.lib"
    identifier, every_table, notes = written_tables(path, names, left_out)
    if not every_table:
        raise CheckError(f"library {path} holds no {MACRO} constraint table to check"
                         + "".join(f"; {note}" for note in notes))
    found = [table for table in every_table if isinstance(table, Table)]
    pulses = [table for table in every_table if isinstance(table, pulse.Table)]
    settings = decks.settings()
    unseen, pulse_unseen = settings["constraint_unseen"], settings["pulse_unseen"]
    for table in pulses:
        pulse.check_unseen(table, pulse_unseen)
    for table in found:
        for axis, index in ((0, table.index_1), (1, table.index_2)):
            for point in unseen:
                if any(abs(point[axis] - value) < 1e-18 for value in index):
                    raise CheckError(f"{table.entry} {table.table}: the unseen slew {point[axis] / PS:g} ps is a "
                                     f"point of index_{axis + 1}")
                if not index[0] < point[axis] < index[-1]:
                    raise CheckError(f"{table.entry} {table.table}: the unseen slew {point[axis] / PS:g} ps lies "
                                     f"outside index_{axis + 1}, so the check would test extrapolation")
    runner = Runner(build, jobs=jobs)
    characteriser = kit_characteriser(corner, runner, build)
    confirmations = drive(characteriser, [confirm_plan(characteriser, table, i, j) for table in found
                                          for i, j in ENTRY_LISTS[entries](table.index_1, table.index_2)]
                          + [pulse.confirm_plan(characteriser, table, i) for table in pulses
                             for i, _ in ENTRY_LISTS[entries](table.index)], "a confirmation")
    outcomes = drive(characteriser, [search_plan(characteriser, table, x, y) for table in found for x, y in unseen]
                     + [pulse.search_plan(characteriser, table, slew) for table in pulses for slew in pulse_unseen],
                     "a search")
    verdict = Verdict(identifier, outcomes, confirmations, notes=notes)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(corner, path, entries, verdict, runner))
    verdict.report = report
    return verdict
