from drubank import tables
from drubank.liberty.writer import DELAY_TABLES
from drubank.plans import (RUN_PAST, SETTLE, WINDOW_CHARGES, CharacterisationError, Request, level, point_key,
                           refine_grid, resume, when, window_charges)

START = 0.1e-9
LOAD_SWEEP = [float(f"{10e-15 * 2 ** (i / 2):.4g}") for i in range(15)]  # 10 fF to 1.28 pF
SWEEP_SETTLE = 50e-9  # sdlclkp_1, the weaker clock gate, completes both edges into 1.28 pF within it
LOAD_SEARCH_STEPS = 4  # checked loads after the sweep
SLEW_LIMIT_SHARE = 0.01  # output slew at the chosen max load against the limit


# SWITCHING

def delay_trial(characteriser, slew, load, settle=SETTLE):
    ramp = characteriser.ramp(slew)
    width = settle
    fall_start = START + ramp + width
    end = fall_start + ramp + settle
    stop = end + RUN_PAST
    return {"slew": slew, "load": load, "start": START, "ramp": ramp, "width": width,
            "period": 2 * stop, "stop": stop, "rise_from": START / 2, "rise_to": fall_start,
            "fall_from": fall_start, "fall_to": end}


def switching(characteriser, cell, related, output, side, points):
    return characteriser.drive(switching_plan(characteriser, cell, related, output, [(side, points)]))[0]


def switching_plan(characteriser, cell, related, output, requests, settle=SETTLE):
    if not output:
        raise CharacterisationError(f"{cell.name}: a delay trial from {related} needs an output pin")
    vdd = characteriser.corner.vdd
    required = ["delay_inrise", "delay_infall", "slew_rise", "slew_fall"] + WINDOW_CHARGES
    sides = [pin for pin in cell.inputs if pin != related]
    context = {
        "related": related, "output": output, "sides": sides, "thresholds": characteriser.bench_thresholds(),
        "edge_on_rise": "RISE", "edge_on_fall": "FALL",
    }
    groups = []
    for side, points in requests:
        unset = [pin for pin in sides if pin not in side]
        if unset:
            raise CharacterisationError(f"{cell.name}: a delay trial from {related} needs a level on {', '.join(unset)}")
        levels = {pin: level(side[pin], vdd) for pin in sides}
        trials = [{**delay_trial(characteriser, slew, load, settle), "side": levels, "when": when(side)}
                  for slew, load in points]
        title = f"delay {cell.full_name} {related} to {output} with {when(side)}"
        groups.append(Request("delay", cell, title, trials, context, required, ()))
    answers = []
    for (side, _), group, measured in zip(requests, groups, (yield groups)):
        high, low = window_leakage(characteriser, cell, related, side)
        figures = []
        for trial, values in zip(group.trials, measured):
            rise_charge, fall_charge = window_charges(values)
            rise = -rise_charge * vdd - high * (trial["rise_to"] - trial["rise_from"])
            fall = -fall_charge * vdd - low * (trial["fall_to"] - trial["fall_from"])
            figure = {"rise_energy": rise - trial["load"] * vdd * vdd, "fall_energy": fall,
                      "cell_rise": values["delay_inrise"], "cell_fall": values["delay_infall"],
                      "rise_transition": values["slew_rise"], "fall_transition": values["slew_fall"]}
            for name in DELAY_TABLES:
                if not figure[name] > 0:
                    raise CharacterisationError(f"{group.title}: {name} {figure[name]} at {trial['slew']}, "
                                                f"{trial['load']}")
            figures.append(figure)
        answers.append(figures)
    return answers


def window_leakage(characteriser, cell, related, side):
    table = characteriser.leakage_power.get(cell.name)
    if table is None:
        return 0.0, 0.0
    powers = []
    for value in (1, 0):
        levels = {**{pin: 0 for pin in cell.inputs}, **side, related: value}
        stored = cell.latch(levels) if not levels[cell.clock] else cell.latch(side)
        levels[cell.output] = int(levels[cell.clock] and stored)
        powers.append(table[when(levels)])
    return powers


# LOAD RANGE

def crossing(points, target):
    """Load at which the slew reaches the target, linear between the sweep points that bracket it."""
    points = sorted(points)
    pairs = list(zip(points, points[1:]))
    bracketing = [pair for pair in pairs if (pair[0][1] - target) * (pair[1][1] - target) <= 0]
    if bracketing:
        (c1, s1), (c2, s2) = bracketing[0]
    elif all(slew < target for _, slew in points):
        (c1, s1), (c2, s2) = points[-2:]
    else:
        (c1, s1), (c2, s2) = points[:2]
    if s2 == s1:
        return None
    return c1 + (target - s1) * (c2 - c1) / (s2 - s1)


def max_load(characteriser, cell, related, output, side):
    load, _ = characteriser.drive(load_plan(characteriser, cell, related, output, side))
    return load


def load_plan(characteriser, cell, related, output, side, alongside=None):
    def slews(points, settle=SETTLE):
        [figures] = yield from switching_plan(characteriser, cell, related, output, [(side, points)], settle)
        return [max(f["rise_transition"], f["fall_transition"]) for f in figures]
    return (yield from load_search(characteriser, cell.name, slews, alongside))


def load_search(characteriser, name, slews, alongside=None):
    """The load at which the output slew reaches the limit at the largest input slew.

    slews(points, settle) is a plan giving the largest output slew at each point. One sweep brackets
    the load, and the interpolated load is checked in the next round. The plan from alongside(load)
    starts in that same round and is dropped when the check fails."""
    limit = characteriser.max_transition
    slew = characteriser.settings["slews"][-1]
    reached_slews = yield from slews([(slew, load) for load in LOAD_SWEEP], SWEEP_SETTLE)
    points = list(zip(LOAD_SWEEP, reached_slews))
    error = None
    for _ in range(LOAD_SEARCH_STEPS):
        guess = crossing(points, limit)
        if guess is None:
            raise CharacterisationError(f"{name}: output slew does not change with load")
        guess = float(f"{guess:.4g}")
        if not guess > 0:
            raise CharacterisationError(f"{name}: load search left the positive range ({guess})")
        known = dict(points)
        if guess in known:
            error = abs(known[guess] - limit) / limit
            if error <= SLEW_LIMIT_SHARE:
                result = (yield from alongside(guess)) if alongside else None
                return guess, result
            break
        check = slews([(slew, guess)])
        partner = alongside(guess) if alongside else None
        check_requests = next(check)
        partner_requests = next(partner) if partner else []
        measured = yield check_requests + partner_requests
        try:
            check.send(measured[:len(check_requests)])
        except StopIteration as stop:
            [reached] = stop.value
        error = abs(reached - limit) / limit
        if error <= SLEW_LIMIT_SHARE:
            result = (yield from resume(partner, measured[len(check_requests):])) if partner else None
            return guess, result
        if partner:
            partner.close()
        points.append((guess, reached))
    if error is None:
        raise CharacterisationError(f"{name}: load search found no new load to check")
    raise CharacterisationError(f"{name}: load search ended {error:.1%} from the slew limit")


def load_index(characteriser, load_max):
    points = characteriser.settings["load_points"]
    low = characteriser.settings["load_min"]
    ratio = (load_max / low) ** (1 / (points - 1))
    return [float(f"{low * ratio ** i:.4g}") for i in range(points - 1)] + [load_max]


# REFINED ARC TABLES

def arc(characteriser, cell, related, output, sides, load_max):
    return characteriser.drive(arc_plan(characteriser, cell, related, output, sides, load_max))


def arc_plan(characteriser, cell, related, output, sides, load_max):
    index_1 = list(characteriser.settings["slews"])
    index_2 = load_index(characteriser, load_max)
    cache = {}
    names = [*DELAY_TABLES, "rise_energy", "fall_energy"]
    bounds = {name: tables.DELAY_BOUND for name in names[:4]}
    bounds.update(rise_energy=tables.ENERGY_BOUND, fall_energy=tables.ENERGY_BOUND)

    def measure(points):
        new = sorted({point_key(*p) for p in points} - cache.keys())
        if new:
            per_side = yield from switching_plan(characteriser, cell, related, output,
                                                 [(side, new) for side in sides])
            for n, point in enumerate(new):
                worst = {name: max(figures[n][name] for figures in per_side) for name in names[:4]}
                worst.update({name: per_side[0][n][name] for name in names[4:]})
                cache[point] = worst
        return [cache[point_key(*p)] for p in points]

    index_1, index_2, tables_out, refinement = yield from refine_grid(index_1, index_2, measure, bounds)
    return {"index_1": index_1, "index_2": index_2, "tables": tables_out,
            "refinement": {**refinement, "probes": len(cache)}}
