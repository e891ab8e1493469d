from drubank import bank_delay, search, tables
from drubank.bank_constraint import GCLK, ConstraintError, output_passes, start_levels
from drubank.bank_constraint import OPTIONAL as OUTPUT_OPTIONAL, REQUIRED as OUTPUT_REQUIRED
from drubank.constraint import PUSHOUT
from drubank.plans import Request, level, together
from drubank.pulse_width import ANCHOR_SHARE, CLOCK_HIGH, DATA_RAMP, FULL_SHARE, PREAMBLE, REST_SHARE, RULES
from drubank.pulse_width import RUN_PAST, SENSES, STILL, TABLES, committed_values, confirmed, default_bracket
from drubank.pulse_width import pulse_points, pulse_start, still_window

MACRO = "drubank_flop8"
ENTRY = f"{MACRO}.CLK.min_pulse_width"
BITS = 8
WORD = tuple(i % 2 for i in range(BITS))  # stored word at the start of every trial
OBSERVED = (*(f"q{i}" for i in range(BITS)), "gclk")
GATE_LEVELS = {"high": (1, 1), "low": (1, 1), "low_taking_high": (0, 1), "low_taking_low": (1, 0)}
GCLK_RULES = {"high": ("pulse", 1), "low": ("pulse", 0), "low_taking_high": ("switch", 1),
              "low_taking_low": ("still", 0)}
REQUIRED = [f"{measure}_{name}" for name in OBSERVED for measure in OUTPUT_REQUIRED]
OPTIONAL = [f"{measure}_{name}" for name in OBSERVED for measure in OUTPUT_OPTIONAL]


class PulseWidthError(ConstraintError):
    pass


# STIMULUS
# Every trial starts from WORD by .ic, so the trials of all senses share one netlist. D holds WORD through the
# first CLK rise of a low pulse and the other word from the middle of its high phase, so a register that takes
# the data of the judged edge always moves.

def other_word():
    return tuple(1 - bit for bit in WORD)


def data_words(sense):
    """D before and after the change while CLK is high; the high pulse has no change."""
    if sense == "high":
        return other_word(), other_word()
    return WORD, other_word()


def expected(sense):
    """What every observed output shows in a passing trial."""
    after = data_words(sense)[1]
    if RULES[sense] == STILL:
        registers = {f"q{i}": ("still", WORD[i]) for i in range(BITS)}
    else:
        registers = {f"q{i}": ("switch", after[i]) for i in range(BITS)}
    return {**registers, "gclk": GCLK_RULES[sense]}


def where(sense, slew):
    return f"{MACRO} CLK {sense} pulse at slew {slew:.4g}"


# TRIAL

def judged_edge(characteriser, sense, slew, width):
    """Time of the CLK rise whose data every register must take, at its input threshold."""
    ramp = characteriser.ramp(slew)
    start = pulse_start(characteriser, sense, slew)
    rise = characteriser.thresholds["input_rise"]
    return start + ramp * rise if sense == "high" else start + width + ramp * rise


def trial(characteriser, sense, slew, point, references=None):
    """One pulse of point lattice steps; references holds the reference trial's delays, and without it the trial
    is the reference run."""
    vdd = characteriser.corner.vdd
    thresholds = characteriser.thresholds
    ramp = characteriser.ramp(slew)
    width = search.seconds(point)
    start = pulse_start(characteriser, sense, slew)
    if sense == "high":
        clock = ["0 0", *pulse_points(start, ramp, width, 0.0, vdd)]
    else:
        clock = ["0 0", f"{PREAMBLE:.6g} 0", f"{PREAMBLE + ramp:.6g} {vdd}"]
        clock += pulse_points(start, ramp, width, vdd, 0.0)
    decision = start + width + ramp + CLOCK_HIGH
    stop = decision + RUN_PAST
    clock.append(f"{stop:.6g} {clock[-1].split()[1]}")

    # the new GATE level and data arrive while CLK is high, so only the low pulse can load them
    change = PREAMBLE + ramp + CLOCK_HIGH / 2

    def held(first, last):
        first, last = level(first, vdd), level(last, vdd)
        if first == last:
            return f"0 {first} {stop:.6g} {first}"
        return f"0 {first} {change:.6g} {first} {change + DATA_RAMP:.6g} {last} {stop:.6g} {last}"

    before, after = data_words(sense)
    pwl = {"clk": " ".join(clock), "gate": held(*GATE_LEVELS[sense]), "sce": held(0, 0), "scd": held(0, 0),
           "te_b": held(0, 0)}
    pwl.update((f"d{i}", held(before[i], after[i])) for i in range(BITS))

    window_from = start
    if references is not None and RULES[sense] == STILL:
        window_from = still_window(characteriser, sense, slew, references["gclk"])
        if not start < window_from < decision:
            raise PulseWidthError(f"{where(sense, slew)}: still window start {window_from:.4g} s lies outside the "
                                  f"trial, {start:.4g} to {decision:.4g} s")
    edge = judged_edge(characteriser, sense, slew, width)
    outputs = {}
    for name, (rule, rail) in expected(sense).items():
        trigger = ("RISE", thresholds["input_rise"])
        if name == "gclk" and RULES[sense] == STILL:
            trigger, target = ("FALL", thresholds["input_fall"]), ("FALL", ANCHOR_SHARE)
        elif name == "gclk" or rule == "switch" and rail or rule == "still" and not rail:
            target = ("RISE", thresholds["output_rise"])
        else:
            target = ("FALL", thresholds["output_fall"])
        kept_from = edge
        if references is not None and rule == "switch" and name != "gclk":
            kept_from = edge + (1 + PUSHOUT) * references[name]
            if kept_from >= decision:
                raise PulseWidthError(f"{where(sense, slew)}: the pushout deadline of {name} lies past the "
                                      f"decision time")
        outputs[name] = {"kept_from": f"{kept_from:.6g}", "trigger_edge": trigger[0],
                         "trigger_level": f"{trigger[1] * vdd:.6g}", "target_edge": target[0],
                         "target_level": f"{target[1] * vdd:.6g}"}
    return {"name": where(sense, slew), "sense": sense, "slew": slew, "width": width, "pwl": pwl,
            "start": f"{start:.6g}", "window_from": f"{window_from:.6g}", "decision": f"{decision:.6g}",
            "stop": f"{stop:.6g}", "outputs": outputs}


def request(characteriser, sense, slew, points, references=None):
    bank = bank_delay.flop_bank(MACRO)
    inputs = [port for port in bank.ports if port == "clk" or port in bank.sides or port in bank.data]
    context = {"inputs": inputs, "loaded": list(bank.outputs),
               "observed": [(name, GCLK if name == "gclk" else name) for name in OBSERVED], "clock": "clk",
               "start": start_levels(characteriser, WORD)}
    trials = [trial(characteriser, sense, slew, point, references) for point in points]
    return Request("bank_pulse_width", bank, f"bank pulse width {where(sense, slew)}", trials, context, REQUIRED,
                   OPTIONAL)


# PASS-FAIL RULES

def gclk_passes(sense, values, vdd):
    """A high pulse reaches 90 percent and returns within 10 percent of ground by the decision time, a low pulse
    the reverse; a loaded high ends above 90 percent, and a loaded low keeps the window below 10 percent."""
    high, low, settled = values["high_gclk"], values["low_gclk"], values["level_gclk"]
    if sense == "high":
        return high >= FULL_SHARE * vdd and settled <= REST_SHARE * vdd
    if sense == "low":
        return low <= REST_SHARE * vdd and settled >= FULL_SHARE * vdd
    if sense == "low_taking_high":
        return settled >= FULL_SHARE * vdd
    return high < REST_SHARE * vdd


def check_measures(values, label):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise PulseWidthError(f"{label}: the trial lacks the required measures {', '.join(missing)}")


def passes(sense, values, references, vdd, label="trial"):
    """Outcome of one trial against the reference trial's delays: every register as its rule says, and GCLK."""
    check_measures(values, label)
    for name, rule in expected(sense).items():
        reference = references[name] if rule[0] == "switch" and name != "gclk" else None
        if name != "gclk" and not output_passes(rule, values, name, reference, vdd):
            return False
    return gclk_passes(sense, values, vdd)


def reference_delays(sense, values, vdd, label):
    """Delays a trial is judged against: each register's CLK to Q, or for a still rule the CLK fall to GCLK
    through the anchor level. The reference trial must show what a passing trial shows."""
    check_measures(values, label)
    rules = expected(sense)
    for name, rule in rules.items():
        if name != "gclk" and not output_passes(rule, values, name, None, vdd):
            raise PulseWidthError(f"{label}: the reference trial does not show {name} {rule[0]} at {rule[1]} "
                                  f"({values[f'level_{name}']:.3g} V at the decision time, between "
                                  f"{values[f'low_{name}']:.3g} and {values[f'high_{name}']:.3g} V)")
    if RULES[sense] == STILL:
        if "delay_gclk" not in values:
            raise PulseWidthError(f"{label}: the reference trial gives no GCLK fall to the anchor level")
        if not values["level_gclk"] < REST_SHARE * vdd:
            raise PulseWidthError(f"{label}: the reference trial leaves GCLK at {values['level_gclk']:.3g} V, "
                                  f"where it must end below {REST_SHARE * vdd:.3g} V")
        return {"gclk": values["delay_gclk"]}
    if not gclk_passes(sense, values, vdd):
        raise PulseWidthError(f"{label}: the reference trial gives no full GCLK pulse (between "
                              f"{values['low_gclk']:.3g} and {values['high_gclk']:.3g} V, "
                              f"{values['level_gclk']:.3g} V at the decision time)")
    return {name: values[f"delay_{name}"] for name in rules if name != "gclk"}


# PLANS

def reference_plan(characteriser, sense, slew):
    """Delays of the widest pulse of the default bracket, in a round of its own, since a still window and every
    pushout deadline start from them."""
    far = default_bracket(characteriser, slew)[1]
    [[values]] = yield [request(characteriser, sense, slew, [far])]
    return reference_delays(sense, values, characteriser.corner.vdd, where(sense, slew))


def outcome_plan(characteriser, sense, slew, references, points):
    if any(point < 1 for point in points):
        raise PulseWidthError(f"{where(sense, slew)}: a pulse of no width was asked for, so even the shortest "
                              f"pulse passes")
    [measured] = yield [request(characteriser, sense, slew, points, references)]
    vdd = characteriser.corner.vdd
    return {point: passes(sense, values, references, vdd, where(sense, slew))
            for point, values in zip(points, measured)}


def search_plan(characteriser, sense, slew, bracket=None, references=None):
    if references is None:
        references = yield from reference_plan(characteriser, sense, slew)
    low, high = bracket or default_bracket(characteriser, slew)
    bisection = search.Search(where(sense, slew), max(low, 1), high)
    trials = 0
    while not bisection.done:
        points = bisection.wanted()
        outcomes = yield from outcome_plan(characteriser, sense, slew, references, points)
        trials += len(points)
        for point in points:
            bisection.record(point, outcomes[point])
    return {"sense": sense, "value": search.seconds(bisection.result), "failing": search.seconds(bisection.low),
            "trials": trials, "references": references}


def senses_of(table):
    senses = [sense for sense in SENSES if TABLES[sense] == table]
    if not senses:
        raise PulseWidthError(f"no pulse width of {MACRO} is written as {table}")
    return senses


def longest(results):
    """The entry of several searches: the longest value, with every sense that reaches it."""
    if not results:
        raise PulseWidthError("no pulse-width searches to choose from")
    value = max(result["value"] for result in results)
    chosen = next(result for result in results if result["value"] == value)
    return chosen, [result["sense"] for result in results if result["value"] == value]


def entry_plan(characteriser, table, slew, bracket=None, committed=None):
    """One entry of a table, the longest of the pulses it stands for. A committed lattice point is confirmed
    first, passing in every search and failing one step shorter in at least one; only an entry that does not
    confirm is searched, from the committed value plus and minus 8 ps."""
    senses = senses_of(table)
    references = yield from together(*[reference_plan(characteriser, sense, slew) for sense in senses])
    trials = len(senses)
    if committed is not None:
        pairs = yield from together(*[outcome_plan(characteriser, sense, slew, found, [committed - 1, committed])
                                      for sense, found in zip(senses, references)])
        trials += 2 * len(senses)
        if confirmed(pairs, committed - 1, committed):
            limiting = [sense for sense, pair in zip(senses, pairs) if not pair[committed - 1]]
            return {"value": search.seconds(committed), "failing": search.seconds(committed - 1),
                    "trials": trials, "confirmed": True, "limiting": limiting}
        bracket = search.narrow_bracket(search.seconds(committed))
    results = yield from together(*[search_plan(characteriser, sense, slew, bracket, found)
                                    for sense, found in zip(senses, references)])
    chosen, limiting = longest(results)
    return {"value": chosen["value"], "failing": chosen["failing"],
            "trials": trials + sum(result["trials"] for result in results), "confirmed": False,
            "limiting": limiting, "senses": {result["sense"]: result["value"] for result in results}}


def table_plan(characteriser, table, committed=None):
    """One pulse-width table on its own refined CLK slew index, probed at the quarter points of every interval."""
    index = list(characteriser.settings["constraint_slews"])
    found = {}

    def known(slew):
        value = committed(table, slew) if committed else None
        return None if value is None else search.lattice(value)

    while True:
        probes = [round(x, 15) for _, x in tables.probe_points_1d(index)]
        new = sorted({round(s, 15) for s in index + probes} - found.keys())
        results = yield from together(*[entry_plan(characteriser, table, slew, committed=known(slew))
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
    searched = [{"related": slew, table: found[slew]["value"], f"{table}_failing": found[slew]["failing"],
                 f"{table}_limiting": found[slew]["limiting"]} for slew in sorted(found)]
    return {"index": index, "values": [found[round(s, 15)]["value"] for s in index], "missed": result.missed,
            "worst": worst, "searched": searched, "trials": sum(r["trials"] for r in found.values()),
            "confirmed": sum(r["confirmed"] for r in found.values())}


def group_plan(characteriser, committed=None):
    """The high and low pulse tables of the bank, each refined on its own index."""
    written = sorted(set(TABLES.values()))
    results = yield from together(*[table_plan(characteriser, table, committed) for table in written])
    group = {"related_pin": "CLK", "timing_type": "min_pulse_width"}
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


# CI SAMPLE
# One confirmed entry per table, at the middle of its index; the committed tables carry the rest.
SAMPLE_STEPS = 1  # lattice steps an entry may move from its committed value


def sample_plan(characteriser, committed):
    group = committed["group"]
    lookup = committed_values(committed)
    written = sorted(set(TABLES.values()))
    points = {table: group[f"{table}_index_1"][len(group[f"{table}_index_1"]) // 2] for table in written}
    known = {table: lookup(table, points[table]) for table in written}
    absent = [table for table in written if known[table] is None]
    if absent:
        raise PulseWidthError(f"{MACRO}: no committed search of {', '.join(absent)} at the sample point")
    stale = [table for table in written
             if abs(group[table][group[f"{table}_index_1"].index(points[table])] - known[table]) > 1e-15]
    if stale:
        raise PulseWidthError(f"{MACRO}: the committed {', '.join(stale)} at the sample point is not its search")
    results = yield from together(*[entry_plan(characteriser, table, points[table],
                                               committed=search.lattice(known[table])) for table in written])
    fresh = {**group}
    moved = []
    for table, result in zip(written, results):
        if abs(search.lattice(result["value"]) - search.lattice(known[table])) > SAMPLE_STEPS:
            moved.append(f"{table} at {points[table]:.4g} s {result['value'] * 1e12:.0f} ps against "
                         f"{known[table] * 1e12:.0f} ps")
        values = list(group[table])
        values[group[f"{table}_index_1"].index(points[table])] = result["value"]
        fresh[table] = values
    if moved:
        raise PulseWidthError(f"{MACRO} min_pulse_width moved more than {SAMPLE_STEPS} ps from the committed "
                              f"values: {'; '.join(moved)}; characterise the macro again")
    refinement = {**committed["refinement"], "sample_points": points,
                  "sample_trials": sum(result["trials"] for result in results),
                  "sample_confirmed": sum(result["confirmed"] for result in results)}
    return fresh, refinement
