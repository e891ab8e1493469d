from dataclasses import dataclass

from drubank import search, tables
from drubank.plans import CharacterisationError, Request, refine_grid, together

PULSE, STILL = "pulse", "still"
RULES = {("setup", "rise"): PULSE, ("hold", "rise"): STILL, ("setup", "fall"): STILL, ("hold", "fall"): PULSE}
EDGES = ("rise", "fall")
KINDS = ("setup", "hold")
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
PUSHOUT = 0.10  # of the reference delay
STILL_SHARE = 0.10  # of VDD, highest output of a cycle with no pulse
FULL_SHARE = 0.90  # of VDD, output at the decision time of a full pulse
REFERENCE_GAP = 1e-9  # beyond both full ramps
PREAMBLE = 1e-9  # the latch takes the starting levels while CLK is low
CLOCK_HIGH = 2e-9  # CLK at the rail before the decision time
RUN_PAST = 0.1e-9


@dataclass(frozen=True)
class Arc:
    """One constrained edge of a clock gate against the rising CLK."""
    cell: object
    pin: str
    kind: str
    edge: str

    def __post_init__(self):
        if self.kind not in KINDS or self.edge not in EDGES:
            raise CharacterisationError(f"no constraint rule for {self.kind} of a {self.edge} edge")
        if self.pin == self.cell.clock or self.pin not in self.cell.inputs:
            raise CharacterisationError(f"{self.cell.name} has no constrained input {self.pin}")

    @property
    def rule(self):
        return RULES[(self.kind, self.edge)]

    @property
    def timing_type(self):
        return f"{self.kind}_rising"

    @property
    def table(self):
        return TABLES[self.edge]

    @property
    def name(self):
        return f"{self.cell.name} {self.pin} {self.timing_type} {self.table}"


def span(characteriser, related_slew, constrained_slew):
    return characteriser.ramp(related_slew) + characteriser.ramp(constrained_slew) + REFERENCE_GAP


def reference_point(characteriser, related_slew, constrained_slew):
    return search.default_bracket(span(characteriser, related_slew, constrained_slew))[1]


# TRIAL

def trial(characteriser, arc, related_slew, constrained_slew, point):
    vdd = characteriser.corner.vdd
    clock_ramp = characteriser.ramp(related_slew)
    data_ramp = characteriser.ramp(constrained_slew)
    offset = search.seconds(point)
    shift = -offset if arc.kind == "setup" else offset  # constrained 50 percent point after the related one
    clock_middle = max(PREAMBLE + clock_ramp / 2, PREAMBLE + data_ramp / 2 - shift)
    clock_start = clock_middle - clock_ramp / 2
    decision = clock_start + clock_ramp + CLOCK_HIGH
    stop = decision + RUN_PAST
    data_start = clock_middle + shift - data_ramp / 2
    data_end = data_start + data_ramp
    first, last = (0.0, vdd) if arc.edge == "rise" else (vdd, 0.0)
    pwl = {}
    for pin in arc.cell.inputs:
        if pin == arc.cell.clock:
            pwl[pin] = f"0 0 {clock_start:.6g} 0 {clock_start + clock_ramp:.6g} {vdd} {stop:.6g} {vdd}"
        elif pin == arc.pin:
            pwl[pin] = f"0 {first} {data_start:.6g} {first} {data_end:.6g} {last} {max(stop, data_end) + 1e-12:.6g} {last}"
        else:
            pwl[pin] = f"0 0 {stop:.6g} 0"
    return {"name": arc.name, "related_slew": related_slew, "constrained_slew": constrained_slew,
            "offset": offset, "pwl": pwl, "stop": stop, "window_from": clock_start, "window_to": decision}


def context(characteriser, cell):
    return {"inputs": cell.inputs, "output": cell.output, "related": cell.clock,
            "thresholds": characteriser.bench_thresholds()}


REQUIRED = ["peak", "level"]
OPTIONAL = ["delay"]


# PASS-FAIL RULE

def passes(arc, values, reference, vdd):
    """Outcome of one trial; reference is the delay of the far trial, or None where a pass has no edge."""
    if arc.rule == STILL:
        return values["peak"] < STILL_SHARE * vdd
    if values["level"] < FULL_SHARE * vdd or "delay" not in values:
        return False
    return values["delay"] <= (1 + PUSHOUT) * reference


def reference_delay(arc, values, vdd, where):
    if arc.rule == STILL:
        if not values["peak"] < STILL_SHARE * vdd:
            raise CharacterisationError(f"{where}: the reference trial gives a {values['peak']:.3g} V pulse, "
                                        f"where the output must stay below {STILL_SHARE * vdd:.3g} V")
        return None
    if values["level"] < FULL_SHARE * vdd or "delay" not in values:
        raise CharacterisationError(f"{where}: the reference trial gives no full pulse "
                                    f"({values['level']:.3g} V at the decision time)")
    return values["delay"]


# ONE SEARCH

def outcomes_plan(characteriser, arc, related_slew, constrained_slew, points, reference=None):
    """Pass or fail at lattice points; the far reference trial joins the first round, and reference is
    ("delay", seconds or None) once known."""
    vdd = characteriser.corner.vdd
    where = f"{arc.name} at {related_slew:.4g}, {constrained_slew:.4g}"
    far = reference_point(characteriser, related_slew, constrained_slew)
    asked = list(points) + ([far] if reference is None and far not in points else [])
    trials = [trial(characteriser, arc, related_slew, constrained_slew, point) for point in asked]
    [measured] = yield [Request("constraint", arc.cell, f"constraint {arc.name}", trials,
                                context(characteriser, arc.cell), REQUIRED, OPTIONAL)]
    values = dict(zip(asked, measured))
    if reference is None:
        reference = ("delay", reference_delay(arc, values[far], vdd, where))
    return {point: passes(arc, values[point], reference[1], vdd) for point in points}, reference, len(trials)


def pair_reference(arc):
    """Reference of a confirmation pair. A still rule judges nothing against its far trial, and a confirmed pair
    shows one still and one pulsing output, so a still pair runs without it; a search keeps it."""
    return ("delay", None) if arc.rule == STILL else None


def search_plan(characteriser, arc, related_slew, constrained_slew, bracket=None, committed=None):
    """Bisection to the lattice boundary. A committed lattice point is confirmed first, passing there and failing
    one step on the unsafe side, which is exactly where a search ends; only when it does not confirm is the
    boundary searched from the committed value plus and minus 8 ps."""
    where = f"{arc.name} at {related_slew:.4g}, {constrained_slew:.4g}"
    reference = None
    trials = 0
    if committed is not None:
        outcomes, reference, count = yield from outcomes_plan(characteriser, arc, related_slew, constrained_slew,
                                                              [committed - 1, committed], pair_reference(arc))
        trials += count
        if outcomes[committed] and not outcomes[committed - 1]:
            return {"value": search.seconds(committed), "failing": search.seconds(committed - 1),
                    "reference_delay": reference[1], "trials": trials, "confirmed": True}
        bracket = search.narrow_bracket(search.seconds(committed))
        if arc.rule == STILL:
            reference = None
    low, high = bracket or search.default_bracket(span(characteriser, related_slew, constrained_slew))
    bisection = search.Search(where, low, high)
    while not bisection.done:
        points = bisection.wanted()
        outcomes, reference, count = yield from outcomes_plan(characteriser, arc, related_slew, constrained_slew,
                                                              points, reference)
        trials += count
        for point in points:
            bisection.record(point, outcomes[point])
    return {"value": search.seconds(bisection.result), "failing": search.seconds(bisection.low),
            "reference_delay": reference[1], "trials": trials, "confirmed": False}


# TABLES

def groups(cell):
    """Constrained pins and kinds of a clock gate, each one group of both edges."""
    return [(pin, kind) for pin in cell.inputs if pin != cell.clock for kind in KINDS]


def group_plan(characteriser, cell, pin, kind, committed=None):
    """setup_rising or hold_rising of one pin, both edges on one refined index."""
    arcs = {edge: Arc(cell, pin, kind, edge) for edge in EDGES}
    index_1 = list(characteriser.settings["constraint_slews"])
    index_2 = list(characteriser.settings["constraint_slews"])
    found = {}

    def known(arc, x, y):
        value = committed(arc.timing_type, arc.table, x, y) if committed else None
        return None if value is None else search.lattice(value)

    def measure(points):
        new = sorted({(round(x, 15), round(y, 15)) for x, y in points} - found.keys())
        plans = [search_plan(characteriser, arcs[edge], x, y, committed=known(arcs[edge], x, y))
                 for x, y in new for edge in EDGES]
        results = yield from together(*plans)
        for n, point in enumerate(new):
            found[point] = {edge: results[2 * n + e] for e, edge in enumerate(EDGES)}
        return [{TABLES[edge]: found[(round(x, 15), round(y, 15))][edge]["value"] for edge in EDGES}
                for x, y in points]

    bounds = {TABLES[edge]: tables.CONSTRAINT_BOUND for edge in EDGES}
    index_1, index_2, values, refinement = yield from refine_grid(index_1, index_2, measure, bounds)
    group = {"related_pin": cell.clock, "timing_type": f"{kind}_rising", "index_1": index_1, "index_2": index_2,
             **values}
    searched = [{"related": x, "constrained": y,
                 **{TABLES[edge]: found[(x, y)][edge]["value"] for edge in EDGES},
                 **{f"{TABLES[edge]}_failing": found[(x, y)][edge]["failing"] for edge in EDGES}}
                for x, y in sorted(found)]
    refinement.update(searched=searched, trials=sum(r[edge]["trials"] for r in found.values() for edge in EDGES),
                      confirmed=sum(r[edge]["confirmed"] for r in found.values() for edge in EDGES))
    return group, refinement


def searched_values(entry):
    """Searched values of one group entry, by table and rounded slew pair."""
    known = {}
    for row in entry["refinement"].get("searched", []):
        for table in TABLES.values():
            known[(table, round(row["related"], 15), round(row["constrained"], 15))] = row[table]
    return known


def committed_values(entry):
    """Lookup of committed searched values of one group entry, by table and slew pair."""
    if not entry:
        return None
    known = searched_values(entry)
    timing_type = entry["group"]["timing_type"]

    def lookup(kind, table, x, y):
        if kind != timing_type:
            return None
        return known.get((table, round(x, 15), round(y, 15)))
    return lookup
