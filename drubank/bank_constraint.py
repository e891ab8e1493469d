import json
from dataclasses import dataclass

from drubank import bank_delay, search, tables
from drubank.constraint import CLOCK_HIGH, EDGES, FULL_SHARE, KINDS, PREAMBLE, PUSHOUT, REFERENCE_GAP, RUN_PAST
from drubank.constraint import STILL_SHARE, TABLES, searched_values
from drubank.plans import CharacterisationError, Request, level, refine_grid, together

BITS = 8
GCLK = "xdut.gclk"  # the gated clock inside the macro
KEPT_SHARE = 0.5  # of VDD, side a switched output keeps after its pushout deadline
REQUIRED = ("level", "high", "low", "kept_high", "kept_low")
OPTIONAL = ("delay",)


class ConstraintError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Group:
    """One constrained pin of drubank_flop8 in one side state, searched as one timing group."""
    pin: str  # Liberty pin, D for the bus
    state: str  # the part of the entry name that tells the SCE groups apart
    sides: tuple  # (bench pin, level) held through the trial
    when: str
    sdf_cond: str
    gclk: bool  # the gated clock is observed too

    @property
    def lanes(self):
        """Bench pins searched in one transient, each at its own offset."""
        return tuple(f"d{i}" for i in range(BITS)) if self.pin == "D" else (self.pin.lower(),)

    def entry(self, kind, macro="drubank_flop8"):
        return ".".join([macro, self.pin, f"{kind}_rising", *([self.state] if self.state else [])])


GROUPS = (
    Group("D", "", (("gate", 1), ("sce", 0)), "GATE&!SCE", "GATE == 1'b1 && SCE == 1'b0", False),
    Group("SCD", "", (("gate", 0), ("sce", 1)), "SCE", "SCE == 1'b1", False),
    Group("SCE", "GATE1", (("gate", 1),), "GATE", "GATE == 1'b1", True),
    Group("SCE", "GATE0", (("gate", 0),), "!GATE", "GATE == 1'b0", True),
    Group("GATE", "", (("sce", 0),), "!SCE", "SCE == 1'b0", False),
)


def group(pin, state=""):
    for candidate in GROUPS:
        if (candidate.pin, candidate.state) == (pin, state):
            return candidate
    raise ConstraintError(f"drubank_flop8 has no constraint group of {pin} {state}".rstrip())


# STIMULUS
# Each case fixes the starting word and every input level, so that the value the edge must capture differs from
# the stored word on every register it observes, and the other value of the constrained pin gives another outcome.

@dataclass(frozen=True)
class Case:
    group: Group
    kind: str
    edge: str
    word: tuple  # starting Q of each register
    levels: dict  # bench pin to level, the constrained lanes excepted
    expected: dict  # observed output to ("switch", rail) or ("still", rail)

    @property
    def name(self):
        return f"drubank_flop8 {self.group.entry(self.kind)} {TABLES[self.edge]}"

    @property
    def observed(self):
        return (*(f"q{i}" for i in range(BITS)), *(("gclk",) if self.group.gclk else ()))

    def lane_outputs(self, lane):
        """Outputs whose outcome decides a lane: its own bit for the bus, everything for a single pin."""
        return (f"q{lane}",) if self.group.pin == "D" else self.observed


def captured_value(kind, edge):
    """Value of the constrained pin at the clock edge in a passing trial."""
    first, last = (0, 1) if edge == "rise" else (1, 0)
    return last if kind == "setup" else first


def next_word(word, levels):
    """Registers after one rising CLK, and whether the gated clock pulses."""
    clocked = bool(levels["gate"] or levels["sce"])
    if not clocked:
        return tuple(word), False
    scan = (levels["scd"], *word[:-1])
    if levels["sce"]:
        return scan, True
    return tuple(levels[f"d{i}"] for i in range(BITS)), True


def expectations(word, captured, pulses, observed):
    expected = {}
    for i in range(BITS):
        name = f"q{i}"
        expected[name] = ("switch", captured[i]) if captured[i] != word[i] else ("still", word[i])
    if "gclk" in observed:
        expected["gclk"] = ("switch", 1) if pulses else ("still", 0)
    return {name: expected[name] for name in observed}


def case(group_, kind, edge):
    if kind not in KINDS or edge not in EDGES:
        raise ConstraintError(f"no constraint rule for {kind} of a {edge} edge")
    value = captured_value(kind, edge)
    levels = {"te_b": 0, "scd": 0, **dict(group_.sides)}
    if group_.pin == "D":
        word = (1 - value,) * BITS
    elif group_.pin == "SCD":
        word = (1 - value,) * BITS
        levels.update((f"d{i}", 1 - (value if i == 0 else word[i - 1])) for i in range(BITS))
    elif group_.pin == "SCE" and value:
        word = tuple(i % 2 for i in range(BITS))
        levels["scd"] = 1 - word[0]
        levels.update((f"d{i}", word[i]) for i in range(BITS))
    elif group_.pin == "SCE":
        word = (0,) * BITS
        levels.update((f"d{i}", 1) for i in range(BITS))
    elif group_.pin == "GATE":
        word = tuple(i % 2 for i in range(BITS))
        levels.update((f"d{i}", 1 - word[i]) for i in range(BITS))
    else:
        raise ConstraintError(f"no stimulus for the constrained pin {group_.pin}")
    levels.update((f"d{i}", 0) for i in range(BITS) if f"d{i}" not in levels)
    for lane in group_.lanes:
        levels.pop(lane, None)

    built = Case(group_, kind, edge, word, levels, {})
    passing = {**levels, **{lane: value for lane in group_.lanes}}
    failing = {**levels, **{lane: 1 - value for lane in group_.lanes}}
    expected = expectations(word, *next_word(word, passing), built.observed)
    other = expectations(word, *next_word(word, failing), built.observed)
    for lane in range(len(group_.lanes)):
        outputs = built.lane_outputs(lane)
        if all(expected[name] == other[name] for name in outputs):
            raise ConstraintError(f"{built.name}: lane {group_.lanes[lane]} shows the same outputs whichever value "
                                  f"it holds at the edge, so its search cannot fail")
    return Case(group_, kind, edge, word, levels, expected)


# TRIAL

def span(characteriser, related_slew, constrained_slew):
    return characteriser.ramp(related_slew) + characteriser.ramp(constrained_slew) + REFERENCE_GAP


def far_point(characteriser, related_slew, constrained_slew):
    return search.default_bracket(span(characteriser, related_slew, constrained_slew))[1]


def trial(characteriser, case_, related_slew, constrained_slew, offsets, references=None):
    """One transient with each lane's data edge at its own lattice offset; references holds each output's
    reference delay, and without it the trial is the reference run."""
    vdd = characteriser.corner.vdd
    lanes = case_.group.lanes
    if len(offsets) != len(lanes):
        raise ConstraintError(f"{case_.name}: {len(offsets)} offsets for {len(lanes)} lanes")
    clock_ramp = characteriser.ramp(related_slew)
    data_ramp = characteriser.ramp(constrained_slew)
    shifts = [-search.seconds(p) if case_.kind == "setup" else search.seconds(p) for p in offsets]
    clock_middle = max(PREAMBLE + clock_ramp / 2, *(PREAMBLE + data_ramp / 2 - shift for shift in shifts))
    clock_start = clock_middle - clock_ramp / 2
    decision = clock_start + clock_ramp + CLOCK_HIGH
    stop = decision + RUN_PAST

    pwl = {"clk": f"0 0 {clock_start:.6g} 0 {clock_start + clock_ramp:.6g} {vdd} {stop:.6g} {vdd}"}
    for pin, value in case_.levels.items():
        pwl[pin] = f"0 {level(value, vdd)} {stop:.6g} {level(value, vdd)}"
    first, last = (0.0, vdd) if case_.edge == "rise" else (vdd, 0.0)
    for lane, shift in zip(lanes, shifts):
        start = clock_middle + shift - data_ramp / 2
        end = start + data_ramp
        pwl[lane] = f"0 {first} {start:.6g} {first} {end:.6g} {last} {max(stop, end) + 1e-12:.6g} {last}"

    thresholds = characteriser.thresholds
    outputs = {}
    for name, (rule, rail) in case_.expected.items():
        kept_from = clock_middle
        if references is not None and rule == "switch":
            kept_from = clock_middle + (1 + PUSHOUT) * references[name]
            if kept_from >= decision:
                raise ConstraintError(f"{case_.name}: the pushout deadline of {name} lies past the decision time")
        rises = rule == "switch" and rail == 1 or rule == "still" and rail == 0
        outputs[name] = {"kept_from": f"{kept_from:.6g}", "edge": "RISE" if rises else "FALL",
                         "threshold": thresholds["output_rise"] if rises else thresholds["output_fall"]}
    return {"name": case_.name, "offsets": list(offsets), "pwl": pwl, "stop": f"{stop:.6g}",
            "decision": f"{decision:.6g}", "window_from": f"{clock_start:.6g}", "outputs": outputs}


def start_levels(characteriser, word):
    vdd = characteriser.corner.vdd
    levels = []
    for i, bit in enumerate(word):
        slave, inverse = bank_delay.SLAVE
        levels += [(f"xdut.xflop{i}.{slave}", level(bit, vdd)), (f"xdut.xflop{i}.{inverse}", level(1 - bit, vdd))]
    return levels


def request(characteriser, case_, related_slew, constrained_slew, rows, references=None):
    bank = bank_delay.flop_bank()
    inputs = [port for port in bank.ports if port == "clk" or port in case_.levels or port in case_.group.lanes]
    observed = [(name, GCLK if name == "gclk" else name) for name in case_.observed]
    context = {"inputs": inputs, "loaded": list(bank.outputs), "observed": observed, "clock": "clk",
               "start": start_levels(characteriser, case_.word), "thresholds": characteriser.bench_thresholds()}
    trials = [trial(characteriser, case_, related_slew, constrained_slew, row, references) for row in rows]
    required = [f"{measure}_{name}" for name in case_.observed for measure in REQUIRED]
    optional = [f"{measure}_{name}" for name in case_.observed for measure in OPTIONAL]
    title = f"bank constraint {case_.name} at {related_slew:.4g}, {constrained_slew:.4g}"
    return Request("bank_constraint", bank, title, trials, context, required, optional)


# PASS-FAIL RULE

def output_passes(expected, values, name, reference, vdd):
    """A still output stays within the still share of its rail over the whole window; a switched one reaches the
    full share of its new rail, crosses within the pushout of its reference and stays on that side afterwards.
    Without a reference the trial is the far one, which sets the pushout deadline."""
    rule, rail = expected
    target = level(rail, vdd)
    if rule == "still":
        return max(abs(values[f"high_{name}"] - target), abs(values[f"low_{name}"] - target)) < STILL_SHARE * vdd
    if abs(values[f"level_{name}"] - target) > (1 - FULL_SHARE) * vdd or f"delay_{name}" not in values:
        return False
    if reference is None:
        return True
    if values[f"delay_{name}"] > (1 + PUSHOUT) * reference:
        return False
    if rail:
        return values[f"kept_low_{name}"] >= KEPT_SHARE * vdd
    return values[f"kept_high_{name}"] <= KEPT_SHARE * vdd


def lane_outcomes(case_, values, references, vdd):
    passed = {name: output_passes(expected, values, name, references[name], vdd)
              for name, expected in case_.expected.items()}
    return [all(passed[name] for name in case_.lane_outputs(lane)) for lane in range(len(case_.group.lanes))]


def reference_delays(case_, values, vdd, where):
    """Each switched output's delay in the far trial; every output must behave as a passing trial says."""
    references = {}
    for name, expected in case_.expected.items():
        if not output_passes(expected, values, name, None, vdd):
            raise ConstraintError(f"{where}: the reference trial does not show {name} {expected[0]} at {expected[1]} "
                                  f"({values[f'level_{name}']:.3g} V at the decision time, between "
                                  f"{values[f'low_{name}']:.3g} and {values[f'high_{name}']:.3g} V)")
        references[name] = values[f"delay_{name}"] if expected[0] == "switch" else None
    return references


# ONE POINT

def search_plan(characteriser, case_, related_slew, constrained_slew, committed=None, guess=None):
    """Every lane's boundary at one slew pair. A committed lane value is confirmed first (passing there, failing
    one step on the unsafe side); a lane that does not confirm is searched from it plus and minus 8 ps. Without
    committed values, a guess of each lane in seconds is searched from plus and minus 8 ps alike, and with
    neither each lane takes the default bracket."""
    vdd = characteriser.corner.vdd
    where = f"{case_.name} at {related_slew:.4g}, {constrained_slew:.4g}"
    lanes = case_.group.lanes
    far = far_point(characteriser, related_slew, constrained_slew)

    [measured] = yield [request(characteriser, case_, related_slew, constrained_slew, [[far] * len(lanes)])]
    references = reference_delays(case_, measured[0], vdd, where)
    trials = 1

    def outcomes(rows):
        [measured] = yield [request(characteriser, case_, related_slew, constrained_slew, rows, references)]
        return [lane_outcomes(case_, values, references, vdd) for values in measured]

    results, searches = {}, {}
    if committed is not None:
        if len(committed) != len(lanes):
            raise ConstraintError(f"{where}: {len(committed)} committed values for {len(lanes)} lanes")
        below, at = yield from outcomes([[value - 1 for value in committed], list(committed)])
        trials += 2
        for lane, value in enumerate(committed):
            if at[lane] and not below[lane]:
                results[lane] = {"value": search.seconds(value), "failing": search.seconds(value - 1),
                                 "confirmed": True}
            else:
                searches[lane] = search.Search(f"{where} {lanes[lane]}", *search.narrow_bracket(search.seconds(value)))
    elif guess is not None:
        if len(guess) != len(lanes):
            raise ConstraintError(f"{where}: {len(guess)} guessed values for {len(lanes)} lanes")
        searches = {lane: search.Search(f"{where} {lanes[lane]}", *search.narrow_bracket(value))
                    for lane, value in enumerate(guess)}
    else:
        low, high = search.default_bracket(span(characteriser, related_slew, constrained_slew))
        searches = {lane: search.Search(f"{where} {lanes[lane]}", low, high) for lane in range(len(lanes))}

    while any(not bisection.done for bisection in searches.values()):
        wanted = {lane: bisection.wanted() for lane, bisection in searches.items() if not bisection.done}
        rows = []
        for k in range(max(len(points) for points in wanted.values())):
            row = []
            for lane in range(len(lanes)):
                points = wanted.get(lane, [])
                row.append(points[k] if k < len(points) else parked(lane, results, searches, far))
            rows.append(row)
        for k, passed in enumerate((yield from outcomes(rows))):
            for lane, points in wanted.items():
                if k < len(points):
                    searches[lane].record(points[k], passed[lane])
        trials += len(rows)
    for lane, bisection in searches.items():
        results[lane] = {"value": search.seconds(bisection.result), "failing": search.seconds(bisection.low),
                         "confirmed": False}
    return {"lanes": [results[lane] for lane in range(len(lanes))], "references": references, "trials": trials}


def parked(lane, results, searches, far):
    """Offset of a lane with nothing to ask this round: a point it passed, so it stays out of the way."""
    if lane in results:
        return search.lattice(results[lane]["value"])
    bisection = searches.get(lane)
    if bisection is not None and bisection.outcomes.get(bisection.high):
        return bisection.high
    return far


# WORST BIT

def worst_lane(lanes):
    """The bus entry is its strictest bit: the largest value, with the lane it came from."""
    if not lanes:
        raise ConstraintError("no lane values to choose from")
    values = [lane["value"] for lane in lanes]
    strictest = max(range(len(values)), key=lambda k: values[k])
    return values[strictest], strictest, max(values) - min(values)


# TABLES

def interpolated(lanes, point):
    """Each lane's value at a point, linear between the nearest searched points either side of it along each axis
    that has both, averaged over such axes; None where neither axis has. lanes maps a point to its lane values."""
    estimates = []
    for axis in (0, 1):
        line = [p for p in lanes if p[1 - axis] == point[1 - axis]]
        below = [p for p in line if p[axis] < point[axis]]
        above = [p for p in line if p[axis] > point[axis]]
        if below and above:
            a, b = max(below, key=lambda p: p[axis]), min(above, key=lambda p: p[axis])
            share = (point[axis] - a[axis]) / (b[axis] - a[axis])
            estimates.append([u + share * (v - u) for u, v in zip(lanes[a], lanes[b])])
    if not estimates:
        return None
    return [sum(values) / len(values) for values in zip(*estimates)]


def group_plan(characteriser, group_, kind, committed=None):
    """setup_rising or hold_rising of one group, both edges on one refined index, the worst lane at each point.
    The starting grid is searched first; every later point is searched narrow about the value its searched
    neighbours give, which the search widens where the guess does not bracket."""
    cases = {edge: case(group_, kind, edge) for edge in EDGES}
    index_1 = list(characteriser.settings["constraint_slews"])
    index_2 = list(characteriser.settings["constraint_slews"])
    starting = {(round(x, 15), round(y, 15)) for x in index_1 for y in index_2}
    found = {}

    def known(edge, x, y):
        values = committed(TABLES[edge], x, y) if committed else None
        return None if values is None else [search.lattice(value) for value in values]

    def guess(edge, point):
        lanes = {p: [lane["value"] for lane in results[edge]["lanes"]] for p, results in found.items()}
        return interpolated(lanes, point)

    def measure(points):
        new = sorted({(round(x, 15), round(y, 15)) for x, y in points} - found.keys())
        first = [p for p in new if p in starting or all(known(edge, *p) for edge in EDGES)]
        for stage in (first, [p for p in new if p not in first]):
            plans = [search_plan(characteriser, cases[edge], x, y, known(edge, x, y),
                                 None if known(edge, x, y) else guess(edge, (x, y)))
                     for x, y in stage for edge in EDGES]
            results = yield from together(*plans)
            for n, point in enumerate(stage):
                found[point] = {edge: results[2 * n + e] for e, edge in enumerate(EDGES)}
        return [{TABLES[edge]: worst_lane(found[(round(x, 15), round(y, 15))][edge]["lanes"])[0] for edge in EDGES}
                for x, y in points]

    bounds = {TABLES[edge]: tables.CONSTRAINT_BOUND for edge in EDGES}
    index_1, index_2, values, refinement = yield from refine_grid(index_1, index_2, measure, bounds)
    timing = {"related_pin": "CLK", "timing_type": f"{kind}_rising", "when": group_.when,
              "sdf_cond": group_.sdf_cond, "index_1": index_1, "index_2": index_2, **values}
    searched = []
    for x, y in sorted(found):
        row = {"related": x, "constrained": y}
        for edge in EDGES:
            lanes = found[(x, y)][edge]["lanes"]
            value, strictest, spread = worst_lane(lanes)
            row.update({TABLES[edge]: [lane["value"] for lane in lanes],
                        f"{TABLES[edge]}_failing": [lane["failing"] for lane in lanes],
                        f"{TABLES[edge]}_strictest": group_.lanes[strictest],
                        f"{TABLES[edge]}_spread": spread})
        searched.append(row)
    every = [result for point in found.values() for result in point.values()]
    refinement.update(searched=searched, trials=sum(result["trials"] for result in every),
                      confirmed=sum(lane["confirmed"] for result in every for lane in result["lanes"]),
                      lane_spread=max(row[f"{table}_spread"] for row in searched for table in TABLES.values()))
    return timing, refinement


def committed_values(entry):
    """Lookup of the committed lane values of one group entry, by table and slew pair."""
    if not entry:
        return None
    known = searched_values(entry)

    def lookup(table, x, y):
        return known.get((table, round(x, 15), round(y, 15)))
    return lookup


def entries():
    """Entry names of every constraint group of the flop bank, with their group and kind."""
    return {group_.entry(kind): (group_, kind) for group_ in GROUPS for kind in KINDS}


# CI SAMPLE
# One confirmed search per table at the middle of its index; the committed tables carry the rest.
SAMPLE_STEPS = 1  # lattice steps a lane may move from its committed value


def sample_point(timing):
    return len(timing["index_1"]) // 2, len(timing["index_2"]) // 2


def sample_plan(characteriser, group_, kind, committed):
    timing = committed["group"]
    i, j = sample_point(timing)
    x, y = timing["index_1"][i], timing["index_2"][j]
    lookup = committed_values(committed)
    cases = {edge: case(group_, kind, edge) for edge in EDGES}
    known = {edge: lookup(TABLES[edge], x, y) for edge in EDGES}
    absent = [TABLES[edge] for edge in EDGES if known[edge] is None]
    if absent:
        raise ConstraintError(f"{group_.entry(kind)}: no committed lane values of {', '.join(absent)} at the "
                              f"sample point {x:.4g}, {y:.4g}")
    stale = [TABLES[edge] for edge in EDGES if abs(timing[TABLES[edge]][i][j] - max(known[edge])) > 1e-15]
    if stale:
        raise ConstraintError(f"{group_.entry(kind)}: the committed {', '.join(stale)} at the sample point "
                              f"{x:.4g}, {y:.4g} is not its strictest committed lane")
    results = yield from together(*[search_plan(characteriser, cases[edge], x, y,
                                                [search.lattice(value) for value in known[edge]]) for edge in EDGES])
    fresh = json.loads(json.dumps(timing))
    moved = []
    for edge, result in zip(EDGES, results):
        for lane, (was, now) in enumerate(zip(known[edge], result["lanes"])):
            if abs(search.lattice(now["value"]) - search.lattice(was)) > SAMPLE_STEPS:
                moved.append(f"{TABLES[edge]} {group_.lanes[lane]} {now['value'] * 1e12:.0f} ps against "
                             f"{was * 1e12:.0f} ps")
        fresh[TABLES[edge]][i][j] = worst_lane(result["lanes"])[0]
    if moved:
        raise ConstraintError(f"{group_.entry(kind)} at the sample point {x:.4g}, {y:.4g} moved more than "
                              f"{SAMPLE_STEPS} ps from the committed values: {'; '.join(moved)}; "
                              f"characterise the macro again")
    refinement = {**committed["refinement"], "sample_point": [i, j],
                  "sample_trials": sum(result["trials"] for result in results),
                  "sample_confirmed": sum(lane["confirmed"] for result in results for lane in result["lanes"])}
    return fresh, refinement
