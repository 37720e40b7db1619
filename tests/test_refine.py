import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from opaldrift import cells, kit, measure, refine

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15
SLEW_SCALE = 200 * PS
LOAD_SCALE = 100 * FF

# the same shares of both axes, so that a table and its exchange sit on one grid
SHARES = [0.01, 0.25, 0.5, 1.0]


def on_grid():
    return refine.Grid([share * SLEW_SCALE for share in SHARES], [share * LOAD_SCALE for share in SHARES])


def holds(values, target):
    return any(math.isclose(value, target, rel_tol=1e-9) for value in values)


def exchanged(function):
    return lambda u, v: function(v, u)


def point_of(delay, slew):
    def evaluate(point):
        u, v = point[0] / SLEW_SCALE, point[1] / LOAD_SCALE
        return measure.Point(delay(u, v), slew(u, v), {})
    return evaluate


def curved_in_slew(u, v):
    return 10 * PS + 200 * PS * u * u + 100 * PS * v


def slew_linear(u, v):
    return 8 * PS + 60 * PS * u + 150 * PS * v


@pytest.fixture(scope="module")
def nand2_rise_arcs():
    cell = cells.load_cells()["sg13g2_nand2_1"]
    arcs = [arc for arc in cells.combinational_arcs(cell) if arc.output_edge == "rise"]
    return cell, arcs


# axis choice

def edge_errors_of(delay, slew, cell_index):
    grid = on_grid()
    evaluate = point_of(delay, slew)
    points = [(s, l) for s in grid.slews for l in grid.loads] + refine.edge_points(grid, cell_index)
    measured = {point: evaluate(point) for point in points}
    delay_table, slew_table = refine.table_of(measured, grid)
    return refine.edge_errors(measured, grid, delay_table, slew_table, cell_index)


@pytest.mark.parametrize("cell_index", [(0, 0), (1, 2), (2, 1)])
def test_slew_curvature_chooses_slew(cell_index):
    slew_error, load_error = edge_errors_of(curved_in_slew, slew_linear, cell_index)
    assert slew_error > 0.1
    assert load_error == pytest.approx(0.0, abs=1e-9)
    assert refine.choose_axis(slew_error, load_error) == "slew"


@pytest.mark.parametrize("cell_index", [(0, 0), (1, 2), (2, 1)])
def test_load_curvature_chooses_load(cell_index):
    slew_error, load_error = edge_errors_of(exchanged(curved_in_slew), exchanged(slew_linear), cell_index)
    assert load_error > 0.1
    assert slew_error == pytest.approx(0.0, abs=1e-9)
    assert refine.choose_axis(slew_error, load_error) == "load"


def test_choose_axis_both_orders():
    assert refine.choose_axis(2.5, 0.4) == "slew"
    assert refine.choose_axis(0.4, 2.5) == "load"


# point budget

def test_count_ceiling():
    budget = measure.Budget(100)
    budget.spend("sg13g2_inv_1", 60)
    budget.spend("sg13g2_inv_1", 40)
    assert budget.spent == 100
    with pytest.raises(measure.CountError) as caught:
        budget.spend("sg13g2_buf_8", 1)
    assert "sg13g2_buf_8" in str(caught.value)

    whole = measure.Budget(100)
    whole.spend("sg13g2_nand2_1", 100)
    with pytest.raises(measure.CountError, match="sg13g2_nand2_1"):
        whole.spend("sg13g2_nand2_1", 1)


# refinement with an analytic stand-in for ngspice

def fake_simulate(models):
    def simulate(runner, setup, cell, requests, budget=None, label="points"):
        found = {}
        for arc, points in requests:
            points = sorted(set(points))
            if budget is not None:
                budget.spend(cell.name, len(points))
            found[arc] = {point: models[arc](point) for point in points}
        return found
    return simulate


def sqrt_in_load(u, v):
    return 10 * PS + 50 * PS * u + 100 * PS * v + 126 * PS * math.sqrt(v)


def steep_in_load(u, v):
    # nearly a step at the first load, which four halvings cannot follow and seven can
    return 2 * PS + 950 * PS * math.sqrt(max(v - 0.009, 0.0))


def steeper_in_load(u, v):
    # closer still to the first load, which eight halvings cannot follow
    return 2 * PS + 950 * PS * math.sqrt(max(v - 0.0099, 0.0))


def rough(u, v):
    # no two points alike, so every centre misses on both axes until both are spent
    hashed = math.sin(12.9898e3 * u + 78.233e3 * v) * 43758.5453
    return 100 * PS + 400 * PS * (hashed - math.floor(hashed))


def worst_centre(model, slews, loads):
    grid = refine.Grid(slews, loads)
    delay = np.array([[model((s, l)).delay for l in loads] for s in slews])
    slew = np.array([[model((s, l)).slew for l in loads] for s in slews])
    delay_at = RegularGridInterpolator((slews, loads), delay)
    slew_at = RegularGridInterpolator((slews, loads), slew)
    ratios = []
    for _, point in refine.centres(grid):
        found = model(point)
        ratios.append(max(
            abs(delay_at([point])[0] - found.delay) / max(0.05 * found.delay, 2 * PS),
            abs(slew_at([point])[0] - found.slew) / max(0.05 * found.slew, 2 * PS),
        ))
    return max(ratios)


@pytest.mark.parametrize("axis", ["load", "slew"])
def test_refine_adds_point_on_curved_axis(monkeypatch, nand2_rise_arcs, axis):
    cell, arcs = nand2_rise_arcs
    delay, slew = sqrt_in_load, slew_linear
    if axis == "slew":
        delay, slew = exchanged(delay), exchanged(slew)
    models = {arc: point_of(delay, slew) for arc in arcs}
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    shipped = on_grid()
    assert worst_centre(models[arcs[0]], shipped.slews, shipped.loads) > 1

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert [table.arc for table in tables] == arcs
    if axis == "load":
        added, other = grid.added_loads, grid.added_slews
        assert holds(grid.loads, 0.13 * LOAD_SCALE)
    else:
        added, other = grid.added_slews, grid.added_loads
        assert holds(grid.slews, 0.13 * SLEW_SCALE)
    assert 1 <= added <= refine.MAX_ADDED
    assert other == 0
    assert set(shipped.slews) <= set(grid.slews)
    assert set(shipped.loads) <= set(grid.loads)
    for table in tables:
        assert table.slews == grid.slews and table.loads == grid.loads
        assert worst_centre(models[table.arc], table.slews, table.loads) <= 1


def test_centre_past_the_bound_after_four_points_gains_a_fifth(monkeypatch, nand2_rise_arcs):
    cell, arcs = nand2_rise_arcs
    models = {arc: point_of(steep_in_load, slew_linear) for arc in arcs}
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    shipped = on_grid()
    four = [share * LOAD_SCALE for share in (0.01, 0.025, 0.04, 0.07, 0.13, 0.25, 0.5, 1.0)]
    assert worst_centre(models[arcs[0]], shipped.slews, four) > 1
    grid = on_grid()

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert [table.arc for table in tables] == arcs
    assert grid.added_loads == 7 and grid.added_slews == 0
    for value in four + [share * LOAD_SCALE for share in (0.0175, 0.01375, 0.011875)]:
        assert holds(grid.loads, value)
    assert worst_centre(models[arcs[0]], grid.slews, grid.loads) <= 1


def test_refine_stops_at_eight_points_an_axis(monkeypatch, nand2_rise_arcs):
    cell, (good, bad) = nand2_rise_arcs
    models = {good: point_of(sqrt_in_load, slew_linear), bad: point_of(steeper_in_load, slew_linear)}
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    shipped = on_grid()
    ceiling = refine.most_refined({"rise": (shipped.slews, shipped.loads)}, [good, bad])
    grid = on_grid()

    tables, misses = refine.refine(None, None, cell, [good, bad], grid, measure.Budget(ceiling),
                                    log=lambda text: None)

    assert grid.added_loads == 8
    assert grid.added_slews == 0
    assert len(grid.loads) == len(SHARES) + 8
    assert [table.arc for table in tables] == [good]
    assert worst_centre(models[good], grid.slews, grid.loads) <= 1
    assert list(misses) == [bad]
    expected = worst_centre(models[bad], grid.slews, grid.loads)
    assert expected > 1
    assert misses[bad] == pytest.approx(expected, rel=1e-9)


# default group of a pin

@pytest.fixture(scope="module")
def xor_fall_states():
    cell = cells.load_cells()["sg13g2_xor2_1"]
    return cell, [arc for arc in cells.combinational_arcs(cell) if arc.pin == "A" and arc.output_edge == "fall"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_point_takes_delay_and_slew_separately(order):
    # the first is slower, the second has the larger slew and its own waveform
    slower = measure.Point(150 * PS, 85 * PS, {10: 110 * PS, 50: 150 * PS, 90: 205 * PS})
    wider = measure.Point(140 * PS, 151 * PS, {10: 60 * PS, 50: 140 * PS, 90: 250 * PS})
    found = measure.largest_point([slower, wider][::order])
    assert found.delay == 150 * PS
    assert found.slew == 151 * PS
    assert found.crossings == pytest.approx({10: 70 * PS, 50: 150 * PS, 90: 260 * PS}, abs=1e-18)


def test_largest_point_tie_goes_to_the_first():
    first = measure.Point(100 * PS, 80 * PS, {50: 100 * PS})
    second = measure.Point(100 * PS, 80 * PS, {50: 100 * PS, 90: 1 * PS})
    assert measure.largest_point([first, second]).crossings == {50: 100 * PS}
    with pytest.raises(measure.MeasureError):
        measure.largest_point([])


def crossing_in_load(offset, gain):
    return lambda u, v: offset + 20 * PS * u + gain * v


def kinked_states(states):
    # each state is linear, so only the largest of the two bends, where they cross at a third of the load scale
    first, second = states
    return {first: point_of(crossing_in_load(10 * PS, 200 * PS), slew_linear),
            second: point_of(crossing_in_load(60 * PS, 50 * PS), slew_linear)}


def test_refine_adds_a_point_where_the_slowest_state_changes(monkeypatch, xor_fall_states):
    cell, states = xor_fall_states
    models = kinked_states(states)
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    for arc in states:
        assert worst_centre(models[arc], on_grid().slews, on_grid().loads) < 1e-9
    grid = on_grid()

    tables, misses = refine.refine(None, None, cell, states, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert grid.added_loads >= 1 and grid.added_slews == 0
    [default] = [table for table in tables if isinstance(table.arc, cells.DefaultGroup)]
    assert default.arc.states == tuple(states)
    assert default.worst_centre <= refine.REFINE_SHARE
    largest = lambda point: measure.largest_point([models[arc](point) for arc in states])
    assert worst_centre(largest, grid.slews, grid.loads) <= refine.REFINE_SHARE
    np.testing.assert_array_equal(default.delay, np.maximum(*[table.delay for table in tables[:2]]))


def test_spent_axis_leaves_out_the_default_group_and_keeps_its_states(monkeypatch, xor_fall_states):
    cell, states = xor_fall_states
    monkeypatch.setattr(measure, "simulate", fake_simulate(kinked_states(states)))
    grid = on_grid()
    grid.added_loads = 8

    tables, misses = refine.refine(None, None, cell, states, grid, measure.Budget(10_000), log=lambda text: None)

    assert [table.arc for table in tables] == states
    [(missed, ratio)] = misses.items()
    assert missed.name == "sg13g2_xor2_1/A-X/default/fall"
    assert ratio > 1


# the arc that misses a centre most decides its axis

def mild_in_load(u, v):
    return 10 * PS + 50 * PS * u + 100 * PS * v + 30 * PS * math.sqrt(v)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_decides_the_axis_in_both_orders(nand2_rise_arcs, order):
    cell, (first, second) = nand2_rise_arcs
    models = {first: point_of(mild_in_load, slew_linear), second: point_of(curved_in_slew, slew_linear)}
    grid = on_grid()
    cell_index = (0, 0)
    measured = {}
    entries = []
    for arc, model in models.items():
        points = [(s, l) for s in grid.slews for l in grid.loads] + refine.edge_points(grid, cell_index)
        points.append(refine.centres(grid)[0][1])
        measured[arc] = {point: model(point) for point in points}
        delay, slew = refine.table_of(measured[arc], grid)
        entries.append((arc, refine.centre_ratio(measured[arc], grid, delay, slew, refine.centres(grid)[0][1])))
    ratios = dict(entries)
    assert ratios[second] > ratios[first] > 0

    axis, worst = refine.axis_for_centre(measured, grid, cell_index, entries[::order])
    assert axis == "slew"
    assert worst == ratios[second]


# centres between the refinement share and the bound

def bent_in_load(height):
    return lambda u, v: 10 * PS + 50 * PS * u + 100 * PS * v + height * math.sqrt(v)


def height_for(share):
    """Height of the bend whose worst centre on the shipped grid is share of its bound."""
    # brentq's default xtol of 2e-12 is two picoseconds here, which put a share of 0.999 past the bound
    grid = on_grid()
    return brentq(lambda height: worst_centre(point_of(bent_in_load(height), slew_linear), grid.slews, grid.loads) - share,
                  1 * PS, 200 * PS, xtol=1e-9 * PS, rtol=1e-12)


@pytest.mark.parametrize("share, gains", [(0.79, False), (0.81, True), (0.9, True)])
def test_centre_within_the_bound_but_past_the_share_gains_a_point(monkeypatch, nand2_rise_arcs, share, gains):
    cell, arcs = nand2_rise_arcs
    height = height_for(share)
    models = {arc: point_of(bent_in_load(height), slew_linear) for arc in arcs}
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert (grid.added_loads >= 1) is gains
    assert grid.added_slews == 0
    if gains:
        assert worst_centre(models[arcs[0]], grid.slews, grid.loads) <= refine.REFINE_SHARE
    else:
        assert grid.loads == on_grid().loads


@pytest.mark.parametrize("share, added", [(0.9, 0), (0.999, 0), (1.001, 1), (1.05, 1)])
def test_past_four_points_only_a_centre_past_the_bound_gains_one(monkeypatch, nand2_rise_arcs, share, added):
    cell, arcs = nand2_rise_arcs
    models = {arc: point_of(bent_in_load(height_for(share)), slew_linear) for arc in arcs}
    assert worst_centre(models[arcs[0]], on_grid().slews, on_grid().loads) == pytest.approx(share, rel=1e-6, abs=0)
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    grid.added_loads = 4

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert [table.arc for table in tables] == arcs
    assert grid.added_loads == 4 + added
    assert len(grid.loads) == len(SHARES) + added
    assert worst_centre(models[arcs[0]], grid.slews, grid.loads) <= 1


@pytest.mark.parametrize("share, kept", [(0.9, True), (0.999, True), (1.001, False), (1.05, False)])
def test_spent_axis_keeps_an_arc_only_within_the_bound(monkeypatch, nand2_rise_arcs, share, kept):
    cell, arcs = nand2_rise_arcs
    models = {arc: point_of(bent_in_load(height_for(share)), slew_linear) for arc in arcs}
    assert worst_centre(models[arcs[0]], on_grid().slews, on_grid().loads) == pytest.approx(share, rel=1e-6, abs=0)
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    grid.added_loads = 8

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert grid.loads == on_grid().loads
    assert [table.arc for table in tables] == (arcs if kept else [])
    assert sorted(misses, key=lambda arc: arc.name) == ([] if kept else sorted(arcs, key=lambda arc: arc.name))
    for ratio in misses.values():
        assert ratio == pytest.approx(share, rel=1e-6, abs=0)


# the worst centre first where an axis has too little room

def ramped(low, high, height):
    """Delay that rises by height over the first half of the load interval from low to high and is flat
    elsewhere, so one point at the middle follows it and the height alone sets the error."""
    middle = (low + high) / 2
    return lambda u, v: 100 * PS + 50 * PS * u + height * min(max((v - low) / (middle - low), 0.0), 1.0)


def ramped_arcs(arcs, heights):
    first, second = arcs
    return {first: point_of(ramped(0.25, 0.5, heights[0]), slew_linear),
            second: point_of(ramped(0.5, 1.0, heights[1]), slew_linear)}


@pytest.mark.parametrize("order", [1, -1])
def test_last_point_of_an_axis_goes_to_the_worst_centre(monkeypatch, nand2_rise_arcs, order):
    cell, arcs = nand2_rise_arcs
    models = ramped_arcs(arcs, [40 * PS, 20 * PS][::order])
    ratios = {arc: worst_centre(model, on_grid().slews, on_grid().loads) for arc, model in models.items()}
    worse, better = sorted(arcs, key=lambda arc: -ratios[arc])
    assert ratios[worse] > ratios[better] > 1
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    grid.added_loads = 7

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert grid.added_loads == 8
    assert holds(grid.loads, (0.375 if worse == arcs[0] else 0.75) * LOAD_SCALE)
    assert [table.arc for table in tables] == [worse]
    assert list(misses) == [better]
    assert misses[better] == pytest.approx(ratios[better], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_fourth_point_goes_to_the_worst_centre_and_the_share_stops_there(monkeypatch, nand2_rise_arcs, order):
    cell, arcs = nand2_rise_arcs
    models = ramped_arcs(arcs, [10.5 * PS, 10 * PS][::order])
    ratios = {arc: worst_centre(model, on_grid().slews, on_grid().loads) for arc, model in models.items()}
    worse, better = sorted(arcs, key=lambda arc: -ratios[arc])
    assert 1 > ratios[worse] > ratios[better] > refine.REFINE_SHARE
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    grid.added_loads = 3

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert grid.added_loads == 4
    assert holds(grid.loads, (0.375 if worse == arcs[0] else 0.75) * LOAD_SCALE)
    assert misses == {}
    assert [table.arc for table in tables] == arcs
    assert worst_centre(models[better], grid.slews, grid.loads) == pytest.approx(ratios[better], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_centre_past_the_bound_left_by_the_fourth_point_gains_the_fifth(monkeypatch, nand2_rise_arcs, order):
    cell, arcs = nand2_rise_arcs
    models = ramped_arcs(arcs, [40 * PS, 20 * PS][::order])
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()
    grid.added_loads = 3

    tables, misses = refine.refine(None, None, cell, arcs, grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {}
    assert grid.added_loads == 5
    assert holds(grid.loads, 0.375 * LOAD_SCALE) and holds(grid.loads, 0.75 * LOAD_SCALE)
    for arc in arcs:
        assert worst_centre(models[arc], grid.slews, grid.loads) == pytest.approx(0.0, abs=1e-9)


# most points at the cap

def test_most_points_of_a_small_grid():
    cell = cells.load_cells()["sg13g2_inv_1"]
    arcs = cells.all_arcs(cell)
    grids = {"rise": ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]), "fall": ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])}
    assert refine.most_refined(grids, arcs) == 2 * (11 * 11 + 10 * 10 + 11 * 10 + 10 * 11)
    assert refine.most_unseen(grids, arcs) == 2 * (11 * 11 + 11 * 11 + 11 * 11)
    assert refine.most_refined(grids, arcs, added=0) == 2 * (3 * 3 + 2 * 2 + 3 * 2 + 2 * 3)
    assert refine.most_unseen(grids, arcs, added=0) == 2 * 3 * 3 * 3


def test_rough_arcs_spend_exactly_the_most_points(monkeypatch, nand2_rise_arcs):
    cell, arcs = nand2_rise_arcs
    monkeypatch.setattr(measure, "simulate", fake_simulate({arc: point_of(rough, slew_linear) for arc in arcs}))
    shipped = on_grid()
    ceiling = refine.most_refined({"rise": (shipped.slews, shipped.loads)}, arcs)
    assert ceiling == 2 * (23 * 23)

    budget = measure.Budget(ceiling)
    tables, misses = refine.refine(None, None, cell, arcs, on_grid(), budget, log=lambda text: None)
    assert tables == [] and sorted(misses, key=lambda arc: arc.name) == sorted(arcs, key=lambda arc: arc.name)
    assert budget.spent == ceiling

    with pytest.raises(measure.CountError, match="sg13g2_nand2_1"):
        refine.refine(None, None, cell, arcs, on_grid(), measure.Budget(ceiling - 1), log=lambda text: None)


def test_ceiling_stops_refinement_on_a_grid_it_was_not_counted_on(monkeypatch, nand2_rise_arcs):
    cell, arcs = nand2_rise_arcs
    monkeypatch.setattr(measure, "simulate", fake_simulate({arc: point_of(slew_linear, slew_linear) for arc in arcs}))
    shipped = on_grid()
    ceiling = refine.most_refined({"rise": (shipped.slews, shipped.loads)}, arcs)
    # a load index of 80 values where the ceiling was counted on the shipped four, as a garbled index could give
    grid = refine.Grid(shipped.slews, list(np.linspace(0.01, 1.0, 80) * LOAD_SCALE))
    assert 2 * (4 * 80 + 3 * 79) > ceiling

    with pytest.raises(measure.CountError) as caught:
        refine.refine(None, None, cell, arcs, grid, measure.Budget(ceiling), log=lambda text: None)
    assert "sg13g2_nand2_1" in str(caught.value) and f"ceiling of {ceiling}" in str(caught.value)


def header_of(grids):
    return kit.Header(path=CASES / "header_minimal.lib", units={}, thresholds={}, nominal={}, grids=grids)


def test_default_ceiling_is_the_sum_over_the_cells():
    table = cells.load_cells()
    inverter, nand = table["sg13g2_inv_1"], table["sg13g2_nand2_1"]
    header = header_of({
        "sg13g2_inv_1": {"rise": ((1.0, 2.0, 3.0), (1.0, 2.0, 3.0)), "fall": ((1.0, 2.0), (1.0, 2.0, 3.0, 4.0))},
        "sg13g2_nand2_1": {"rise": ((1.0, 2.0), (1.0, 2.0)), "fall": ((1.0, 2.0, 3.0), (1.0, 2.0))},
    })

    assert refine.most_of_cells(refine.most_refined, header, [inverter]) == 21 * 21 + 19 * 23
    assert refine.most_of_cells(refine.most_refined, header, [inverter, nand]) == (
        21 * 21 + 19 * 23 + 2 * 19 * 19 + 2 * 21 * 19)
    assert refine.most_of_cells(refine.most_unseen, header, [inverter, nand]) == (
        3 * 11 * 11 + 3 * 10 * 12 + 2 * 3 * 10 * 10 + 2 * 3 * 11 * 10)


def test_a_fixed_grid_counts_its_own_points_with_no_room():
    nand = cells.load_cells()["sg13g2_nand2_1"]
    header = header_of({"sg13g2_nand2_1": {"rise": ((1.0, 2.0), (1.0, 2.0)), "fall": ((1.0, 2.0, 3.0), (1.0, 2.0))}})
    fixed = {"sg13g2_nand2_1": {"rise": ([1.0, 1.5, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0, 5.0])}}

    assert refine.most_of_cells(refine.most_refined, header, [nand], fixed) == 2 * 7 * 9 + 2 * 21 * 19


@pytest.mark.parametrize("grids, edge", [({}, "rise"), ({"sg13g2_nand2_1": {"rise": ((1.0, 2.0), (1.0, 2.0))}}, "fall")])
def test_missing_grid_of_a_cell_names_the_cell_and_edge(grids, edge):
    nand = cells.load_cells()["sg13g2_nand2_1"]
    with pytest.raises(measure.MeasureError, match=f"sg13g2_nand2_1: no shipped {edge} grid"):
        refine.most_of_cells(refine.most_refined, header_of(grids), [nand])


# three-state outputs

def test_released_capacitance_takes_the_largest_below_the_first_index():
    low, high = (4.42e-15, {"A": 0}), (5.72e-15, {"A": 1})
    for candidates in ([low, high], [high, low]):
        assert measure.largest_below(candidates, 5.4993e-15) == low
        assert measure.largest_below(candidates, 5.72e-15) == high
        assert measure.largest_below(candidates, 5.7199e-15) == low
    with pytest.raises(measure.MeasureError, match="more than"):
        measure.largest_below([low, high], 4.41e-15)


def three_state_tables():
    cell = cells.load_cells()["sg13g2_ebufn_2"]
    arcs = [arc for arc in cells.all_arcs(cell) if arc.output_edge == "fall"]
    slews, loads = [18.6e-12, 96.6e-12, 329.4e-12], [8.4e-15, 54.2e-15, 85.4e-15]
    tables = []
    for number, arc in enumerate(arcs):
        delay = np.array([[100.0 + 10 * i + 5 * j + number for j in range(3)] for i in range(3)]) * 1e-12
        # driven slews with a row that is not the smallest everywhere, so the least is taken per load
        slew = np.array([[30.0, 60.0, 90.0], [28.0, 64.0, 95.0], [40.0, 59.0, 99.0]]) * 1e-12
        tables.append(refine.ArcTable(arc, slews, loads, delay, delay if arc.released else slew, crossings=[]))
    return tables


@pytest.mark.parametrize("reverse", [False, True])
def test_disable_transition_is_the_least_driven_slew_at_each_load(reverse):
    tables = three_state_tables()
    if reverse:
        for table in tables:
            table.slew = table.slew[::-1].copy()
    found = {table.arc.timing_type: table for table in refine.released_transitions(tables)}
    disable = found["three_state_disable"]
    np.testing.assert_array_equal(disable.slew, np.tile(np.array([28.0, 59.0, 90.0]) * 1e-12, (3, 1)))
    [original] = [table for table in tables if table.arc.released]
    np.testing.assert_array_equal(disable.delay, original.delay)
    assert found["combinational"] is tables[0]


def test_disable_transition_needs_a_driven_table():
    tables = [table for table in three_state_tables() if table.arc.timing_type != "combinational"]
    with pytest.raises(measure.MeasureError, match="no driven table"):
        refine.released_transitions(tables)


def test_disable_group_without_a_driven_table_is_left_out():
    tables = [table for table in three_state_tables() if table.arc.timing_type != "combinational"]
    kept, left = refine.released_or_left_out(tables)
    assert [table.arc.timing_type for table in kept] == ["three_state_enable"]
    assert [arc.timing_type for arc in left] == ["three_state_disable"]
    kept, left = refine.released_or_left_out(three_state_tables())
    assert left == [] and len(kept) == 3


# monotonic tables

@pytest.mark.parametrize("last, passes", [(30 * PS, True), (30 * PS * (1 - 1e-9), False)])
def test_table_flat_in_load_passes_and_just_falling_fails(nand2_rise_arcs, last, passes):
    _, arcs = nand2_rise_arcs
    grid = refine.Grid([20 * PS, 100 * PS], [1 * FF, 10 * FF, 20 * FF])
    values = np.array([[10 * PS, 20 * PS, 30 * PS], [12 * PS, 30 * PS, last]])
    if passes:
        refine.check_monotonic(arcs[0], grid, values, "delay")
    else:
        with pytest.raises(measure.MeasureError, match="falls with load at slew 1e-10 s"):
            refine.check_monotonic(arcs[0], grid, values, "delay")


def test_a_three_state_output_counts_a_fourth_gate_point_for_its_driven_arcs():
    from opaldrift import cells as cellmod
    cell = cellmod.load_cells()["sg13g2_ebufn_2"]
    arcs = [arc for arc in cellmod.all_arcs(cell) if arc.output_edge == "rise"]
    grids = {"rise": ([1, 2, 3], [1, 2, 3])}
    driven = sum(1 for arc in arcs if not arc.released)
    released = len(arcs) - driven
    assert driven and released
    # 11 by 11 with the cap: 121 points, three a point for every arc and a fourth for the driven ones
    assert refine.most_unseen(grids, arcs) == 3 * 121 * len(arcs)
    assert refine.most_unseen(grids, arcs, three_state=True) == 4 * 121 * driven + 3 * 121 * released


# a disable table is refined to a smaller share of its bound, because its bumps in slew can put the
# largest error off the centre of an interval

@pytest.mark.parametrize("share, gains", [(0.49, False), (0.51, True), (0.79, True)])
def test_disable_centre_past_its_smaller_share_gains_a_slew(monkeypatch, share, gains):
    cell = cells.load_cells()["sg13g2_ebufn_2"]
    [arc] = [arc for arc in cells.three_state_arcs(cell) if arc.released and arc.output_edge == "fall"]
    # a driven table at any of these shares would gain nothing
    assert share < refine.REFINE_SHARE
    bent = exchanged(bent_in_load(height_for(share)))
    models = {arc: point_of(bent, bent)}
    monkeypatch.setattr(measure, "simulate", fake_simulate(models))
    grid = on_grid()

    tables, misses = refine.refine(None, None, cell, [arc], grid, measure.Budget(10_000), log=lambda text: None)

    assert misses == {} and [table.arc for table in tables] == [arc]
    assert (grid.added_slews >= 1) is gains
    assert grid.added_loads == 0
    if gains:
        assert worst_centre(models[arc], grid.slews, grid.loads) <= refine.RELEASED_SHARE
