from drubank import search, tables
from drubank.constraint import PULSE, PUSHOUT, STILL
from drubank.plans import CharacterisationError, Request, together

# A high pulse must pass through the open gate. A low pulse must pass through
# it too, and must let the latch take a new GATE level of either sense.
SENSES = ("high", "low", "low_taking_high", "low_taking_low")
TABLES = {"high": "rise_constraint", "low": "fall_constraint", "low_taking_high": "fall_constraint",
          "low_taking_low": "fall_constraint"}
RULES = {"high": PULSE, "low": PULSE, "low_taking_high": PULSE, "low_taking_low": STILL}
DATA_RAMP = 50e-12
FULL_SHARE = 0.90  # of VDD, the output swing a pulse must reach
REST_SHARE = 0.10  # of VDD, how near the output returns to the rail it left
ANCHOR_SHARE = 0.05  # of VDD, reference GCLK level that opens a still window
GAP = 1e-9  # beyond both full ramps, the widest pulse of the default bracket
PREAMBLE = 1e-9  # the latch takes GATE while CLK is low
CLOCK_HIGH = 2e-9  # CLK at a rail before each decision time
RUN_PAST = 0.1e-9
REQUIRED = ["high", "low", "settled", "check"]
OPTIONAL = ["delay"]


# TRIAL

def pulse_points(start, ramp, width, base, top):
    """PWL points of one pulse whose 50 percent points lie width apart, a triangle when it is shorter than its ramp."""
    if width <= 0:
        raise CharacterisationError(f"a pulse of width {width} s has no 50 percent crossing")
    if width >= ramp:
        times = [start, start + ramp, start + width, start + width + ramp]
        levels = [base, top, top, base]
    else:
        times = [start, start + (ramp + width) / 2, start + width + ramp]
        levels = [base, base + (top - base) * (ramp + width) / (2 * ramp), base]
    return [f"{t:.6g} {v:.6g}" for t, v in zip(times, levels)]


def pulse_start(characteriser, sense, slew):
    if sense == "high":
        return PREAMBLE
    return PREAMBLE + characteriser.ramp(slew) + CLOCK_HIGH


def still_window(characteriser, sense, slew, reference):
    """Start of the window in which a still GCLK must stay low: the CLK fall plus the reference delay."""
    ramp = characteriser.ramp(slew)
    crossing = pulse_start(characteriser, sense, slew) + ramp * (1 - characteriser.thresholds["input_fall"])
    return crossing + reference


def trial(characteriser, cell, sense, slew, point, window_from=None):
    """One pulse; window_from moves the start of the MAX and MIN window, which is the pulse start otherwise."""
    vdd = characteriser.corner.vdd
    thresholds = characteriser.thresholds
    ramp = characteriser.ramp(slew)
    width = search.seconds(point)
    start = pulse_start(characteriser, sense, slew)
    if sense == "high":
        clock = ["0 0"] + pulse_points(start, ramp, width, 0.0, vdd)
        settle = start + width + ramp + GAP
        check = settle + ramp + CLOCK_HIGH
        clock += [f"{settle:.6g} 0", f"{settle + ramp:.6g} {vdd}"]
        enable = f"0 {vdd} {check + RUN_PAST:.6g} {vdd}"
    else:
        # GATE takes its new level while CLK is high, so only the low pulse can load it
        clock = ["0 0", f"{PREAMBLE:.6g} 0", f"{PREAMBLE + ramp:.6g} {vdd}"]
        clock += pulse_points(start, ramp, width, vdd, 0.0)
        settle = start + width + ramp + CLOCK_HIGH
        check = settle
        first, last = {"low": (vdd, vdd), "low_taking_high": (0.0, vdd), "low_taking_low": (vdd, 0.0)}[sense]
        change = PREAMBLE + ramp + CLOCK_HIGH / 2
        enable = f"0 {first} {change:.6g} {first} {change + DATA_RAMP:.6g} {last} {check + RUN_PAST:.6g} {last}"
    stop = check + RUN_PAST
    clock.append(f"{stop:.6g} {clock[-1].split()[1]}")
    pwl = {pin: f"0 0 {stop:.6g} 0" for pin in cell.inputs if pin != cell.clock}
    pwl[cell.enable] = enable
    pwl[cell.clock] = " ".join(clock)

    # delay of the GCLK edge the rule judges
    if RULES[sense] == STILL:
        edges = ("FALL", thresholds["input_fall"] * vdd, "FALL", ANCHOR_SHARE * vdd)
    else:
        edges = ("RISE", thresholds["input_rise"] * vdd, "RISE", thresholds["output_rise"] * vdd)
    if window_from is not None and not start < window_from < settle:
        raise CharacterisationError(f"{cell.name} {sense} pulse at slew {slew:.4g}: window start {window_from:.4g} s "
                                    f"lies outside the pulse's window, {start:.4g} to {settle:.4g} s")
    return {"name": f"{cell.name} {cell.clock} {sense} pulse at slew {slew:.4g}", "width": width, "pwl": pwl,
            "stop": stop, "start": start, "window_from": start if window_from is None else window_from,
            "window_to": settle, "check": check, "trigger_edge": edges[0], "trigger_level": f"{edges[1]:.6g}",
            "target_edge": edges[2], "target_level": f"{edges[3]:.6g}"}


# PASS-FAIL RULES

def passes(sense, values, reference, vdd):
    """Outcome of one trial against its reference trial's delay."""
    if RULES[sense] == STILL:
        return values["high"] < REST_SHARE * vdd
    if "delay" not in values or values["delay"] > (1 + PUSHOUT) * reference:
        return False
    if sense == "high":
        return (values["high"] >= FULL_SHARE * vdd and values["settled"] <= REST_SHARE * vdd
                and values["check"] >= FULL_SHARE * vdd)
    if sense == "low":
        return values["low"] <= REST_SHARE * vdd and values["settled"] >= FULL_SHARE * vdd
    return values["settled"] >= FULL_SHARE * vdd


def reference_delay(sense, values, vdd, where):
    if "delay" not in values:
        edge = "fall to the anchor level" if RULES[sense] == STILL else "full pulse"
        raise CharacterisationError(f"{where}: the reference trial gives no GCLK {edge}")
    if RULES[sense] == STILL:
        if not values["settled"] < REST_SHARE * vdd:
            raise CharacterisationError(f"{where}: the reference trial leaves GCLK at {values['settled']:.3g} V, "
                                        f"where it must end below {REST_SHARE * vdd:.3g} V")
    elif not passes(sense, values, values["delay"], vdd):
        raise CharacterisationError(f"{where}: the reference trial gives no full pulse")
    return values["delay"]


def default_bracket(characteriser, slew):
    return 1, search.default_bracket(2 * characteriser.ramp(slew) + GAP)[1]


def where(cell, sense, slew):
    return f"{cell.name} {cell.clock} {sense} pulse at slew {slew:.4g}"


# PLANS

def reference_plan(characteriser, cell, sense, slew):
    """Delay of the widest pulse of the default bracket, run in a round of its own, since a still window starts
    from it."""
    far = default_bracket(characteriser, slew)[1]
    request = Request("pulse_width", cell, f"pulse width {where(cell, sense, slew)}",
                      [trial(characteriser, cell, sense, slew, far)], context(cell), REQUIRED, OPTIONAL)
    [[values]] = yield [request]
    return reference_delay(sense, values, characteriser.corner.vdd, where(cell, sense, slew))


def outcome_plan(characteriser, cell, sense, slew, reference, points):
    """Pass or fail of each lattice point, judged against the reference delay."""
    if any(point < 1 for point in points):
        raise CharacterisationError(f"{where(cell, sense, slew)}: a pulse of no width was asked for, so even "
                                    f"the shortest pulse passes")
    window_from = still_window(characteriser, sense, slew, reference) if RULES[sense] == STILL else None
    trials = [trial(characteriser, cell, sense, slew, point, window_from) for point in points]
    [measured] = yield [Request("pulse_width", cell, f"pulse width {where(cell, sense, slew)}", trials,
                                context(cell), REQUIRED, OPTIONAL)]
    vdd = characteriser.corner.vdd
    return {point: passes(sense, values, reference, vdd) for point, values in zip(points, measured)}


def context(cell):
    return {"inputs": cell.inputs, "output": cell.output, "clock": cell.clock}


def search_plan(characteriser, cell, sense, slew, bracket=None, reference=None):
    if reference is None:
        reference = yield from reference_plan(characteriser, cell, sense, slew)
    low, high = bracket or default_bracket(characteriser, slew)
    bisection = search.Search(where(cell, sense, slew), max(low, 1), high)
    trials = 0
    while not bisection.done:
        points = bisection.wanted()
        if any(point < 1 for point in points):
            raise CharacterisationError(f"{where(cell, sense, slew)}: the bracket reached a pulse of no width, "
                                        f"so even the shortest pulse passes")
        outcomes = yield from outcome_plan(characteriser, cell, sense, slew, reference, points)
        trials += len(points)
        for point in points:
            bisection.record(point, outcomes[point])
    return {"value": search.seconds(bisection.result), "failing": search.seconds(bisection.low), "trials": trials,
            "reference_delay": reference}


def senses_of(table):
    senses = [sense for sense in SENSES if TABLES[sense] == table]
    if not senses:
        raise CharacterisationError(f"no pulse width is written as {table}")
    return senses


def references_plan(characteriser, cell, senses, slew):
    return (yield from together(*[reference_plan(characteriser, cell, sense, slew) for sense in senses]))


def entry_outcomes_plan(characteriser, cell, table, slew, points, references=None):
    """Outcomes at the given widths in every search an entry merges, as {sense: {point: passed}}."""
    senses = senses_of(table)
    if references is None:
        references = yield from references_plan(characteriser, cell, senses, slew)
    outcomes = yield from together(*[outcome_plan(characteriser, cell, sense, slew, reference, points)
                                     for sense, reference in zip(senses, references)])
    return dict(zip(senses, outcomes))


def entry_plan(characteriser, cell, table, slew, bracket=None, committed=None):
    """One entry of a table, the longest of the pulses that table stands for.

    A committed lattice point is confirmed first, passing in every search and failing one step shorter in at
    least one, which is exactly where a search would end; only an entry that does not confirm is searched."""
    senses = senses_of(table)
    references = yield from references_plan(characteriser, cell, senses, slew)
    trials = len(senses)
    if committed is not None:
        outcomes = yield from entry_outcomes_plan(characteriser, cell, table, slew, [committed - 1, committed],
                                                  references)
        trials += 2 * len(senses)
        if confirmed(outcomes.values(), committed - 1, committed):
            return {"value": search.seconds(committed), "failing": search.seconds(committed - 1),
                    "trials": trials, "confirmed": True}
        bracket = search.narrow_bracket(search.seconds(committed))
    results = yield from together(*[search_plan(characteriser, cell, sense, slew, bracket, reference)
                                    for sense, reference in zip(senses, references)])
    longest = max(results, key=lambda result: result["value"])
    return {"value": longest["value"], "failing": longest["failing"],
            "trials": trials + sum(result["trials"] for result in results), "confirmed": False}


def confirmed(outcomes, unsafe, safe):
    """Every merged search passes on the safe side and at least one fails on the unsafe side."""
    return all(found[safe] for found in outcomes) and any(not found[unsafe] for found in outcomes)


def table_plan(characteriser, cell, table, committed=None):
    """One pulse-width table on its own refined CLK slew index, probed at the quarter points of every interval."""
    index = list(characteriser.settings["constraint_slews"])
    found = {}

    def known(slew):
        value = committed(table, slew) if committed else None
        return None if value is None else search.lattice(value)

    while True:
        probes = [round(x, 15) for _, x in tables.probe_points_1d(index)]
        new = sorted({round(s, 15) for s in index + probes} - found.keys())
        results = yield from together(*[entry_plan(characteriser, cell, table, slew, committed=known(slew))
                                        for slew in new])
        found.update(zip(new, results))
        result = tables.find_misses_1d(index, [found[round(s, 15)]["value"] for s in index],
                                       [found[x]["value"] for x in probes], tables.CONSTRAINT_BOUND)
        worst = {"size": result.worst_size, "error": result.worst_error}
        if not result.missed:
            break
        grown, _ = tables.refine_index(index, result.axis_1)
        if grown == index:
            break
        index = grown
    searched = [{"related": slew, table: found[slew]["value"], f"{table}_failing": found[slew]["failing"]}
                for slew in sorted(found)]
    return {"index": index, "values": [found[round(s, 15)]["value"] for s in index], "missed": result.missed,
            "worst": worst, "searched": searched, "trials": sum(r["trials"] for r in found.values()),
            "confirmed": sum(bool(r.get("confirmed")) for r in found.values())}


def group_plan(characteriser, cell, committed=None):
    """The high and low pulse tables, each refined on its own index, since their bends lie apart."""
    written = sorted(set(TABLES.values()))
    results = yield from together(*[table_plan(characteriser, cell, table, committed) for table in written])
    group = {"related_pin": cell.clock, "timing_type": "min_pulse_width", "related_output_pin": cell.output}
    for table, result in zip(written, results):
        group[f"{table}_index_1"] = result["index"]
        group[table] = result["values"]
    refinement = {"missed": any(result["missed"] for result in results),
                  "missed_tables": [table for table, result in zip(written, results) if result["missed"]],
                  "worst": {table: result["worst"] for table, result in zip(written, results)},
                  "points": [len(result["index"]) for result in results],
                  "searched": [row for result in results for row in result["searched"]],
                  "trials": sum(result["trials"] for result in results),
                  "confirmed": sum(result["confirmed"] for result in results)}
    return group, refinement


def committed_values(entry):
    if not entry:
        return None
    known = {(table, round(row["related"], 15)): row[table]
             for row in entry["refinement"].get("searched", []) for table in set(TABLES.values()) if table in row}
    return lambda table, slew: known.get((table, round(slew, 15)))
