from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import decks
from .spice import SpiceError

ERROR_PCT = 5.0
ERROR_FLOOR = 2e-12
MAX_ADDED = 4

# Refinement adds points until every centre is within this share of the bound, because the error
# between points peaks away from the centre where the delay bends near the smallest load: on
# sg13g2_buf_8 a centre at 0.90 of the bound left 1.005 a quarter of the way into its load interval.
REFINE_SHARE = 0.8
POINTS_PER_DECK = 64


class MeasureError(Exception):
    pass


class CountError(MeasureError):
    pass


class Budget:
    """Ceiling on simulated table points, counted, never timed."""

    def __init__(self, ceiling):
        self.ceiling = ceiling
        self.spent = 0

    def spend(self, cell, count):
        if self.spent + count > self.ceiling:
            raise CountError(
                f"{cell}: {self.spent + count} table points would pass the ceiling of {self.ceiling}; "
                f"refinement of {cell} took the run there"
            )
        self.spent += count


# interpolation

def bilinear(xs, ys, values, x, y):
    """Liberty's lookup between table points; clamps nothing, extrapolates from the edge interval."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    values = np.asarray(values, float)
    if values.shape != (len(xs), len(ys)):
        raise MeasureError(f"table of shape {values.shape} does not fit a {len(xs)} by {len(ys)} index")
    i = int(np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, y, side="right") - 1, 0, len(ys) - 2))
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float(
        values[i, j] * (1 - tx) * (1 - ty)
        + values[i + 1, j] * tx * (1 - ty)
        + values[i, j + 1] * (1 - tx) * ty
        + values[i + 1, j + 1] * tx * ty
    )


def allowed(reference):
    return max(ERROR_PCT / 100.0 * abs(reference), ERROR_FLOOR)


def error_ratio(estimate, reference):
    """Error as a share of the allowed error: above 1 misses the bound."""
    return abs(estimate - reference) / allowed(reference)


# point results

@dataclass
class Point:
    delay: float
    slew: float
    crossings: dict


def _point_from(values, index, levels, arc, header):
    prefix = f"p{index}_"
    tin = values.get(prefix + "tin")
    if tin is None:
        return None
    if arc.released:
        # a released output has no slew of its own, so refinement judges the delay twice; the written
        # transition is taken from the driven tables (released_transitions)
        moved = values.get(prefix + "tmove")
        if moved is None:
            return None
        return Point(delay=moved - tin, slew=moved - tin, crossings={})
    crossings = {}
    for level in levels:
        value = values.get(prefix + "t" + level["tag"].lower())
        if value is None:
            return None
        crossings[level["share"]] = value - tin
    edge = arc.output_edge
    mid = header.thresholds[f"output_threshold_pct_{edge}"]
    low = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
    high = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
    derate = header.thresholds["slew_derate_from_library"]
    return Point(
        delay=crossings[mid],
        slew=abs(crossings[high] - crossings[low]) * derate,
        crossings=crossings,
    )


def simulate(runner, setup, cell, requests, budget=None, label="points"):
    """requests: list of (arc, points); returns {arc: {(slew, load): Point}}."""
    jobs = []
    for arc, points in requests:
        points = sorted(set(points))
        if budget is not None and points:
            budget.spend(cell.name, len(points))
        for start in range(0, len(points), POINTS_PER_DECK):
            chunk = points[start:start + POINTS_PER_DECK]
            text, ordered, levels = decks.render_arc(setup, cell, arc, chunk)
            jobs.append((arc, ordered, levels, f"{arc.name}[{start // POINTS_PER_DECK}]", text))
    results = runner.run_all([(name, text) for _, _, _, name, text in jobs], label=label)
    found = {}
    for (arc, ordered, levels, name, _), result in zip(jobs, results):
        markers = {index: rest for kind, index, rest in result["markers"] if kind == "point"}
        table = found.setdefault(arc, {})
        for index, point in enumerate(ordered):
            marker = markers.get(index, "")
            if not marker.startswith("done 1"):
                raise SpiceError(f"{name}: point {index} (slew {point[0]:.4g} s, load {point[1]:.4g} F) "
                                 f"did not cross after {decks.RETRIES} retries ({marker or 'no marker'})")
            measured = _point_from(result["values"], index, levels, arc, setup.header)
            if measured is None:
                raise SpiceError(f"{name}: point {index} has no measured crossings")
            table[point] = measured
    return found


# tables and refinement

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

# refinement bisects an interval at most this deep: four added points and then the midpoints
# of the finest intervals, for centres and edges
REFINED_DEPTH = MAX_ADDED + 1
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


def first_largest(items, key):
    """The item with the largest key; the first one found wins a tie."""
    if not items:
        raise MeasureError("nothing to pick the largest from")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


def axis_for_centre(measured, grid, cell_index, entries):
    """Axis that gains a point for a failing centre, decided by the arc that misses it most.

    entries: (arc, ratio) of every arc that misses this centre; a tie goes to the first.
    """
    worst_arc, worst = first_largest(entries, key=lambda entry: entry[1])
    delay, slew = table_of(measured[worst_arc], grid)
    slew_error, load_error = edge_errors(measured[worst_arc], grid, delay, slew, cell_index)
    return choose_axis(slew_error, load_error), worst


def check_monotonic(arc, grid, values, what):
    for i, row in enumerate(values):
        for j in range(len(row) - 1):
            if row[j + 1] < row[j]:
                raise MeasureError(
                    f"{arc.name}: {what} falls with load at slew {grid.slews[i]:.4g} s "
                    f"({row[j]:.4g} s at {grid.loads[j]:.4g} F, {row[j + 1]:.4g} s at {grid.loads[j + 1]:.4g} F)"
                )


def largest_point(points):
    """A default group at one point: the largest delay and, separately, the largest slew over its states.

    The crossings are those of the largest-slew state, shifted so that its delay becomes the largest
    delay. A tie goes to the first state.
    """
    slowest = first_largest(points, key=lambda point: point.delay)
    widest = first_largest(points, key=lambda point: point.slew)
    shift = slowest.delay - widest.delay
    return Point(slowest.delay, widest.slew, {share: time + shift for share, time in widest.crossings.items()})


def measured_views(measured, views):
    """Points of every view: an arc's own, and a default group's largest over its states where all have one."""
    found = {}
    for view in views:
        if isinstance(view, cellmod.DefaultGroup):
            common = set.intersection(*(set(measured[arc]) for arc in view.states))
            found[view] = {point: largest_point([measured[arc][point] for arc in view.states]) for point in common}
        else:
            found[view] = measured[view]
    return found


def refine(runner, setup, cell, arcs, grid, budget, log=print):
    """Measure arcs on the grid, then add slew or load points until every centre is within REFINE_SHARE of its bound.

    All arcs given share the grid, and the default group of each pin with several side states is
    judged with them. Returns the tables of arcs and default groups and those that still miss, with
    their error. An arc that misses is still simulated, because its pin's default group covers it.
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
            for arc, found in simulate(runner, setup, cell, wanted, budget, label=cell.name).items():
                measured[arc].update(found)
        current = measured_views(measured, views)

        failing = {}
        for view in views:
            if view in misses:
                continue
            delay, slew = table_of(current[view], grid)
            for cell_index, point in centres(grid):
                ratio = centre_ratio(current[view], grid, delay, slew, point)
                if ratio > REFINE_SHARE:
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
            for arc, found in simulate(runner, setup, cell, [(a, sorted(p)) for a, p in merged.items()],
                                       budget, label=f"{cell.name} edges").items():
                measured[arc].update(found)
        current = measured_views(measured, views)

        proposals = {"slew": {}, "load": {}}
        for cell_index, entries in failing.items():
            axis, worst = axis_for_centre(current, grid, cell_index, entries)
            if (axis == "slew" and grid.added_slews >= MAX_ADDED) or (axis == "load" and grid.added_loads >= MAX_ADDED):
                # a centre past the refinement share but within the bound keeps its arc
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
            room = MAX_ADDED - (grid.added_slews if axis == "slew" else grid.added_loads)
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


# truth table and pin capacitance

def check_truth(runner, setup, cell):
    """Simulated output level of every input vector, keyed by the levels in the order of cell.inputs.

    Fails before any arc runs where a level is not within 10% of a rail or differs from the function.
    A three-state output must sit within 10% of mid-rail, where a weak resistor holds it, exactly
    where the three_state expression releases it; such a vector has the level None.
    """
    vectors = cellmod.truth_vectors(cell)
    text = decks.render_truth(setup, cell, vectors)
    result = runner.run_all([(f"{cell.name} truth", text)], label="truth")[0]
    outputs = {index: rest for kind, index, rest in result["markers"] if kind == "vector"}
    simulated = {}
    for index, (state, expected) in enumerate(vectors):
        if index not in outputs:
            raise MeasureError(f"{cell.name}: truth vector {index} has no output")
        try:
            volts = float(outputs[index].split()[-1])
        except (ValueError, IndexError):
            raise MeasureError(f"{cell.name}: truth vector {index} output {outputs[index]!r} is not a number")
        if volts > 0.9 * setup.vdd:
            level = 1
        elif volts < 0.1 * setup.vdd:
            level = 0
        elif cell.three_state and abs(volts - setup.vdd / 2) < 0.1 * setup.vdd:
            level = None
        else:
            raise MeasureError(f"{cell.name}: output at {volts:.3f} V for {state}, not within 10% of a rail")
        if level is None and expected is not None:
            raise MeasureError(f"{cell.name}: output is released for {state}, the function {cell.function!r} "
                               f"gives {expected}")
        if level is not None and expected is None:
            raise MeasureError(f"{cell.name}: output is driven to {level} for {state}, where the three_state "
                               f"expression {cell.three_state!r} releases it")
        if level != expected:
            raise MeasureError(
                f"{cell.name}: output is {level} for {state}, the function {cell.function!r} gives {expected}"
            )
        simulated[tuple(state[name] for name in cell.inputs)] = level
    return simulated


def quiet_state(cell, pin):
    """Levels of the other inputs while pin switches: its first side state, or its first three-state arc's."""
    states = cellmod.side_states(cell, pin)
    if states:
        return dict(states[0][0])
    arcs = [arc for arc in cellmod.three_state_arcs(cell) if arc.pin == pin]
    if not arcs:
        raise MeasureError(f"{cell.name}: output does not follow {pin} in any state")
    return dict(arcs[0].side)


def _charges(runner, setup, cell, cases, slew, load, label):
    """Charge over swing of each case, in farads, in the order of cases."""
    text = decks.render_pincap(setup, cell, cases, slew, load)
    result = runner.run_all([(f"{cell.name} {label}", text)], label=label)[0]
    found = []
    for index, case in enumerate(cases):
        charge = result["values"].get(f"c{index}_charge")
        if charge is None:
            raise MeasureError(f"{cell.name}: no charge measured for {case['pin']} {case['edge']}")
        capacitance = abs(charge) / setup.vdd
        if capacitance <= 0:
            raise MeasureError(f"{cell.name}: pin {case['pin']} drew no charge on its {case['edge']} edge")
        found.append(capacitance)
    return found


def pin_capacitances(runner, setup, cell, slew, load):
    """Charge drawn from the input source over the swing, for each input and edge, in farads."""
    cases = []
    for pin in cell.inputs:
        side = quiet_state(cell, pin)
        for edge in ("rise", "fall"):
            levels = {name: (side[name], side[name]) for name in cell.inputs if name != pin}
            levels[pin] = (0, 1) if edge == "rise" else (1, 0)
            cases.append({"pin": pin, "edge": edge, "levels": levels})
    found = {}
    for case, capacitance in zip(cases, _charges(runner, setup, cell, cases, slew, load, "pincap")):
        found.setdefault(case["pin"], {})[case["edge"]] = capacitance
    return found


def largest_below(candidates, limit):
    """The largest (capacitance, state) whose capacitance is at most limit; the first one found wins a tie."""
    fitting = [candidate for candidate in candidates if candidate[0] <= limit]
    if not fitting:
        raise MeasureError(f"every released state draws more than {limit:.4g} F")
    return first_largest(fitting, key=lambda candidate: candidate[0])


def output_capacitance(runner, setup, cell, slew, first_loads):
    """Charge over swing of a three-state output driven by a ramp with its driver off, for each edge.

    Every released input vector is measured. Each edge takes the largest charge, because the other
    drivers of a bus see the released output in any state, unless that charge passes the edge's
    first load index, which must include the pin. Returns the capacitances and the chosen vectors.
    """
    if not cell.three_state:
        raise MeasureError(f"{cell.name} has no three-state output")
    released = [state for state, level in cellmod.truth_vectors(cell) if level is None]
    if not released:
        raise MeasureError(f"{cell.name}: no input vector releases {cell.output}")
    cases = []
    for state in released:
        for edge in ("rise", "fall"):
            levels = {name: (level, level) for name, level in state.items()}
            levels[cell.output] = (0, 1) if edge == "rise" else (1, 0)
            cases.append({"pin": cell.output, "edge": edge, "levels": levels, "state": state})
    charges = _charges(runner, setup, cell, cases, slew, None, "output capacitance")
    capacitances, states = {}, {}
    for edge in ("rise", "fall"):
        candidates = [(charge, case["state"]) for case, charge in zip(cases, charges) if case["edge"] == edge]
        try:
            capacitances[edge], states[edge] = largest_below(candidates, first_loads[edge])
        except MeasureError as error:
            raise MeasureError(f"{cell.name}: {cell.output} {edge}: {error}, its first load index")
    return capacitances, states
