from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import measure
from .measure import MeasureError, bilinear, error_ratio, first_largest, measured_views

# points an axis may gain towards REFINE_SHARE, and in all, for centres that still miss their bound
MAX_ADDED = 4
CAP_ADDED = 8

# Refinement adds points until every centre is within this share of the bound, because the error
# between points peaks away from the centre where the delay bends near the smallest load: on
# sg13g2_buf_8 a centre at 0.90 of the bound left 1.005 a quarter of the way into its load interval.
REFINE_SHARE = 0.8

# A disable table is a function of the slew alone, and its bumps can put the largest error well off
# the centre of an interval: at tt_1p50V_25C the 1Z delay rises to 22.70 ps at 31.6 ps and falls back
# to 22.30 ps at 38.1 ps, so a centre at 0.58 of the bound left 1.08 a third of the way in.
RELEASED_SHARE = 0.5


@dataclass
class ArcTable:
    arc: cellmod.Arc
    slews: list
    loads: list
    delay: np.ndarray
    slew: np.ndarray
    crossings: list
    worst_centre: float = 0.0


@dataclass
class Grid:
    slews: list
    loads: list
    added_slews: int = 0
    added_loads: int = 0


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def centres(grid):
    return [((i, j), (s, l)) for i, s in enumerate(midpoints(grid.slews)) for j, l in enumerate(midpoints(grid.loads))]


# unseen points

# refinement bisects an interval at most this deep: every point an axis may gain and then the
# midpoints of the finest intervals, for centres and edges
REFINED_DEPTH = CAP_ADDED + 1
COINCIDENCE = 1e-6


def thirds(values):
    """One third into every interval, and two thirds into the last one."""
    if len(values) < 2:
        raise MeasureError(f"an index of {len(values)} value cannot be interpolated")
    found = [a + (b - a) / 3 for a, b in zip(values, values[1:])]
    found.append(values[-2] + 2 * (values[-1] - values[-2]) / 3)
    return found


def unseen_points(grid):
    """Off the grid in both axes, and along every grid line, where no other row dilutes the error."""
    slews, loads = thirds(grid.slews), thirds(grid.loads)
    return ([(s, l) for s in slews for l in loads]
            + [(s, l) for s in grid.slews for l in loads]
            + [(s, l) for s in slews for l in grid.loads])


def refined_point_near(value, shipped):
    """A point that refinement could have simulated, within COINCIDENCE of value, or None.

    Refinement only bisects, so every coordinate it simulates is a dyadic fraction of a shipped
    interval with a denominator of at most 2 to the REFINED_DEPTH.
    """
    if not shipped[0] <= value <= shipped[-1]:
        raise MeasureError(f"{value:.6g} lies outside the shipped index {shipped[0]:.6g} to {shipped[-1]:.6g}")
    i = min(int(np.searchsorted(shipped, value, side="right")) - 1, len(shipped) - 2)
    low, high = shipped[i], shipped[i + 1]
    scaled = (value - low) / (high - low) * 2 ** REFINED_DEPTH
    if abs(scaled - round(scaled)) < COINCIDENCE * 2 ** REFINED_DEPTH:
        return low + round(scaled) / 2 ** REFINED_DEPTH * (high - low)
    return None


def check_unseen(grid, shipped):
    """Gate points of a written grid, failing if any could be a point that refinement simulated."""
    for axis, written, original in (("slew", grid.slews, shipped.slews), ("load", grid.loads, shipped.loads)):
        missing = [value for value in original if not any(np.isclose(value, item, rtol=1e-9, atol=0) for item in written)]
        if missing:
            raise MeasureError(f"the written {axis} index lacks the shipped point {missing[0]:.6g}")
        for value in thirds(written):
            near = refined_point_near(value, original)
            if near is not None:
                raise MeasureError(f"gate {axis} {value:.6g} falls on {near:.6g}, a point refinement can simulate")
    return unseen_points(grid)


# most points at the cap

def most_refined(grids, arcs, added=CAP_ADDED, three_state=False):
    """Most points that refinement can simulate for arcs, each on the grid of its output edge in grids
    ({edge: (slews, loads)}) once every axis has gained added points.

    Refinement only bisects, so every point it simulates is a table point, a centre or an edge
    midpoint of the final grid, and each arc is simulated on its own.
    """
    total = 0
    for arc in arcs:
        slews, loads = grids[arc.output_edge]
        total += (2 * (len(slews) + added) - 1) * (2 * (len(loads) + added) - 1)
    return total


def most_unseen(grids, arcs, added=CAP_ADDED, three_state=False):
    """Most points that the unseen-point gate can judge for arcs on such grids: three a table point, and a
    fourth for a driven arc of a three-state output, at its load index plus the output's capacitance."""
    total = 0
    for arc in arcs:
        slews, loads = grids[arc.output_edge]
        total += (4 if three_state and not arc.released else 3) * (len(slews) + added) * (len(loads) + added)
    return total


def most_of_cells(most, header, cells, fixed=None):
    """A run's default count ceiling: most summed over the arcs of cells, each on its shipped grid in
    header with every axis at the cap, or with no room on the grid that fixed ({cell: {edge: (slews, loads)}})
    gives it."""
    total = 0
    for cell in cells:
        own = (fixed or {}).get(cell.name, {})
        shipped = header.grids.get(cell.name, {})
        for edge in ("rise", "fall"):
            arcs = [arc for arc in cellmod.all_arcs(cell) if arc.output_edge == edge]
            if edge in own:
                total += most(own, arcs, added=0, three_state=bool(cell.three_state))
            elif edge in shipped:
                total += most(shipped, arcs, three_state=bool(cell.three_state))
            else:
                raise MeasureError(f"{cell.name}: no shipped {edge} grid to count its most points on")
    return total


def table_of(measured, grid):
    delay = np.array([[measured[(s, l)].delay for l in grid.loads] for s in grid.slews])
    slew = np.array([[measured[(s, l)].slew for l in grid.loads] for s in grid.slews])
    return delay, slew


def centre_ratio(measured, grid, delay, slew, point):
    found = measured[point]
    return max(
        error_ratio(bilinear(grid.slews, grid.loads, delay, *point), found.delay),
        error_ratio(bilinear(grid.slews, grid.loads, slew, *point), found.slew),
    )


def edge_errors(measured, grid, delay, slew, cell_index):
    """Interpolation error at the four edge midpoints of one grid cell, for each axis."""
    i, j = cell_index
    s0, s1 = grid.slews[i], grid.slews[i + 1]
    l0, l1 = grid.loads[j], grid.loads[j + 1]
    slew_mid, load_mid = (s0 + s1) / 2, (l0 + l1) / 2
    slew_axis = [centre_ratio(measured, grid, delay, slew, (slew_mid, l0)),
                 centre_ratio(measured, grid, delay, slew, (slew_mid, l1))]
    load_axis = [centre_ratio(measured, grid, delay, slew, (s0, load_mid)),
                 centre_ratio(measured, grid, delay, slew, (s1, load_mid))]
    return max(slew_axis), max(load_axis)


def edge_points(grid, cell_index):
    i, j = cell_index
    s0, s1 = grid.slews[i], grid.slews[i + 1]
    l0, l1 = grid.loads[j], grid.loads[j + 1]
    slew_mid, load_mid = (s0 + s1) / 2, (l0 + l1) / 2
    return [(slew_mid, l0), (slew_mid, l1), (s0, load_mid), (s1, load_mid)]


def choose_axis(slew_error, load_error):
    """The axis whose edge midpoints miss more gains the point."""
    return "slew" if slew_error > load_error else "load"


def axis_for_centre(measured, grid, cell_index, entries):
    """Axis that gains a point for a failing centre, decided by the arc that misses it most.

    entries: (arc, ratio) of every arc that misses this centre; a tie goes to the first.
    """
    worst_arc, worst = first_largest(entries, key=lambda entry: entry[1])
    delay, slew = table_of(measured[worst_arc], grid)
    slew_error, load_error = edge_errors(measured[worst_arc], grid, delay, slew, cell_index)
    return choose_axis(slew_error, load_error), worst


def added_on(grid, axis):
    return grid.added_slews if axis == "slew" else grid.added_loads


def check_monotonic(arc, grid, values, what):
    for i, row in enumerate(values):
        for j in range(len(row) - 1):
            if row[j + 1] < row[j]:
                raise MeasureError(
                    f"{arc.name}: {what} falls with load at slew {grid.slews[i]:.4g} s "
                    f"({row[j]:.4g} s at {grid.loads[j]:.4g} F, {row[j + 1]:.4g} s at {grid.loads[j + 1]:.4g} F)"
                )


def refine(runner, setup, cell, arcs, grid, budget, log=print):
    """Measure arcs on the grid, then add slew or load points until every centre is within REFINE_SHARE of its bound.

    Each axis gains up to MAX_ADDED points towards the share, and then up to CAP_ADDED in all for
    centres that still miss the bound itself, the worst first. All arcs given share the grid, and the
    default group of each pin with several side states is judged with them. Returns the tables of
    arcs and default groups and those that still miss once their axis has no points left, with their
    error. An arc that misses is still simulated, because its pin's default group covers it.
    """
    measured = {arc: {} for arc in arcs}
    views = list(arcs) + cellmod.default_groups(arcs)
    misses = {}

    while True:
        wanted = []
        needed = {arc for view in views if view not in misses for arc in view.states}
        for arc in arcs:
            if arc not in needed:
                continue
            points = [(s, l) for s in grid.slews for l in grid.loads]
            points += [point for _, point in centres(grid)]
            points = [point for point in points if point not in measured[arc]]
            if points:
                wanted.append((arc, points))
        if wanted:
            for arc, found in measure.simulate(runner, setup, cell, wanted, budget, label=cell.name).items():
                measured[arc].update(found)
        current = measured_views(measured, views)

        failing = {}
        for view in views:
            if view in misses:
                continue
            delay, slew = table_of(current[view], grid)
            share = RELEASED_SHARE if view.released else REFINE_SHARE
            for cell_index, point in centres(grid):
                ratio = centre_ratio(current[view], grid, delay, slew, point)
                if ratio > share:
                    failing.setdefault(cell_index, []).append((view, ratio))
        if not failing:
            break

        merged = {}
        for cell_index, entries in failing.items():
            for view, _ in entries:
                for arc in view.states:
                    points = [p for p in edge_points(grid, cell_index) if p not in measured[arc]]
                    merged.setdefault(arc, set()).update(points)
        merged = {arc: points for arc, points in merged.items() if points}
        if merged:
            for arc, found in measure.simulate(runner, setup, cell, [(a, sorted(p)) for a, p in merged.items()],
                                       budget, label=f"{cell.name} edges").items():
                measured[arc].update(found)
        current = measured_views(measured, views)

        proposals = {"slew": {}, "load": {}}
        for cell_index, entries in failing.items():
            axis, worst = axis_for_centre(current, grid, cell_index, entries)
            # past MAX_ADDED an axis gains points only for a centre that misses the bound itself, and a
            # centre past the refinement share but within the bound keeps its arc
            if added_on(grid, axis) >= (CAP_ADDED if worst > 1 else MAX_ADDED):
                for view, ratio in entries:
                    if ratio > 1:
                        misses[view] = max(misses.get(view, 0.0), ratio)
                continue
            i, j = cell_index
            if axis == "slew":
                value = (grid.slews[i] + grid.slews[i + 1]) / 2
            else:
                value = (grid.loads[j] + grid.loads[j + 1]) / 2
            proposals[axis][value] = max(proposals[axis].get(value, 0.0), worst)

        added = False
        for axis in ("slew", "load"):
            spent = added_on(grid, axis)
            room = (MAX_ADDED if spent < MAX_ADDED else CAP_ADDED) - spent
            ranked = sorted(proposals[axis].items(), key=lambda item: (-item[1], item[0]))[:room]
            for value, ratio in ranked:
                log(f"  {cell.name}: {axis} {value:.4g} joins the grid (centre missed by {ratio:.2f} of its bound)")
                if axis == "slew":
                    grid.slews = sorted(grid.slews + [value])
                    grid.added_slews += 1
                else:
                    grid.loads = sorted(grid.loads + [value])
                    grid.added_loads += 1
                added = True
        if not added:
            break

    tables = []
    for view in views:
        if view in misses:
            continue
        points = current[view]
        delay, slew = table_of(points, grid)
        check_monotonic(view, grid, delay, "delay")
        check_monotonic(view, grid, slew, "slew")
        worst = max(centre_ratio(points, grid, delay, slew, point) for _, point in centres(grid))
        crossings = [[points[(s, l)].crossings for l in grid.loads] for s in grid.slews]
        tables.append(ArcTable(view, list(grid.slews), list(grid.loads), delay, slew, crossings, worst))
    return tables, misses


def released_transitions(tables):
    """Disable tables whose transition is, at each load, the least driven slew of that output edge.

    OpenSTA takes the largest slew over every arc into an output for every path through it, so a
    disable group's transition must never pass what the output's own data arcs drive. A released
    output has no slew of its own. The least over the slew index of every combinational table of the
    edge keeps the merged slew that of the data arc.
    """
    driven = [table for table in tables if table.arc.timing_type == "combinational"]
    kept = []
    for table in tables:
        if not table.arc.released:
            kept.append(table)
            continue
        if not driven:
            raise MeasureError(f"{table.arc.name}: no driven table of its edge to take its transition from")
        least = np.min([np.min(other.slew, axis=0) for other in driven], axis=0)
        if any(other.loads != table.loads for other in driven):
            raise MeasureError(f"{table.arc.name}: its loads differ from those of the driven tables")
        slew = np.tile(least, (len(table.slews), 1))
        kept.append(ArcTable(table.arc, table.slews, table.loads, table.delay, slew, table.crossings,
                             table.worst_centre))
    return kept


def released_or_left_out(tables):
    """released_transitions where the edge has a driven table, else the tables less their disable groups.

    Returns the tables and the disable arcs left out, which have no transition to take once every
    driven group of their edge has been left out.
    """
    if any(table.arc.timing_type == "combinational" for table in tables):
        return released_transitions(tables), []
    return [table for table in tables if not table.arc.released], [table.arc for table in tables if table.arc.released]
