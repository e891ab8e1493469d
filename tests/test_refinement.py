import pytest

from drubank import pulse_width, search, tables
from drubank.cells import DLCLKP_4
from drubank.characterise import Characteriser
from drubank.plans import refine_grid

from test_characterise import CORNER, KIT_THRESHOLDS, MAX_TRANSITION, PS

# S-SHAPED INTERVAL
# A table that rises 30 ps between the quarter points of one interval and is
# flat outside misses by 7.5 ps at both quarter points and by nothing at the
# midpoint, so it is refined only through the quarter-point probes.


def s_step(x, low=100 * PS, high=200 * PS, rise=30 * PS):
    first, last = low + (high - low) / 4, low + 3 * (high - low) / 4
    return min(max((x - first) / (last - first), 0.0), 1.0) * rise


def drive(plan):
    # the measure plans below answer at once, so the whole refinement runs in one step
    try:
        next(plan)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("the refinement asked for a round")


def test_grid_refinement_probes_the_s_shaped_interval():
    asked = []

    def measure(points):
        asked.extend(points)
        return [{"value": s_step(x) + 0.01 * y + 1e-3 * x} for x, y in points]
        yield

    index_1, index_2 = [0.0, 100 * PS, 200 * PS, 300 * PS], [0.0, 500 * PS, 1000 * PS]
    index_1, index_2, grids, refinement = drive(refine_grid(index_1, index_2, measure,
                                                            {"value": tables.CONSTRAINT_BOUND}))
    assert 150 * PS in index_1 and index_2 == [0.0, 500 * PS, 1000 * PS]
    assert not refinement["missed"]
    assert any(x == pytest.approx(125 * PS, abs=1e-18) and y == 0.0 for x, y in asked)
    assert any(x == pytest.approx(175 * PS, abs=1e-18) and y == 0.0 for x, y in asked)
    for x in [k * PS for k in range(0, 301, 5)]:
        assert abs(tables.interpolate(index_1, index_2, grids["value"], x, 250 * PS)
                   - (s_step(x) + 0.01 * 250 * PS + 1e-3 * x)) <= 2.5 * PS


def test_pulse_width_table_probes_the_s_shaped_interval():
    """The product's one-axis loop, with every search answered from an S-shaped boundary."""
    bench = Characteriser(CORNER, None, {}, KIT_THRESHOLDS, MAX_TRANSITION)
    bench.settings = {**bench.settings, "constraint_slews": [0.0, 100 * PS, 200 * PS, 300 * PS]}
    boundary = {}

    def answer(trial):
        slew = float(trial["name"].rsplit(" ", 1)[1])
        limit = search.lattice(100 * PS + s_step(slew))
        good = search.lattice(trial["width"]) >= limit
        sense = trial["name"].split()[2]
        boundary[slew] = limit
        if sense == "low_taking_low":
            return {"high": 0.0 if good else 1.8, "low": 0.0, "settled": 0.0, "check": 0.0, "delay": 50 * PS}
        return {"high": 1.8, "low": 0.0, "settled": 1.8 if good else 0.9, "check": 1.8, "delay": 50 * PS}

    plan = pulse_width.table_plan(bench, DLCLKP_4, "fall_constraint")
    requests = next(plan)
    while True:
        try:
            requests = plan.send([[answer(trial) for trial in request.trials] for request in requests])
        except StopIteration as stop:
            result = stop.value
            break
    assert 150 * PS in result["index"] and not result["missed"]
    probed = sorted(boundary)
    assert any(x == pytest.approx(125 * PS, abs=1e-18) for x in probed)
    assert any(x == pytest.approx(175 * PS, abs=1e-18) for x in probed)
