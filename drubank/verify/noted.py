import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from drubank import assemble, bank_delay, bank_energy, bank_leakage, kit, search, tables
from drubank.bank_energy_trials import PIN_TABLES, flop_bank, pin_trial, request, table as pin_table
from drubank.cells import CELLS
from drubank.characterise import Characteriser
from drubank.corners import kit_header
from drubank.liberty.header import HeaderError, capacitance_scale, unit_scale
from drubank.macros import CLOCK_ARCS, bus_bits
from drubank.plans import CharacterisationError, together
from drubank.runner import RunError, Runner
from drubank.verify import constraints, energy
from drubank.verify.constraints import PS, PULSE, CheckError, Group, Point
from drubank.verify.function import node

RELATIVE = 0.05
ABSOLUTE = 2e-12  # seconds, on delays, slews and pulse widths
LEAKAGE_RELATIVE = 0.05
ROUNDING = 1e-9  # share of the bound, so an error of exactly the bound passes
UNSEEN_SLEW = 200e-12  # seconds, between 122 and 282 ps of the written slew index
UNSEEN_LOAD = 30e-15  # farads, between 21.22 and 54.15 fF of the written load index
LEAKAGE_WORD = "10110010"
BANK = "drubank_flop8"
NOTE = "not simulated"
RAN = ("pass", "fail", "open")  # open: every failed item stands on the pending list
FIGURES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
PULSE_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
REPORT = Path("reports") / "noted_arcs.txt"
FF = 1e-15
FJ = 1e-15
PW = 1e-12

DELAY_ARC = re.compile(r"(?P<related>\w+)-(?P<pin>\w+(?:\[\d+\])?)@(?P<when>[^@/\s]+)/(?P<edge>rise|fall)")
PULSE_ARC = re.compile(r"pulse/(?P<related>\w+)-(?P<pin>\w+)/(?P<edge>rise|fall)")
ENERGY_ARC = re.compile(r"energy/(?P<pin>\w+(?:\[\d+\])?)")
ENERGY_PINS = tuple(dict.fromkeys(entry.pin for entry in PIN_TABLES))  # inputs with internal power of their own
COUNTED = re.compile(r"\band (\d+) more$")


class NotedError(RuntimeError):
    pass


class UnreadError(NotedError):
    pass


# NOTED ITEMS

@dataclass(frozen=True)
class Noted:
    text: str  # as the note gives it
    cell: str
    kind: str  # delay, pulse, leakage or energy
    pin: str = None  # output of a delay arc, clock of a pulse width, input of its own energy
    when: str = None
    edge: str = None


def parse_item(text):
    """One noted item, or the reason it cannot be run."""
    counted = COUNTED.search(text)
    if counted:
        raise UnreadError(f"item {text!r} ends a list that gives {counted.group(1)} more items by count alone")
    cell, _, arc = text.partition(" ")
    if not cell or not arc or " " in arc:
        raise UnreadError(f"item {text!r} is not a cell name and an arc")
    if arc == "leakage":
        if cell != BANK:
            raise UnreadError(f"item {text!r} has no method, since leakage states are run for {BANK} alone")
        return Noted(text, cell, "leakage")

    pulse = PULSE_ARC.fullmatch(arc)
    if pulse:
        gate = CELLS.get(cell.removeprefix(kit.LIBRARY + "__"))
        if gate is None or cell != gate.full_name:
            raise UnreadError(f"item {text!r} has no method, since pulse widths are searched on "
                              f"{', '.join(gate.full_name for gate in CELLS.values())} alone")
        if pulse["related"] != gate.clock or pulse["pin"] != gate.clock:
            raise UnreadError(f"item {text!r} has no method, since {cell} has a pulse width on {gate.clock} alone")
        return Noted(text, cell, "pulse", gate.clock, None, pulse["edge"])

    delay = DELAY_ARC.fullmatch(arc)
    if delay:
        outputs = (*bus_bits("Q"), "SO")
        if cell != BANK or delay["related"] != "CLK" or delay["pin"] not in outputs:
            raise UnreadError(f"item {text!r} has no method, since the bank delay bench runs CLK to "
                              f"Q[i] and SO of {BANK} alone")
        when = CLOCK_ARCS[BANK]["SO" if delay["pin"] == "SO" else "Q"][0]
        if delay["when"] != when:
            raise UnreadError(f"item {text!r} has no method, since the bench runs {delay['pin']} in every state "
                              f"of {when} and the arc names {delay['when']}")
        return Noted(text, cell, "delay", delay["pin"], when, delay["edge"])

    pin_energy = ENERGY_ARC.fullmatch(arc)
    if pin_energy:
        if cell != BANK or pin_energy["pin"] not in ENERGY_PINS:
            raise UnreadError(f"item {text!r} has no method, since the bank energy bench runs the own energy of "
                              f"the inputs {', '.join(ENERGY_PINS)} of {BANK} alone")
        return Noted(text, cell, "energy", pin_energy["pin"])
    raise UnreadError(f"item {text!r} does not parse")


def read_items(path):
    """Every item of every note of the arcs check that says it was not simulated."""
    path = Path(path)
    where = f"report {path} unread"
    if not path.is_file():
        raise UnreadError(f"{where}: the file is missing")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise UnreadError(f"{where}: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    not_run = report.get("not_run", []) if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(not_run, list):
        raise UnreadError(f"{where}: it is no signoff report with checks and a not_run list")
    if "arcs" not in checks:
        raise UnreadError(f"{where}: it holds no arcs check" + (", which did not run" if "arcs" in not_run else ""))
    arcs = checks["arcs"]
    if not isinstance(arcs, dict):
        raise UnreadError(f"{where}: the arcs check is {arcs!r}")
    if arcs.get("status") not in RAN or "arcs" in not_run:
        raise UnreadError(f"{where}: the arcs check did not run (status {arcs.get('status')!r})")
    notes = arcs.get("notes")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise UnreadError(f"{where}: the notes of the arcs check are {notes!r}, not a list of strings")

    texts = []
    for note in notes:
        if not note.startswith(NOTE):
            continue
        _, colon, listed = note.partition(": ")
        found = [text.strip() for text in listed.split(", ")] if colon else []
        if not found or not all(found):
            raise UnreadError(f"{where}: the note {note!r} does not list its items")
        for text in found:
            if text not in texts:
                texts.append(text)

    items, reasons = [], []
    for text in texts:
        try:
            items.append(parse_item(text))
        except UnreadError as error:
            reasons.append(str(error))
    if reasons:
        raise UnreadError(f"{where}: {'; '.join(reasons)}")
    return items


# LIBRARIES
# Every figure is read from the written Liberty text, as the constraint check reads it.

@dataclass(frozen=True)
class Library:
    path: Path
    parsed: object = field(repr=False)
    time: float  # seconds per unit
    capacitance: float  # farads per unit
    power: float  # watts per unit


_plain = constraints._plain


def read_library(path, corner):
    parsed = constraints.read_library(path)
    conditions = [_plain(value) for value in parsed.get_attributes("default_operating_conditions")]
    if conditions != [corner.name]:
        raise UnreadError(f"library {path} unread: its default_operating_conditions are "
                          f"{', '.join(conditions) or 'missing'}, not {corner.name}")
    units = parsed.get_attributes("capacitive_load_unit")
    power = parsed.get_attributes("leakage_power_unit")
    try:
        if len(units) != 1 or not isinstance(units[0], list) or len(units[0]) != 2:
            raise HeaderError("capacitive_load_unit is not one (value, unit) pair")
        if len(power) != 1:
            raise HeaderError(f"{len(power)} leakage_power_unit attributes, expected one")
        capacitance = capacitance_scale((float(_plain(units[0][0])), _plain(units[0][1])))
        watts = unit_scale(_plain(power[0]), "W")
    except (HeaderError, ValueError) as error:
        raise UnreadError(f"library {path} unread: {error}") from None
    return Library(Path(path), parsed, constraints.time_scale(parsed, path), capacitance, watts)


def cell_group(libraries, cell):
    found = [(library, group) for library in libraries for group in constraints._named(library.parsed, "cell", cell)]
    if len(found) != 1:
        raise NotedError(f"{len(found)} cell groups {cell} in {', '.join(str(lib.path) for lib in libraries)}, "
                         f"expected one")
    return found[0]


def pin_group(cell, port, where):
    pins = constraints._named(cell, "pin", port)
    for bus in cell.get_groups("bus"):
        pins += constraints._named(bus, "pin", port)
    return constraints._one(pins, f"pin groups {port}", where)


@dataclass(frozen=True)
class Table:
    index_1: list  # seconds
    index_2: list  # farads
    values: list  # seconds


def read_delay_table(library, timing, name, where):
    (index_1, index_2), values = constraints.read_table(library.parsed, timing, name, 2, library.time, where,
                                                        DELAY_VARIABLES, (library.time, library.capacitance))
    return Table(index_1, index_2, values)


def delay_tables(libraries, item):
    library, cell = cell_group(libraries, item.cell)
    where = f"library {library.path} {item.cell}"
    pin = pin_group(cell, item.pin, where)
    where = f"{where} {item.pin}"
    timings = [timing for timing in pin.get_groups("timing") if _plain(timing.get("related_pin")) == "CLK"
               and _plain(timing.get("timing_type")) == "rising_edge" and _plain(timing.get("when")) == item.when]
    timing = constraints._one(timings, f"rising_edge timing groups from CLK with when {item.when}", where)
    return {name: read_delay_table(library, timing, name, where) for name in FIGURES[item.edge]}, where


def pulse_table(libraries, item):
    library, _ = cell_group(libraries, item.cell)
    group = Group(item.cell, item.pin, PULSE)
    name = PULSE_TABLES[item.edge]
    timing, where = constraints.timing_group(library.parsed, group, library.path)
    indexes, values = constraints.read_table(library.parsed, timing, name, 1, library.time, where)
    return group, name, indexes, values, f"{where} {name}"


def leakage_state():
    """The when of the bank's stored word with GATE low."""
    [(_, levels, stored)] = bank_leakage.states((LEAKAGE_WORD,), gates=(0,))
    return bank_leakage.condition(levels, stored)


def leakage_value(libraries, item, when):
    library, cell = cell_group(libraries, item.cell)
    where = f"library {library.path} {item.cell}"
    groups = [group for group in cell.get_groups("leakage_power") if _plain(group.get("when")) == when]
    group = constraints._one(groups, f"leakage_power groups with when {when}", where)
    value = group.get_attributes("value")
    if len(value) != 1 or isinstance(value[0], bool) or not isinstance(value[0], (int, float)):
        raise NotedError(f"{where} leakage_power with when {when} has the value {value!r}, not one number")
    return value[0] * library.power


def energy_tables(libraries, item):
    """Both tables of every internal_power group on the pin by its when, in joules and seconds."""
    library, cell = cell_group(libraries, item.cell)
    where = f"library {library.path} {item.cell}"
    pin = pin_group(cell, item.pin, where)
    where = f"{where} {item.pin}"
    units = energy.library_units(library.parsed, library.path)
    groups = pin.get_groups("internal_power")
    if not groups:
        raise NotedError(f"{where} carries no internal_power group")
    found = {}
    for power in groups:
        related, when = (_plain(power.get(name) or "") for name in ("related_pin", "when"))
        if related:
            raise NotedError(f"{where} has internal power related to {related}, and the bench runs the pin's own "
                             f"energy alone")
        if when in found:
            raise NotedError(f"{where} has two internal_power groups with when {when}")
        try:
            pin_table(item.pin, when)
        except CharacterisationError as error:
            raise NotedError(f"{where}: {error}") from None
        group = energy.Group(item.cell, item.pin, "", when)
        found[when] = {name: energy.read_power_table(library.parsed, power, group, name, 1, units,
                                                     f"{where} when {when}") for name in energy.TABLES}
    return found


# POINTS

def grid_and_unseen(table, where):
    """The middle entry of both indexes, and the unseen point with the table bilinear there."""
    i, j = len(table.index_1) // 2, len(table.index_2) // 2
    for value, index, axis in ((UNSEEN_SLEW, table.index_1, 1), (UNSEEN_LOAD, table.index_2, 2)):
        if not index[0] < value < index[-1] or constraints._on_index(value, index):
            raise NotedError(f"{where}: the unseen point {value:.4g} lies on or outside index_{axis}, so the check "
                             f"would not test interpolation")
    try:
        unseen = tables.interpolate(table.index_1, table.index_2, table.values, UNSEEN_SLEW, UNSEEN_LOAD)
    except tables.TableError as error:
        raise NotedError(f"{where}: {error}") from None
    return [("grid", table.index_1[i], table.index_2[j], table.values[i][j]),
            ("unseen", UNSEEN_SLEW, UNSEEN_LOAD, unseen)]


def energy_points(written, unseen):
    """The middle slew of the index and the header's first unseen slew, with both written figures at each."""
    rise, fall = (written[name] for name in energy.TABLES)
    if rise.indexes != fall.indexes:
        raise NotedError(f"{rise.where} and {fall.name} lie on different indexes")
    if not unseen:
        raise NotedError("the header gives no energy_unseen slew")
    k = len(rise.indexes[0]) // 2
    try:
        [place] = energy.unseen_places(rise, unseen[:1])
        figures = {name: written[name].value(place) for name in energy.TABLES}
    except CheckError as error:
        raise NotedError(str(error)) from None
    return [("grid", rise.indexes[0][k], {name: written[name].values[k] for name in energy.TABLES}),
            ("unseen", place[0], figures)]


def delay_place(slew, load):
    return f"slew {slew / PS:g} ps, load {load / FF:.4g} fF"


# JUDGEMENT

@dataclass(frozen=True)
class Comparison:
    item: Noted
    figure: str
    point: str  # grid, unseen or state
    place: str
    table: float  # SI units
    simulated: float

    @property
    def error(self):
        return abs(self.simulated - self.table)

    @property
    def bound(self):
        if self.item.kind == "leakage":
            return LEAKAGE_RELATIVE * abs(self.simulated)
        if self.item.kind == "energy":
            return max(energy.RELATIVE * abs(self.simulated), energy.ABSOLUTE)
        return max(RELATIVE * abs(self.simulated), ABSOLUTE)

    @property
    def fails(self):
        return self.error > self.bound * (1 + ROUNDING)

    def line(self):
        scale, unit = {"leakage": (PW, "pW"), "energy": (FJ, "fJ")}.get(self.item.kind, (PS, "ps"))
        return (f"{self.item.text}  {self.figure} {self.point} ({self.place})  table {self.table / scale:.2f} {unit}  "
                f"ngspice {self.simulated / scale:.2f} {unit}  error {self.error / scale:.2f} {unit}  "
                f"bound {self.bound / scale:.2f} {unit}  {'FAILS' if self.fails else 'passes'}")


# PLANS

def delay_plan(characteriser, item, figures, places):
    """Both points in every clocked side state, the worst taken, as the tables were made."""
    bank = bank_delay.flop_bank(item.cell)
    per_side = yield from bank_delay.switching_plan(characteriser, bank, bank_delay.CLOCKED,
                                                    [(slew, load) for _, slew, load in places])
    comparisons = []
    for n, (point, slew, load) in enumerate(places):
        largest, _ = bank_delay.worst([found[n] for found in per_side])
        for name in FIGURES[item.edge]:
            comparisons.append(Comparison(item, name, point, delay_place(slew, load), figures[name][n],
                                          largest[node(item.pin)][name]))
    return comparisons


def pulse_plan(characteriser, item, points):
    results = yield from together(*[constraints.search_plan(characteriser, point) for _, point in points])
    return [Comparison(item, f"min_pulse_width {point.table}", name, f"CLK slew {point.related / PS:g} ps",
                       point.interpolated, result["value"]) for (name, point), result in zip(points, results)]


def leakage_plan(characteriser, item, when, value):
    found = yield from bank_leakage.leakage_plan(characteriser, item.cell, (LEAKAGE_WORD,), gates=(0,))
    [state] = [state for state in found["leakage"] if state["when"] == when]
    return [Comparison(item, "leakage_power", "state", f"word {LEAKAGE_WORD} gated", value, state["value"])]


def energy_plan(characteriser, item, written):
    """One pin trial per when and place, with the bank leakage states for the leakage term. written maps each
    when to its places, each (point, slew, written figures)."""
    bank = flop_bank(item.cell)
    sent = [request(characteriser, bank, f"noted energy {item.cell} {item.pin} when {when}",
                    [pin_trial(characteriser, [pin_table(item.pin, when)], slew) for _, slew, _ in places])
            for when, places in written.items()]
    leakage = {}
    _, answers = yield from together(bank_energy.leakage_plan(characteriser, item.cell, leakage),
                                     bank_energy.measure_once(sent))

    comparisons = []
    for (when, places), part, answer in zip(written.items(), sent, answers):
        for (point, slew, figures), trial, values in zip(places, part.trials, answer):
            found = bank_energy.pin_figures(bank_energy.read_energies(characteriser, part.title, trial, values,
                                                                      leakage))
            pair = found.get((item.pin, when), {})
            if set(pair) != set(energy.TABLES):
                raise NotedError(f"{part.title}: the trial at slew {slew / PS:g} ps reads "
                                 f"{', '.join(sorted(pair)) or 'nothing'} of the group")
            comparisons += [Comparison(item, f"{name} when {when}", point, f"slew {slew / PS:g} ps", figures[name],
                                       pair[name]) for name in energy.TABLES]
    return comparisons


def item_plan(characteriser, libraries, item):
    """The plan of one noted item, its tables read before any run."""
    if item.kind == "delay":
        written, where = delay_tables(libraries, item)
        places = None
        figures = {}
        for name, table in written.items():
            found = grid_and_unseen(table, f"{where} {name}")
            if places is not None and [p[:3] for p in found] != places:
                raise NotedError(f"{where}: {', '.join(written)} lie on different indexes")
            places = [p[:3] for p in found]
            figures[name] = [p[3] for p in found]
        return delay_plan(characteriser, item, figures, places)
    if item.kind == "pulse":
        group, name, indexes, values, where = pulse_table(libraries, item)
        k = len(indexes[0]) // 2
        grid = Point(group.cell, group.pin, PULSE, name, indexes[0][k], None, values[k])
        try:
            [unseen] = constraints.unseen_points([(group, name, indexes, values, where)], [],
                                                 characteriser.settings["pulse_unseen"][:1])
        except CheckError as error:
            raise NotedError(str(error)) from None
        return pulse_plan(characteriser, item, [("grid", grid), ("unseen", unseen)])
    if item.kind == "energy":
        unseen = characteriser.settings["energy_unseen"]
        written = {when: energy_points(read, unseen) for when, read in energy_tables(libraries, item).items()}
        return energy_plan(characteriser, item, written)
    when = leakage_state()
    return leakage_plan(characteriser, item, when, leakage_value(libraries, item, when))


# CHECK

@dataclass
class Verdict:
    items: list
    comparisons: list
    lines: list
    report: Path
    simulated: int = 0
    started: int = 0

    @property
    def failing(self):
        return [comparison for comparison in self.comparisons if comparison.fails]


def characteriser_for(corner, runner, items, build):
    """Clock gates on the kit's own cell file, as the constraint check runs them, and the bank as assembled."""
    netlists = {}
    if any(item.kind == "pulse" for item in items):
        netlists.update((gate.full_name, kit.cell_spice().resolve()) for gate in CELLS.values())
    if any(item.kind != "pulse" for item in items):
        [path] = assemble.assemble_macros([BANK], build)
        netlists[BANK] = path.resolve()
    return Characteriser.from_header(corner, runner, netlists, kit_header(corner))


def report_text(corner, report_path, library_paths, verdict):
    lines = [f"Noted arcs, {corner.name}", "",
             f"Generated by drubank check-noted on report {report_path} and "
             f"{'library' if len(library_paths) == 1 else 'libraries'} {', '.join(str(p) for p in library_paths)}.",
             f"Each arc that the arcs check notes as not simulated is run at one grid point and one unseen point and "
             f"must lie within {RELATIVE:.0%} or {ABSOLUTE / PS:g} ps of the written table, a pin energy within "
             f"{energy.RELATIVE:.0%} or {energy.ABSOLUTE / FJ:g} fJ, and a leakage state within "
             f"{LEAKAGE_RELATIVE:.0%}.", ""]
    if verdict.comparisons:
        failing = verdict.failing
        lines += [f"{len(verdict.items)} noted items, {len(verdict.comparisons)} comparisons, "
                  + (f"{len(failing)} beyond their bound." if failing else "every one within its bound."), ""]
    lines += verdict.lines
    if verdict.comparisons:
        lines += ["", f"{verdict.simulated} trials simulated in this run, in {verdict.started} ngspice processes."]
    return "\n".join(lines) + "\n"


def check(corner, report_path, library_paths, build="build", jobs=2):
    build = Path(build)
    report = build / REPORT
    report.unlink(missing_ok=True)  # a failed check leaves no report of an earlier pass
    items = read_items(report_path)
    if not items:
        verdict = Verdict([], [], [f"report {report_path} notes no arc as not simulated"], report)
    else:
        if not library_paths:
            raise UnreadError("no library given")
        libraries = [read_library(path, corner) for path in library_paths]
        runner = Runner(build, jobs=jobs)
        characteriser = characteriser_for(corner, runner, items, build)
        plans = [item_plan(characteriser, libraries, item) for item in items]
        try:
            found = characteriser.drive(together(*plans))
        except (search.SearchError, CharacterisationError, RunError) as error:
            raise NotedError(f"a run failed: {error}") from None
        comparisons = [comparison for part in found for comparison in part]
        verdict = Verdict(items, comparisons, [comparison.line() for comparison in comparisons], report,
                          runner.simulated, runner.started)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(corner, report_path, library_paths, verdict))
    return verdict
