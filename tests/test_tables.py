import math

import numpy as np
import pytest

from drubank.tables import (
    CONSTRAINT_BOUND,
    DELAY_BOUND,
    ENERGY_BOUND,
    LIMIT,
    Bound,
    TableError,
    TableMisses,
    axis_probe_points,
    bend_probe_points,
    find_misses,
    find_misses_1d,
    interpolate,
    interpolate_1d,
    midpoints,
    probe_points_1d,
    misses,
    refine_index,
)

PS = 1e-12
FF = 1e-15
FJ = 1e-15


def near(expected, rel=1e-9):
    # abs=0 because the default absolute tolerance of 1e-12 would swamp values in ps and fJ
    return pytest.approx(expected, rel=rel, abs=0.0)

# TABLE UNDER TEST
# Input transition against load, delays in seconds. No cell is a plane and
# the four corners of every cell differ.
SLEW = [10 * PS, 50 * PS, 200 * PS]
LOAD = [1 * FF, 4 * FF, 16 * FF]
DELAY = [
    [20 * PS, 31 * PS, 70 * PS],
    [27 * PS, 40 * PS, 86 * PS],
    [51 * PS, 68 * PS, 131 * PS],
]


def cell_value(i, j, x, y):
    # along index_2 first, then along index_1
    x_low, x_high = SLEW[i], SLEW[i + 1]
    y_low, y_high = LOAD[j], LOAD[j + 1]
    low = DELAY[i][j] + (DELAY[i][j + 1] - DELAY[i][j]) * (y - y_low) / (y_high - y_low)
    high = DELAY[i + 1][j] + (DELAY[i + 1][j + 1] - DELAY[i + 1][j]) * (y - y_low) / (y_high - y_low)
    return low + (high - low) * (x - x_low) / (x_high - x_low)


# BILINEAR INTERPOLATION

@pytest.mark.parametrize(
    "x, y, i, j",
    [
        (30 * PS, 2 * FF, 0, 0),  # first cell
        (120 * PS, 9 * FF, 1, 1),  # last interval of both axes
        (20 * PS, 10 * FF, 0, 1),
        (150 * PS, 3 * FF, 1, 0),
        (2 * PS, 2 * FF, 0, 0),  # below index_1
        (260 * PS, 9 * FF, 1, 1),  # above index_1
        (30 * PS, 0.25 * FF, 0, 0),  # below index_2
        (120 * PS, 25 * FF, 1, 1),  # above index_2
        (1 * PS, 30 * FF, 0, 1),  # below index_1, above index_2
        (300 * PS, 0.5 * FF, 1, 0),  # above index_1, below index_2
    ],
)
def test_interpolate_off_grid(x, y, i, j):
    assert interpolate(SLEW, LOAD, DELAY, x, y) == near(cell_value(i, j, x, y), rel=1e-12)


def test_interpolate_cross_term_is_not_a_plane():
    plane = DELAY[0][0] + (DELAY[1][0] - DELAY[0][0]) + (DELAY[0][1] - DELAY[0][0])
    assert DELAY[1][1] != near(plane)
    middle = interpolate(SLEW, LOAD, DELAY, 30 * PS, 2.5 * FF)
    assert middle == near(sum([DELAY[0][0], DELAY[0][1], DELAY[1][0], DELAY[1][1]]) / 4)


def test_interpolate_on_grid_points():
    for i, x in enumerate(SLEW):
        for j, y in enumerate(LOAD):
            assert interpolate(SLEW, LOAD, DELAY, x, y) == near(DELAY[i][j], rel=1e-15)


def test_interpolate_accepts_numpy():
    value = interpolate(np.array(SLEW), np.array(LOAD), np.array(DELAY), np.float64(120 * PS), 9 * FF)
    assert value == near(cell_value(1, 1, 120 * PS, 9 * FF), rel=1e-12)


def test_one_point_axis_is_constant_along_it():
    row = [DELAY[1]]
    for x in (1 * PS, 50 * PS, 900 * PS):
        assert interpolate([50 * PS], LOAD, row, x, 4 * FF) == near(DELAY[1][1])
    column = [[value] for value in (DELAY[0][2], DELAY[1][2], DELAY[2][2])]
    expected = DELAY[1][2] + (DELAY[2][2] - DELAY[1][2]) * (120 - 50) / (200 - 50)
    assert interpolate(SLEW, [16 * FF], column, 120 * PS, 0.1 * FF) == near(expected)
    assert interpolate([50 * PS], [4 * FF], [[DELAY[1][1]]], 7 * PS, 30 * FF) == DELAY[1][1]


# ONE-DIMENSIONAL TABLE

ENERGY = [3.0 * FJ, 3.4 * FJ, 4.9 * FJ]


@pytest.mark.parametrize(
    "x, lower",
    [(30 * PS, 0), (120 * PS, 1), (0 * PS, 0), (350 * PS, 1)],
)
def test_interpolate_1d_off_grid(x, lower):
    x_low, x_high = SLEW[lower], SLEW[lower + 1]
    slope = (ENERGY[lower + 1] - ENERGY[lower]) / (x_high - x_low)
    expected = ENERGY[lower] + slope * (x - x_low)
    assert interpolate_1d(SLEW, ENERGY, x) == near(expected, rel=1e-12)


def test_interpolate_1d_on_grid_points():
    for x, energy in zip(SLEW, ENERGY):
        assert interpolate_1d(SLEW, ENERGY, x) == near(energy, rel=1e-15)
    assert interpolate_1d([50 * PS], [ENERGY[1]], 900 * PS) == ENERGY[1]


# GARBLED INPUT

@pytest.mark.parametrize(
    "index_1, index_2, values, x, y, message",
    [
        ([10 * PS, 10 * PS, 200 * PS], LOAD, DELAY, 30 * PS, 2 * FF, "index_1 is not strictly increasing"),
        (SLEW, [1 * FF, 16 * FF, 4 * FF], DELAY, 30 * PS, 2 * FF, "index_2 is not strictly increasing"),
        ([], LOAD, [], 30 * PS, 2 * FF, "index_1 is empty"),
        ([10 * PS, math.nan, 200 * PS], LOAD, DELAY, 30 * PS, 2 * FF, "index_1"),
        (SLEW, LOAD, DELAY[:2], 30 * PS, 2 * FF, "2 rows"),
        (SLEW, LOAD, [DELAY[0], DELAY[1][:2], DELAY[2]], 30 * PS, 2 * FF, r"values\[1\] has 2 entries"),
        (SLEW, LOAD, [DELAY[0], DELAY[1], [51 * PS, math.nan, 131 * PS]], 30 * PS, 2 * FF, "not finite"),
        (SLEW, LOAD, [DELAY[0], DELAY[1], [51 * PS, math.inf, 131 * PS]], 30 * PS, 2 * FF, "not finite"),
        (SLEW, LOAD, [DELAY[0], DELAY[1], [51 * PS, "68e-12", 131 * PS]], 30 * PS, 2 * FF, "not a number"),
        (SLEW, LOAD, 5.0, 30 * PS, 2 * FF, "not a table"),
        (SLEW, LOAD, DELAY, math.nan, 2 * FF, "x is not finite"),
        (SLEW, LOAD, DELAY, 30 * PS, None, "y is not a number"),
    ],
)
def test_interpolate_rejects_garbled_input(index_1, index_2, values, x, y, message):
    with pytest.raises(ValueError, match=message):
        interpolate(index_1, index_2, values, x, y)


@pytest.mark.parametrize(
    "index, values, x, message",
    [
        ([50 * PS, 10 * PS], [1.0, 2.0], 30 * PS, "not strictly increasing"),
        (SLEW, ENERGY[:2], 30 * PS, "2 entries"),
        (SLEW, [3.0 * FJ, math.nan, 4.9 * FJ], 30 * PS, "not finite"),
        ("abc", ENERGY, 30 * PS, "not a sequence"),
    ],
)
def test_interpolate_1d_rejects_garbled_input(index, values, x, message):
    with pytest.raises(TableError, match=message):
        interpolate_1d(index, values, x)


# PROBE POINTS

def test_midpoints():
    assert midpoints(SLEW) == near([30 * PS, 125 * PS])
    assert midpoints([50 * PS]) == []
    with pytest.raises(TableError):
        midpoints([50 * PS, 50 * PS])


def test_axis_probe_points():
    points_1, points_2 = axis_probe_points(SLEW, LOAD)
    assert points_1 == [near((x, y)) for x in (30 * PS, 125 * PS) for y in LOAD]
    assert points_2 == [near((x, y)) for x in SLEW for y in (2.5 * FF, 10 * FF)]
    points_1, points_2 = axis_probe_points([50 * PS], LOAD)
    assert points_1 == []
    assert points_2 == [near((50 * PS, 2.5 * FF)), near((50 * PS, 10 * FF))]


# MISS RULE
# Each case sits just past one side of its bound. Where the relative part
# applies it is the larger allowance, and the other way round.

@pytest.mark.parametrize(
    "measured, error, bound, expected",
    [
        # delay at 100 ps, 2.5 % is 2.5 ps
        (100 * PS, 2.53 * PS, DELAY_BOUND, True),
        (100 * PS, -2.53 * PS, DELAY_BOUND, True),
        (100 * PS, 2.47 * PS, DELAY_BOUND, False),
        # delay at 20 ps, 2.5 % is 0.5 ps, so 1 ps governs
        (20 * PS, 1.03 * PS, DELAY_BOUND, True),
        (20 * PS, 0.97 * PS, DELAY_BOUND, False),
        (20 * PS, 0.6 * PS, DELAY_BOUND, False),  # above 2.5 %, below 1 ps
        # negative delay uses its magnitude
        (-100 * PS, 2.53 * PS, DELAY_BOUND, True),
        (-100 * PS, 2.47 * PS, DELAY_BOUND, False),
        # constraint, 2.5 ps whatever the value
        (400 * PS, 2.53 * PS, CONSTRAINT_BOUND, True),
        (400 * PS, 2.47 * PS, CONSTRAINT_BOUND, False),
        (-30 * PS, -2.53 * PS, CONSTRAINT_BOUND, True),
        (0.0, 2.47 * PS, CONSTRAINT_BOUND, False),
        # energy at 200 fJ, 2.5 % is 5 fJ
        (200 * FJ, 5.05 * FJ, ENERGY_BOUND, True),
        (200 * FJ, 4.95 * FJ, ENERGY_BOUND, False),
        # energy at 40 fJ, 2.5 % is 1 fJ, so 1.5 fJ governs
        (40 * FJ, 1.53 * FJ, ENERGY_BOUND, True),
        (40 * FJ, 1.47 * FJ, ENERGY_BOUND, False),
        (40 * FJ, 1.2 * FJ, ENERGY_BOUND, False),  # above 2.5 %, below 1.5 fJ
    ],
)
def test_miss_rule(measured, error, bound, expected):
    assert misses(measured + error, measured, bound) is expected


def test_bound_constants():
    assert (DELAY_BOUND.relative, DELAY_BOUND.absolute) == (0.025, 1e-12)
    assert (CONSTRAINT_BOUND.relative, CONSTRAINT_BOUND.absolute) == (0.0, 2.5e-12)
    assert (ENERGY_BOUND.relative, ENERGY_BOUND.absolute) == (0.025, 1.5e-15)


@pytest.mark.parametrize("relative, absolute", [(-0.01, 1e-12), (0.025, 0.0), (0.025, -1e-12), (math.nan, 1e-12)])
def test_bound_rejects_garbled_values(relative, absolute):
    with pytest.raises(TableError):
        Bound(relative, absolute)


def test_miss_rule_rejects_nan():
    with pytest.raises(TableError, match="measured"):
        misses(10 * PS, math.nan, DELAY_BOUND)
    with pytest.raises(TableError, match="predicted"):
        misses(math.nan, 10 * PS, DELAY_BOUND)


# TABLE MISSES

def probe_values(index_1, index_2, values):
    points_1, points_2 = axis_probe_points(index_1, index_2)
    measured_1 = [interpolate(index_1, index_2, values, x, y) for x, y in points_1]
    measured_2 = [interpolate(index_1, index_2, values, x, y) for x, y in points_2]
    return measured_1, measured_2


def test_find_misses_none_when_bilinear_holds():
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)
    result = find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND)
    assert result == TableMisses([], [], 0.0, 0.0)
    assert not result.missed


def test_find_misses_reports_intervals_and_worst():
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)

    # axis 1 interval 1 at load 16 fF, predicted 108.5 ps
    measured_1[5] += 5.0 * PS

    # axis 2 interval 0 at slew 50 ps, predicted 33.5 ps
    measured_2[2] -= 1.5 * PS

    # within the bound, so not a miss
    measured_2[1] += 0.5 * PS

    result = find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND)
    assert result.missed
    assert [interval for interval, _ in result.axis_1] == [1]
    assert [interval for interval, _ in result.axis_2] == [0]
    assert result.axis_1[0][1] == near(5.0 / (0.025 * 113.5))
    assert result.axis_2[0][1] == near(1.5 / 1.0)
    assert result.worst_size == near(5.0 / (0.025 * 113.5))
    assert result.worst_error == near(5.0 * PS)


@pytest.mark.parametrize("first, second", [(3.0 * PS, 4.0 * PS), (4.0 * PS, 3.0 * PS)])
def test_find_misses_worst_in_either_axis(first, second):
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)
    measured_1[0] += first  # 20 ps point of axis 1, 1 ps governs
    measured_2[0] += second  # 2.5 fF point of axis 2, 1 ps governs
    result = find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND)
    larger = max(first, second)
    assert result.worst_error == near(larger)
    assert result.worst_size == near(larger / PS)


@pytest.mark.parametrize("first, second", [(3.0 * PS, 4.0 * PS), (4.0 * PS, 3.0 * PS)])
def test_find_misses_interval_takes_its_largest_probe(first, second):
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)
    measured_1[0] += first  # interval 0 at load 1 fF, near 23.5 ps
    measured_1[1] += second  # interval 0 at load 4 fF, near 35.5 ps
    result = find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND)
    assert [interval for interval, _ in result.axis_1] == [0]
    assert result.axis_1[0][1] == near(max(first, second) / PS)
    assert result.axis_2 == []


def test_find_misses_1d():
    probes = [x for _, x in probe_points_1d(SLEW)]
    measured = [interpolate_1d(SLEW, ENERGY, x) for x in probes]
    measured[4] += 1.6 * FJ  # midpoint of the second interval
    result = find_misses_1d(SLEW, ENERGY, measured, ENERGY_BOUND)
    assert result.axis_1 == [(1, near(1.6 / 1.5))]
    assert result.axis_2 == []
    measured[4] -= 0.2 * FJ
    assert not find_misses_1d(SLEW, ENERGY, measured, ENERGY_BOUND).missed


def test_probe_points_1d_are_the_quarters_of_every_interval():
    assert probe_points_1d(SLEW) == [(0, near(20 * PS)), (0, near(30 * PS)), (0, near(40 * PS)),
                                     (1, near(87.5 * PS)), (1, near(125 * PS)), (1, near(162.5 * PS))]
    assert probe_points_1d([50 * PS]) == []


# S-SHAPED INTERVAL
# A table that rises 30 ps between the quarter points of one interval and is
# flat outside it misses by 7.5 ps at both quarter points and by nothing at the
# midpoint, so a midpoint probe alone never sees it.

def s_step(x, low=100 * PS, high=200 * PS, rise=30 * PS):
    first, last = low + (high - low) / 4, low + 3 * (high - low) / 4
    if x <= first:
        return 0.0
    if x >= last:
        return rise
    return rise * (x - first) / (last - first)


def test_s_shaped_interval_misses_at_its_quarter_points():
    index = [0.0, 100 * PS, 200 * PS, 300 * PS]
    values = [s_step(x) for x in index]
    probes = probe_points_1d(index)
    measured = [s_step(x) for _, x in probes]
    assert interpolate_1d(index, values, 150 * PS) == near(s_step(150 * PS))
    result = find_misses_1d(index, values, measured, CONSTRAINT_BOUND)
    assert result.axis_1 == [(1, near(7.5 / 2.5))]
    assert result.worst_error == near(7.5 * PS)


def test_s_shaped_interval_is_refined():
    index = [0.0, 100 * PS, 200 * PS, 300 * PS]
    for _ in range(2 * LIMIT):
        result = find_misses_1d(index, [s_step(x) for x in index], [s_step(x) for _, x in probe_points_1d(index)],
                                CONSTRAINT_BOUND)
        if not result.missed:
            break
        index, full = refine_index(index, result.axis_1)
        assert not full
    assert not result.missed
    assert 150 * PS in index and len(index) <= LIMIT
    for x in [k * PS for k in range(0, 301, 5)]:
        assert abs(interpolate_1d(index, [s_step(x) for x in index], x) - s_step(x)) <= 2.5 * PS


def s_grid(x, y):
    # the step runs along index_1 and slants with index_2; no two corners of a cell are equal
    return s_step(x) + 0.02 * y + 1e-3 * x


def test_bend_probes_find_the_s_shaped_interval_in_two_axes():
    index_1, index_2 = [0.0, 100 * PS, 200 * PS, 300 * PS], [0.0, 500 * PS, 1000 * PS]
    values = [[s_grid(x, y) for y in index_2] for x in index_1]
    bends = bend_probe_points(index_1, index_2, values, CONSTRAINT_BOUND)
    assert {(axis, interval) for axis, interval, _ in bends} == {(1, 0), (1, 1), (1, 2)}
    assert [point for axis, interval, point in bends if interval == 1][:2] == [near((125 * PS, 0.0)),
                                                                              near((175 * PS, 0.0))]
    points_1, points_2 = axis_probe_points(index_1, index_2)
    plain = find_misses(index_1, index_2, values, [s_grid(x, y) for x, y in points_1],
                        [s_grid(x, y) for x, y in points_2], CONSTRAINT_BOUND)
    assert not plain.missed
    extra = [(axis, interval, point, s_grid(*point)) for axis, interval, point in bends]
    probed = find_misses(index_1, index_2, values, [s_grid(x, y) for x, y in points_1],
                         [s_grid(x, y) for x, y in points_2], CONSTRAINT_BOUND, extra)
    assert probed.axis_1 == [(1, near(7.5 / 2.5))] and probed.axis_2 == []


def test_no_bend_probes_on_a_plane():
    index_1, index_2 = [0.0, 100 * PS, 200 * PS, 300 * PS], [0.0, 500 * PS, 1000 * PS]
    values = [[3 * PS + 0.4 * x + 0.1 * y for y in index_2] for x in index_1]
    assert bend_probe_points(index_1, index_2, values, CONSTRAINT_BOUND) == []


@pytest.mark.parametrize("change, probed", [(0.999, False), (1.001, True)])
def test_bend_rule_just_past_the_bound(change, probed):
    # a slope change s over an interval of width h may hide a kink missing by s h / 4
    index_1, index_2 = [0.0, 100 * PS, 200 * PS], [0.0, 1 * PS]
    slope = change * 4 * 2.5 * PS / (100 * PS)
    values = [[0.0, 1 * PS], [0.0, 1 * PS], [slope * 100 * PS, slope * 100 * PS + 1 * PS]]
    found = bend_probe_points(index_1, index_2, values, CONSTRAINT_BOUND)
    assert bool(found) is probed


@pytest.mark.parametrize("extra, message", [
    ([(3, 0, (1 * PS, 1 * FF), 1.0)], "names axis"),
    ([(1, 2, (1 * PS, 1 * FF), 1.0)], "names no interval"),
    ([(1, 0, (1 * PS, 1 * FF))], "is not"),
    ([(1, 0, (1 * PS, math.nan), 1.0)], "not finite"),
])
def test_find_misses_rejects_garbled_extra_probes(extra, message):
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)
    with pytest.raises(TableError, match=message):
        find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND, extra)


def test_find_misses_rejects_garbled_probes():
    measured_1, measured_2 = probe_values(SLEW, LOAD, DELAY)
    with pytest.raises(TableError, match="measured_1 has 5 entries"):
        find_misses(SLEW, LOAD, DELAY, measured_1[:-1], measured_2, DELAY_BOUND)
    measured_2[3] = math.nan
    with pytest.raises(TableError, match=r"measured_2\[3\] is not finite"):
        find_misses(SLEW, LOAD, DELAY, measured_1, measured_2, DELAY_BOUND)
    with pytest.raises(TableError, match="measured has 1 entries"):
        find_misses_1d(SLEW, ENERGY, [3.2 * FJ], ENERGY_BOUND)


# REFINEMENT

def test_refine_index_adds_midpoints_in_order():
    index, full = refine_index(SLEW, [(1, 2.0), (0, 1.5)])
    assert index == near([10 * PS, 30 * PS, 50 * PS, 125 * PS, 200 * PS])
    assert full is False
    assert refine_index(SLEW, []) == (SLEW, False)


def test_refine_index_fills_exactly_to_limit():
    index = [float(k) for k in range(10)]
    refined, full = refine_index(index, [(2, 1.2), (7, 3.0)])
    assert len(refined) == LIMIT
    assert refined == sorted(index + [2.5, 7.5])
    assert full is False


@pytest.mark.parametrize(
    "missed, kept",
    [
        ([(2, 1.2), (5, 4.0), (7, 3.0)], [5.5, 7.5]),
        ([(2, 4.0), (5, 1.2), (7, 3.0)], [2.5, 7.5]),
        ([(2, 3.0), (5, 4.0), (7, 1.2)], [2.5, 5.5]),
    ],
)
def test_refine_index_limit_takes_largest_misses(missed, kept):
    index = [float(k) for k in range(10)]
    refined, full = refine_index(index, missed)
    assert len(refined) == LIMIT
    assert refined == sorted(index + kept)
    assert full is True


def test_refine_index_just_past_limit():
    index = [float(k) for k in range(11)]
    refined, full = refine_index(index, [(3, 1.5), (4, 2.0)])
    assert refined == sorted(index + [4.5])
    assert full is True

    index = [float(k) for k in range(LIMIT)]
    refined, full = refine_index(index, [(3, 1.5)])
    assert refined == index
    assert full is True
    assert refine_index(index, []) == (index, False)


def test_refine_index_with_own_limit():
    refined, full = refine_index(SLEW, [(0, 1.1), (1, 1.3)], limit=4)
    assert refined == near([10 * PS, 50 * PS, 125 * PS, 200 * PS])
    assert full is True


@pytest.mark.parametrize(
    "index, missed, limit, message",
    [
        (SLEW, [(2, 1.5)], LIMIT, "outside an index of 3 points"),
        (SLEW, [(-1, 1.5)], LIMIT, "outside"),
        (SLEW, [(0, 1.5), (0, 2.0)], LIMIT, "listed twice"),
        (SLEW, [(0.0, 1.5)], LIMIT, "not a whole number"),
        (SLEW, [(0, math.nan)], LIMIT, "not finite"),
        (SLEW, [0], LIMIT, "not an"),
        (SLEW, [], 1, "at least 2"),
        ([float(k) for k in range(13)], [], LIMIT, "above the limit of 12"),
        ([10 * PS, 50 * PS, 40 * PS], [], LIMIT, "not strictly increasing"),
    ],
)
def test_refine_index_rejects_garbled_input(index, missed, limit, message):
    with pytest.raises(TableError, match=message):
        refine_index(index, missed, limit)


# REFINEMENT LOOP

def curved_delay(slew, load):
    # stands in for ngspice in the loop below
    return 15 * PS + 0.4 * slew + 2.6e3 * load + 1.1e14 * slew * load + 4e8 * slew * slew


def test_refinement_loop_converges_on_curved_table():
    index_1 = [10 * PS, 1500 * PS]
    index_2 = [1 * FF, 200 * FF]
    for _ in range(2 * LIMIT):
        values = [[curved_delay(x, y) for y in index_2] for x in index_1]
        points_1, points_2 = axis_probe_points(index_1, index_2)
        result = find_misses(
            index_1,
            index_2,
            values,
            [curved_delay(x, y) for x, y in points_1],
            [curved_delay(x, y) for x, y in points_2],
            DELAY_BOUND,
        )
        if not result.missed:
            break
        index_1, full_1 = refine_index(index_1, result.axis_1)
        index_2, full_2 = refine_index(index_2, result.axis_2)
        assert not (full_1 or full_2)
    assert not result.missed
    assert result.worst_size <= 1
    assert 2 < len(index_1) <= LIMIT
    assert len(index_2) == 2
