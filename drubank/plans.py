from collections import namedtuple

from drubank import tables

SETTLE = 10e-9  # after each input ramp, for delay and energy trials
RUN_PAST = 0.1e-9  # FIND at the very last time point can fall outside the run
WINDOW_CHARGES = ["charge_rise_from", "charge_rise_to", "charge_fall_from", "charge_fall_to"]


class CharacterisationError(RuntimeError):
    pass


Request = namedtuple("Request", "bench cell title trials context required optional")


def point_key(*values):
    return tuple(float(f"{value:.6e}") for value in values)


def level(value, vdd):
    return vdd if value else 0.0


def window_charges(values):
    return (values["charge_rise_to"] - values["charge_rise_from"],
            values["charge_fall_to"] - values["charge_fall_from"])


def when(levels):
    return "&".join(("" if value else "!") + pin for pin, value in sorted(levels.items()))


# PLANS
# A plan is a generator that yields the requests of one round and receives
# their measures, a list of trial measures per request.

def together(*plans):
    """Advance plans in step, one round of each per round, and return their results in order."""
    results = [None] * len(plans)
    waiting = {}
    for number, plan in enumerate(plans):
        try:
            waiting[number] = next(plan)
        except StopIteration as stop:
            results[number] = stop.value
    while waiting:
        numbers = list(waiting)
        measured = yield [request for number in numbers for request in waiting[number]]
        start = 0
        for number in numbers:
            count = len(waiting[number])
            part, start = measured[start:start + count], start + count
            try:
                waiting[number] = plans[number].send(part)
            except StopIteration as stop:
                results[number] = stop.value
                del waiting[number]
    return results


def resume(plan, measured):
    """Continue a plan whose first round was run by the caller."""
    try:
        requests = plan.send(measured)
    except StopIteration as stop:
        return stop.value
    while True:
        measured = yield requests
        try:
            requests = plan.send(measured)
        except StopIteration as stop:
            return stop.value


def refine_grid(index_1, index_2, measure, bounds):
    """Fill a grid and every axis midpoint through the plan measure(points), which gives a mapping of figures
    per point, probe the quarter points of intervals next to a large slope change, and add each missed midpoint
    to its index until none misses its figure's bound."""
    while True:
        grid = [(x, y) for x in index_1 for y in index_2]
        points_1, points_2 = tables.axis_probe_points(index_1, index_2)
        everything = yield from measure(grid + points_1 + points_2)
        values = everything[:len(grid)]
        probe_1 = everything[len(grid):len(grid) + len(points_1)]
        probe_2 = everything[len(grid) + len(points_1):]
        grids = {name: [[values[i * len(index_2) + j][name] for j in range(len(index_2))]
                        for i in range(len(index_1))] for name in bounds}

        # one set of quarter probes serves every figure
        bends = sorted({probe for name, bound in bounds.items()
                        for probe in tables.bend_probe_points(index_1, index_2, grids[name], bound)})
        bent = (yield from measure([point for _, _, point in bends])) if bends else []

        missed_1, missed_2, worst = {}, {}, {}
        for name, bound in bounds.items():
            extra = [(axis, interval, point, figures[name]) for (axis, interval, point), figures in zip(bends, bent)]
            result = tables.find_misses(index_1, index_2, grids[name], [p[name] for p in probe_1],
                                        [p[name] for p in probe_2], bound, extra)
            worst[name] = {"size": result.worst_size, "error": result.worst_error}
            for interval, size in result.axis_1:
                missed_1[interval] = max(size, missed_1.get(interval, 0))
            for interval, size in result.axis_2:
                missed_2[interval] = max(size, missed_2.get(interval, 0))
        if not missed_1 and not missed_2:
            break
        grown_1, _ = tables.refine_index(index_1, sorted(missed_1.items()))
        grown_2, _ = tables.refine_index(index_2, sorted(missed_2.items()))
        if grown_1 == index_1 and grown_2 == index_2:
            break
        index_1, index_2 = grown_1, grown_2
    return index_1, index_2, grids, {"missed": bool(missed_1 or missed_2), "worst": worst,
                                     "points": [len(index_1), len(index_2)], "quarter_probes": len(bends)}
