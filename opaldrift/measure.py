from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import decks
from .spice import SpiceError

ERROR_PCT = 5.0
ERROR_FLOOR = 2e-12
POINTS_PER_DECK = 64


class MeasureError(Exception):
    pass


class CountError(MeasureError):
    pass


class Budget:
    """Ceiling on the simulated points of one step, counted, never timed."""

    def __init__(self, ceiling, step="this step"):
        self.ceiling = ceiling
        self.step = step
        self.spent = 0

    def spend(self, cell, count):
        if self.spent + count > self.ceiling:
            raise CountError(
                f"{cell}: {self.spent + count} points of {self.step} would pass its ceiling of {self.ceiling}; "
                f"{cell} took the run there"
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
        off = values.get(prefix + "toff")
        if off is None:
            return None
        return Point(delay=off - tin, slew=off - tin, crossings={})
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
            if marker.startswith("done 3"):
                raise SpiceError(f"{name}: point {index} (slew {point[0]:.4g} s, load {point[1]:.4g} F): the input "
                                 f"never crossed its threshold, which is an error in the deck")
            if not marker.startswith("done 1"):
                raise SpiceError(f"{name}: point {index} (slew {point[0]:.4g} s, load {point[1]:.4g} F) "
                                 f"did not cross after {decks.RETRIES} retries ({marker or 'no marker'})")
            measured = _point_from(result["values"], index, levels, arc, setup.header)
            if measured is None:
                raise SpiceError(f"{name}: point {index} has no measured crossings")
            table[point] = measured
    return found


def first_largest(items, key):
    """The item with the largest key; the first one found wins a tie."""
    if not items:
        raise MeasureError("nothing to pick the largest from")
    best = items[0]
    for item in items[1:]:
        if key(item) > key(best):
            best = item
    return best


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
        swing = setup.swing(cell, cell.output)
        if abs(volts - swing) < 0.1 * swing:
            level = 1
        elif abs(volts) < 0.1 * swing:
            level = 0
        elif cell.three_state and abs(volts - swing / 2) < 0.1 * swing:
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
        capacitance = abs(charge) / setup.swing(cell, case["pin"])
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
