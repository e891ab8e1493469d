import bisect
import math
from dataclasses import dataclass, field
from numbers import Real

LIMIT = 12  # points on one axis


class TableError(ValueError):
    pass


# INPUT CHECKS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TableError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{name} is not finite: {value!r}")
    return value


def _numbers(values, name):
    if isinstance(values, (str, bytes)):
        raise TableError(f"{name} is not a sequence of numbers: {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise TableError(f"{name} is not a sequence of numbers: {values!r}") from None
    return [_number(value, f"{name}[{k}]") for k, value in enumerate(items)]


def _index(index, name):
    points = _numbers(index, name)
    if not points:
        raise TableError(f"{name} is empty")
    for k in range(1, len(points)):
        if points[k] <= points[k - 1]:
            raise TableError(
                f"{name} is not strictly increasing at point {k} "
                f"({points[k]!r} after {points[k - 1]!r})"
            )
    return points


def _values_1d(values, size, name):
    row = _numbers(values, name)
    if len(row) != size:
        raise TableError(f"{name} has {len(row)} entries, its index has {size}")
    return row


def _values_2d(values, rows, columns, name):
    if isinstance(values, (str, bytes)):
        raise TableError(f"{name} is not a table of numbers: {values!r}")
    try:
        table = list(values)
    except TypeError:
        raise TableError(f"{name} is not a table of numbers: {values!r}") from None
    if len(table) != rows:
        raise TableError(f"{name} has {len(table)} rows, index_1 has {rows} points")
    return [_values_1d(row, columns, f"{name}[{i}]") for i, row in enumerate(table)]


# INTERPOLATION
# Beyond either end of an axis the first or last interval is used as it
# stands, so the table is extrapolated linearly as OpenSTA does.

def _position(index, value):
    if len(index) == 1:
        return 0, 0, 0.0
    lower = bisect.bisect_right(index, value) - 1
    lower = min(max(lower, 0), len(index) - 2)
    fraction = (value - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, fraction


def _linear(index, values, x):
    i, i_next, u = _position(index, x)
    return (1 - u) * values[i] + u * values[i_next]


def _bilinear(index_1, index_2, values, x, y):
    i, i_next, u = _position(index_1, x)
    j, j_next, v = _position(index_2, y)
    return (
        (1 - u) * (1 - v) * values[i][j]
        + u * (1 - v) * values[i_next][j]
        + (1 - u) * v * values[i][j_next]
        + u * v * values[i_next][j_next]
    )


def interpolate(index_1, index_2, values, x, y):
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    table = _values_2d(values, len(axis_1), len(axis_2), "values")
    return _bilinear(axis_1, axis_2, table, _number(x, "x"), _number(y, "y"))


def interpolate_1d(index, values, x):
    axis = _index(index, "index")
    row = _values_1d(values, len(axis), "values")
    return _linear(axis, row, _number(x, "x"))


# PROBE POINTS
# Every interval is probed at its midpoint. A midpoint alone misses a bend
# between it and either end, so a one-axis table is probed at the quarter
# points of every interval too, and a two-axis table where the slope changes
# between adjacent intervals enough to hide a miss above the bound.

QUARTERS = (0.25, 0.5, 0.75)


def _midpoints(points):
    return [(a + b) / 2 for a, b in zip(points, points[1:])]


def midpoints(index):
    return _midpoints(_index(index, "index"))


def probe_points_1d(index):
    """Quarter points and midpoint of every interval, as (interval, x)."""
    axis = _index(index, "index")
    return [(k, a + share * (b - a)) for k, (a, b) in enumerate(zip(axis, axis[1:])) for share in QUARTERS]


def axis_probe_points(index_1, index_2):
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    points_1 = [(x, y) for x in _midpoints(axis_1) for y in axis_2]
    points_2 = [(x, y) for x in axis_1 for y in _midpoints(axis_2)]
    return points_1, points_2


def _slopes(axis, line):
    return [(line[k + 1] - line[k]) / (axis[k + 1] - axis[k]) for k in range(len(axis) - 1)]


def _bent(axis, line, slopes, interval, bound):
    """A slope change at either end of the interval that, kinked inside it, would miss by more than the bound."""
    changes = [abs(slopes[k] - slopes[k - 1]) for k in (interval, interval + 1) if 0 < k < len(slopes)]
    width = axis[interval + 1] - axis[interval]
    allowance = bound.allowance(min(abs(line[interval]), abs(line[interval + 1])))
    return bool(changes) and max(changes) * width / 4 > allowance


def bend_probe_points(index_1, index_2, values, bound):
    """Quarter points of each interval next to a large slope change, on the grid line where it shows,
    as (axis, interval, (x, y))."""
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    table = _values_2d(values, len(axis_1), len(axis_2), "values")
    points = []
    for j, y in enumerate(axis_2):
        line = [row[j] for row in table]
        slopes = _slopes(axis_1, line)
        for i in range(len(axis_1) - 1):
            if _bent(axis_1, line, slopes, i, bound):
                a, b = axis_1[i], axis_1[i + 1]
                points += [(1, i, (a + share * (b - a), y)) for share in (QUARTERS[0], QUARTERS[2])]
    for i, x in enumerate(axis_1):
        slopes = _slopes(axis_2, table[i])
        for j in range(len(axis_2) - 1):
            if _bent(axis_2, table[i], slopes, j, bound):
                a, b = axis_2[j], axis_2[j + 1]
                points += [(2, j, (x, a + share * (b - a))) for share in (QUARTERS[0], QUARTERS[2])]
    return points


# MISS RULE
# A probe misses only when its error exceeds both the relative and the
# absolute allowance. The miss size is the error over the larger allowance,
# so sizes above 1 are misses and compare fairly across a table whose values
# span decades.

@dataclass(frozen=True)
class Bound:
    relative: float  # fraction of the simulated value
    absolute: float  # SI units

    def __post_init__(self):
        relative = _number(self.relative, "relative bound")
        absolute = _number(self.absolute, "absolute bound")
        if relative < 0:
            raise TableError(f"relative bound {relative!r} is negative")
        if absolute <= 0:
            raise TableError(f"absolute bound {absolute!r} must be above zero")

    def allowance(self, measured):
        return max(self.relative * abs(measured), self.absolute)


DELAY_BOUND = Bound(0.025, 1e-12)  # delays and slews
CONSTRAINT_BOUND = Bound(0.0, 2.5e-12)
ENERGY_BOUND = Bound(0.025, 1.5e-15)


def miss_size(predicted, measured, bound):
    predicted = _number(predicted, "predicted")
    measured = _number(measured, "measured")
    return abs(predicted - measured) / bound.allowance(measured)


def misses(predicted, measured, bound):
    return miss_size(predicted, measured, bound) > 1


@dataclass(frozen=True)
class TableMisses:
    axis_1: list = field(default_factory=list)  # (interval, size), missed intervals only
    axis_2: list = field(default_factory=list)
    worst_size: float = 0.0  # over every probe, missed or not
    worst_error: float = 0.0  # SI units, at the worst probe

    @property
    def missed(self):
        return bool(self.axis_1 or self.axis_2)


def _interval_misses(probes, bound):
    largest = {}
    worst_size = 0.0
    worst_error = 0.0
    for interval, predicted, measured in probes:
        size = miss_size(predicted, measured, bound)
        if size > largest.get(interval, -1.0):
            largest[interval] = size
        if size > worst_size:
            worst_size = size
            worst_error = abs(predicted - measured)
    missed = [(interval, size) for interval, size in sorted(largest.items()) if size > 1]
    return missed, worst_size, worst_error


def find_misses(index_1, index_2, values, measured_1, measured_2, bound, extra=()):
    """Missed intervals of each axis; extra holds further probes as (axis, interval, (x, y), measured)."""
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    table = _values_2d(values, len(axis_1), len(axis_2), "values")
    points_1, points_2 = axis_probe_points(axis_1, axis_2)
    measured_1 = _values_1d(measured_1, len(points_1), "measured_1")
    measured_2 = _values_1d(measured_2, len(points_2), "measured_2")

    # axis 1 probes run interval by interval, each across index_2
    probes_1 = [
        (k // len(axis_2), _bilinear(axis_1, axis_2, table, x, y), measured)
        for k, ((x, y), measured) in enumerate(zip(points_1, measured_1))
    ]

    # axis 2 probes run point by point of index_1, each across the intervals
    intervals_2 = len(axis_2) - 1
    probes_2 = [
        (k % intervals_2, _bilinear(axis_1, axis_2, table, x, y), measured)
        for k, ((x, y), measured) in enumerate(zip(points_2, measured_2))
    ]

    for probe in extra:
        try:
            axis, interval, (x, y), measured = probe
        except (TypeError, ValueError):
            raise TableError(f"extra probe {probe!r} is not (axis, interval, (x, y), measured)") from None
        if axis not in (1, 2):
            raise TableError(f"extra probe {probe!r} names axis {axis!r}")
        size = len(axis_1) if axis == 1 else len(axis_2)
        if isinstance(interval, bool) or not isinstance(interval, int) or not 0 <= interval < size - 1:
            raise TableError(f"extra probe {probe!r} names no interval of index_{axis}")
        x, y, measured = _number(x, "extra x"), _number(y, "extra y"), _number(measured, "extra measured")
        (probes_1 if axis == 1 else probes_2).append((interval, _bilinear(axis_1, axis_2, table, x, y), measured))

    missed_1, size_1, error_1 = _interval_misses(probes_1, bound)
    missed_2, size_2, error_2 = _interval_misses(probes_2, bound)
    if size_2 > size_1:
        return TableMisses(missed_1, missed_2, size_2, error_2)
    return TableMisses(missed_1, missed_2, size_1, error_1)


def find_misses_1d(index, values, measured, bound):
    """Missed intervals of a one-axis table, measured at probe_points_1d."""
    axis = _index(index, "index")
    row = _values_1d(values, len(axis), "values")
    points = probe_points_1d(axis)
    measured = _values_1d(measured, len(points), "measured")
    probes = [(k, _linear(axis, row, x), m) for (k, x), m in zip(points, measured)]
    missed, size, error = _interval_misses(probes, bound)
    return TableMisses(missed, [], size, error)


# REFINEMENT
# When the missed midpoints do not all fit, the largest misses are added
# first and full is set, so the caller can put the arc on the pending list.

def refine_index(index, missed_intervals, limit=LIMIT):
    points = _index(index, "index")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 2:
        raise TableError(f"limit {limit!r} must be a whole number of at least 2")
    if len(points) > limit:
        raise TableError(f"index has {len(points)} points, above the limit of {limit}")

    sizes = {}
    for pair in missed_intervals:
        try:
            interval, size = pair
        except (TypeError, ValueError):
            raise TableError(f"missed interval {pair!r} is not an (interval, miss) pair") from None
        if isinstance(interval, bool) or not isinstance(interval, int):
            raise TableError(f"interval {interval!r} is not a whole number")
        if not 0 <= interval < len(points) - 1:
            raise TableError(f"interval {interval} is outside an index of {len(points)} points")
        if interval in sizes:
            raise TableError(f"interval {interval} is listed twice")
        sizes[interval] = _number(size, f"miss of interval {interval}")

    # largest miss first, lower interval on a tie
    ranked = sorted(sizes, key=lambda interval: (-sizes[interval], interval))
    room = limit - len(points)
    added = [(points[i] + points[i + 1]) / 2 for i in ranked[:room]]
    return sorted(points + added), len(ranked) > room
