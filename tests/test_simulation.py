import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from opaldrift import cells, decks, kit, measure, refine, runs, spice

CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
CELL = "sg13g2_inv_1"

# table point, shipped grid
SLEW = 96.6e-12
LOAD = 23.4e-15

# reference edge
RAMP_SHARE = 0.6
EDGE_START = 10e-12
FINE_STEP = 0.05e-12
STOP = 800e-12
DELAY_SHARE = 0.01
DELAY_FLOOR = 0.3e-12

# sg13g2_buf_8 points whose stop time once scaled with the load ratio to a 1 fF neighbour
BUFFER = "sg13g2_buf_8"
BUFFER_FIRST_LOAD = 1e-15
BUFFER_POINTS = {"rise": (96.6e-12, 187.2e-15), "fall": (1.263e-9, 187.2e-15)}
BUFFER_STEP = 0.1e-12
BUFFER_STOP = 4e-9
ALONE_SHARE = 0.002
FINE_SHARE = 0.005

# a fast input into a large load, where a step set by the output slew alone measured 0.8 % short
FAST_INPUT_POINT = (18.6e-12, 108e-15)
FAST_INPUT_STOP = 1.5e-9

# B falling with A low switches an internal stage after the input edge has ended, which a step set
# by the output slew alone followed too coarsely (0.38 % long)
INTERNAL_STAGE_POINT = (18.6e-12, 23.4e-15)
INTERNAL_STAGE_STOP = 1e-9
INTERNAL_STAGE_SHARE = 0.002

# B falling with A low couples through to X, which dips below 95 % of the swing before it falls
FEEDTHROUGH_CELL = "sg13g2_xor2_1"
FEEDTHROUGH_POINT = (18.6e-12, 1e-15)
FEEDTHROUGH_STOP = 400e-12
SPAN_SHARE = 0.005

# pin capacitance point and bias sweep
PINCAP_SLEW = 18.6e-12
PINCAP_LOAD = 1e-15
BIAS_STEPS = 240
FREQUENCY = 1e3

# the gate charge depends only on the settled end points, so the output lag at 18.6 ps
# changes when the charge flows but not how much flows. The methods then differ only by
# gate leakage over the window and the transient's integration error (0.04 percent when
# measured), and 0.5 percent leaves room for kit and simulator updates.
PINCAP_SHARE = 0.005

templates = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(CASES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


@pytest.fixture(scope="module")
def corner(kit_environment):
    return kit.get_corner(CORNER)


def run_deck(folder, template, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(templates.get_template(template).render(**values))
    kit.copy_spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    process = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
    )
    # a failed run is a test failure, never the assertion that a listed miss expects
    if process.returncode != 0:
        pytest.fail(f"ngspice exited {process.returncode}\n{process.stdout[-3000:]}{process.stderr[-3000:]}")
    return process.stdout


def crossing(times, volts, level, direction):
    """Last crossing of level in the given direction, linear between samples."""
    above = volts >= level if direction == "rise" else volts <= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    if not found.size:
        pytest.fail(f"no {direction} crossing of {level:.4g} V")
    index = found[-1]
    return times[index] + (level - volts[index]) * (times[index + 1] - times[index]) / (volts[index + 1] - volts[index])


# product

@pytest.fixture(scope="module")
def product(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    setup, (cell,) = runs.make_setup(CORNER, build, [CELL])
    runner = spice.Runner(build, jobs=2, quiet=True)
    return setup, cell, runner


@pytest.fixture(scope="module")
def product_points(product):
    setup, cell, runner = product
    arcs = cells.combinational_arcs(cell)
    assert sorted(arc.output_edge for arc in arcs) == ["fall", "rise"]
    found = measure.simulate(runner, setup, cell, [(arc, [(SLEW, LOAD)]) for arc in arcs])
    return {arc.output_edge: found[arc][(SLEW, LOAD)] for arc in arcs}


@pytest.fixture(scope="module")
def product_pincap(product):
    setup, cell, runner = product
    return measure.pin_capacitances(runner, setup, cell, PINCAP_SLEW, PINCAP_LOAD)


# second calculations

def fine_edge(corner, folder, cell, arc, slew, load, step, stop):
    """Delay and slew of one arc at one point, from a fixed fine step and crossings found here."""
    names = {arc.pin: "in", cell.output: "out"}
    names.update({name: f"side_{name.lower()}" for name, _ in arc.side})
    start, end = (0.0, corner.vdd) if arc.input_edge == "rise" else (corner.vdd, 0.0)
    run_deck(
        folder, "edge_reference.sp.j2",
        section=corner.section, netlist=kit.kit_path("netlist"), temp=corner.temp, vdd=corner.vdd,
        start=start, end=end, edge_start=EDGE_START, edge_end=EDGE_START + slew / RAMP_SHARE,
        side=[(name, level * corner.vdd) for name, level in arc.side], ports=decks.ports(cell, names), cell=cell.name,
        load=load, step=step, stop=stop,
    )
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    times, volts_in, volts_out = wave[:, 0], wave[:, 1], wave[:, 2]
    assert times[-1] == pytest.approx(stop)
    assert np.diff(times).max() <= step * 1.001

    time_in = crossing(times, volts_in, 0.5 * corner.vdd, arc.input_edge)
    crossings = {share: crossing(times, volts_out, share / 100 * corner.vdd, arc.output_edge) - time_in
                 for share in decks.ECSM_LEVELS}
    return {"delay": crossings[50], "slew": abs(crossings[80] - crossings[20]), "crossings": crossings}


@pytest.fixture(scope="module")
def reference_edges(corner, product, tmp_path_factory):
    _, cell, _ = product
    found = {}
    for arc in cells.combinational_arcs(cell):
        folder = tmp_path_factory.mktemp(f"reference_{arc.output_edge}")
        found[arc.output_edge] = fine_edge(corner, folder, cell, arc, SLEW, LOAD, FINE_STEP, STOP)
    return found


@pytest.fixture(scope="module")
def quasi_static_capacitance(corner, tmp_path_factory):
    folder = tmp_path_factory.mktemp("input_capacitance")
    log = run_deck(
        folder, "inv_1_cin.sp.j2",
        section=corner.section, netlist=kit.kit_path("netlist"), temp=corner.temp, vdd=corner.vdd,
        load=PINCAP_LOAD, steps=BIAS_STEPS, frequency=FREQUENCY,
    )
    rows = re.findall(r"^bias (\d+) cap (\S+) gain (\S+)$", log, re.M)
    assert "bias sweep end" in log
    assert [int(index) for index, _, _ in rows] == list(range(BIAS_STEPS + 1))
    bias = corner.vdd * np.arange(BIAS_STEPS + 1) / BIAS_STEPS
    capacitance = np.array([float(value) for _, value, _ in rows])
    gain = np.array([float(value) for _, _, value in rows])
    assert np.all(capacitance > 0)

    # the output must swing rail to rail over the sweep, or the miller part is missed
    swing = np.trapezoid(gain, bias)
    assert swing == pytest.approx(-corner.vdd, rel=0.01)
    return np.trapezoid(capacitance, bias) / corner.vdd


# delay and slew

def assert_near_fine_step(measured, reference, share):
    for quantity in ("delay", "slew"):
        assert getattr(measured, quantity) == pytest.approx(reference[quantity], rel=share, abs=0), (
            f"{quantity} {getattr(measured, quantity) * 1e12:.3f} ps, fine step {reference[quantity] * 1e12:.3f} ps"
        )


def delay_tolerance(reference):
    return max(DELAY_SHARE * reference, DELAY_FLOOR)


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inv_1_matches_fine_step_reference(product_points, reference_edges, edge, quantity):
    measured = getattr(product_points[edge], quantity)
    reference = reference_edges[edge][quantity]
    assert abs(measured - reference) <= delay_tolerance(reference), (
        f"{edge} {quantity} {measured * 1e12:.3f} ps, reference {reference * 1e12:.3f} ps"
    )


def test_inv_1_rise_and_fall_delays_differ_beyond_tolerance(reference_edges):
    rise = reference_edges["rise"]["delay"]
    fall = reference_edges["fall"]["delay"]
    assert abs(rise - fall) > delay_tolerance(rise) + delay_tolerance(fall)


# pin capacitance

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inv_1_pin_capacitance_matches_quasi_static_charge(product_pincap, quasi_static_capacitance, edge):
    assert set(product_pincap) == {"A"}
    measured = product_pincap["A"][edge]
    assert abs(measured - quasi_static_capacitance) <= PINCAP_SHARE * quasi_static_capacitance, (
        f"A {edge} {measured * 1e15:.4f} fF, quasi-static {quasi_static_capacitance * 1e15:.4f} fF"
    )


# a point measures the same alone and after a neighbour, and as a fine fixed step does

@pytest.fixture(scope="module")
def buffer(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("buffer")
    setup, (cell,) = runs.make_setup(CORNER, build, [BUFFER])
    runner = spice.Runner(build, jobs=2, quiet=True)
    arcs = {arc.output_edge: arc for arc in cells.combinational_arcs(cell)}
    return setup, cell, runner, arcs


def buffer_point(buffer, edge, points):
    setup, cell, runner, arcs = buffer
    return measure.simulate(runner, setup, cell, [(arcs[edge], points)])[arcs[edge]]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_alone_and_after_a_small_neighbour_agree(buffer, edge):
    point = BUFFER_POINTS[edge]
    alone = buffer_point(buffer, edge, [point])[point]
    shared = buffer_point(buffer, edge, [(point[0], BUFFER_FIRST_LOAD), point])[point]
    for quantity in ("delay", "slew"):
        assert getattr(shared, quantity) == pytest.approx(getattr(alone, quantity), rel=ALONE_SHARE, abs=0), quantity
    for share, value in alone.crossings.items():
        assert shared.crossings[share] == pytest.approx(value, rel=ALONE_SHARE, abs=0), share


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_buffer_point_matches_fine_step(buffer, corner, tmp_path, edge):
    _, cell, _, arcs = buffer
    point = BUFFER_POINTS[edge]
    measured = buffer_point(buffer, edge, [(point[0], BUFFER_FIRST_LOAD), point])[point]
    reference = fine_edge(corner, tmp_path, cell, arcs[edge], *point, BUFFER_STEP, BUFFER_STOP)
    assert_near_fine_step(measured, reference, FINE_SHARE)


def test_fast_input_into_a_large_load_matches_fine_step(product, corner, tmp_path):
    setup, cell, runner = product
    (arc,) = [arc for arc in cells.combinational_arcs(cell) if arc.output_edge == "fall"]
    measured = measure.simulate(runner, setup, cell, [(arc, [FAST_INPUT_POINT])])[arc][FAST_INPUT_POINT]
    reference = fine_edge(corner, tmp_path, cell, arc, *FAST_INPUT_POINT, BUFFER_STEP, FAST_INPUT_STOP)
    assert_near_fine_step(measured, reference, FINE_SHARE)


def test_internal_stage_after_the_input_edge_matches_fine_step(kit_environment, corner, tmp_path):
    setup, (cell,) = runs.make_setup(CORNER, tmp_path / "build", [FEEDTHROUGH_CELL])
    runner = spice.Runner(tmp_path / "build", jobs=2, quiet=True)
    (arc,) = [arc for arc in cells.combinational_arcs(cell)
              if arc.pin == "B" and arc.side == (("A", 0),) and arc.output_edge == "rise"]
    measured = measure.simulate(runner, setup, cell, [(arc, [INTERNAL_STAGE_POINT])])[arc][INTERNAL_STAGE_POINT]
    reference = fine_edge(corner, tmp_path / "reference", cell, arc, *INTERNAL_STAGE_POINT, BUFFER_STEP, INTERNAL_STAGE_STOP)
    assert_near_fine_step(measured, reference, INTERNAL_STAGE_SHARE)


def test_feedthrough_before_the_edge_is_not_a_crossing(kit_environment, corner, tmp_path):
    setup, (cell,) = runs.make_setup(CORNER, tmp_path / "build", [FEEDTHROUGH_CELL])
    runner = spice.Runner(tmp_path / "build", jobs=2, quiet=True)
    (arc,) = [arc for arc in cells.combinational_arcs(cell)
              if arc.pin == "B" and arc.side == (("A", 0),) and arc.output_edge == "fall"]
    measured = measure.simulate(runner, setup, cell, [(arc, [FEEDTHROUGH_POINT])])[arc][FEEDTHROUGH_POINT]
    reference = fine_edge(corner, tmp_path / "reference", cell, arc, *FEEDTHROUGH_POINT, BUFFER_STEP, FEEDTHROUGH_STOP)

    times = [measured.crossings[share] for share in sorted(measured.crossings, reverse=True)]
    assert times == sorted(times) and times[0] > 0, measured.crossings
    span = reference["crossings"][10] - reference["crossings"][90]
    for share, value in reference["crossings"].items():
        assert abs(measured.crossings[share] - value) <= SPAN_SHARE * span, (
            f"{share} % at {measured.crossings[share] * 1e12:.2f} ps, fine step {value * 1e12:.2f} ps"
        )


# the slowest input into the smallest load, where a step bound set by the output slew alone and the
# length of the run differ most
SLOWEST_POINT = (2.5074e-9, 1e-15)
SLOWEST_STEP = 0.02e-12
# the input crosses 50 % at 2.1 ns and each output here has passed its last level well before
# 3.5 ns; a level still uncrossed there fails the test rather than shifting a crossing
SLOWEST_STOP = 3.5e-9
SLOWEST_SHARE = 0.002
SLOWEST_ARCS = [
    (CORNER, "sg13g2_xor2_1", "A", (("B", 0),), "fall"),
    (CORNER, "sg13g2_inv_1", "A", (), "rise"),
    # listed miss: at ss the trapezoidal step measures this slew 0.285 % long (363.25 against
    # 362.22 ps), and trtol 0.003 would bring it to 0.108 % for about 15 % more time points
    pytest.param("ss_1p08V_125C", "sg13g2_a221oi_1", "C1", (("A1", 0), ("A2", 0), ("B1", 0), ("B2", 1)), "rise",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                         reason="listed miss: slew 0.285 % long at ss (design review R40)")),
]


@pytest.mark.parametrize("corner_name, name, pin, side, edge", SLOWEST_ARCS)
def test_slowest_input_into_the_smallest_load_matches_fine_step(kit_environment, tmp_path, corner_name, name, pin, side,
                                                                edge):
    corner = kit.get_corner(corner_name)
    setup, (cell,) = runs.make_setup(corner_name, tmp_path / "build", [name])
    runner = spice.Runner(tmp_path / "build", jobs=1, quiet=True)
    (arc,) = [arc for arc in cells.combinational_arcs(cell)
              if arc.pin == pin and arc.side == side and arc.output_edge == edge]
    measured = measure.simulate(runner, setup, cell, [(arc, [SLOWEST_POINT])])[arc][SLOWEST_POINT]
    reference = fine_edge(corner, tmp_path / "reference", cell, arc, *SLOWEST_POINT, SLOWEST_STEP, SLOWEST_STOP)
    assert_near_fine_step(measured, reference, SLOWEST_SHARE)


# ngspice's count of a deck's work adds up over its points, because each point runs as if alone

def test_deck_count_is_the_sum_of_its_points_run_alone(buffer):
    setup, cell, runner, arcs = buffer
    points = [(BUFFER_POINTS["rise"][0], BUFFER_FIRST_LOAD), BUFFER_POINTS["rise"]]
    counts = []
    for chosen in ([points[0]], [points[1]], points):
        text, _, _ = decks.render_arc(setup, cell, arcs["rise"], chosen)
        result = runner.run(f"count of {len(chosen)} points", text)
        printed = re.findall(r"^Accepted timepoints = (\d+)$", (runner.runs / spice.deck_key(text)[:20] / "deck.out").read_text(), re.M)
        assert [int(value) for value in printed] == [result["counts"]["time_points"]]
        counts.append(result["counts"])
    assert 0 < counts[0]["time_points"] < counts[1]["time_points"]
    for name in ("time_points", "iterations"):
        assert counts[2][name] == counts[0][name] + counts[1][name], name


# a deck that resets between its cases prints each case's count, and the counts add up

def test_pin_capacitance_count_is_the_sum_of_its_cases_run_alone(product):
    setup, cell, runner = product
    cases = [{"pin": "A", "edge": edge, "levels": {"A": (0, 1) if edge == "rise" else (1, 0)}} for edge in ("rise", "fall")]
    counts = []
    for chosen in (cases[:1], cases[1:], cases):
        text = decks.render_pincap(setup, cell, chosen, PINCAP_SLEW, PINCAP_LOAD)
        counts.append(runner.run(f"pin capacitance count of {len(chosen)} cases", text)["counts"])
    assert counts[0]["time_points"] > 0 and counts[1]["time_points"] > 0
    for name in ("time_points", "iterations"):
        assert counts[2][name] == counts[0][name] + counts[1][name], name


# An enable arc can pass its last output level before its input's 50 percent crossing. At
# ff_1p65V_m40C with A high, Z rises to 95 percent before TE_B, falling over 2.5074 ns, is half way,
# so a run that stops on the output alone never sees the input cross.
EARLY_CORNER = "ff_1p65V_m40C"
EARLY_SLEW = 2.5074e-9


def test_enable_arc_that_finishes_before_its_input_is_measured(kit_environment, tmp_path):
    setup, (cell,) = runs.make_setup(EARLY_CORNER, tmp_path / "build", [THREE_STATE])
    runner = spice.Runner(tmp_path / "build", jobs=1, quiet=True)
    header = setup.header
    first = {edge: header.grids[cell.name][edge][1][0] * header.cap_scale for edge in ("rise", "fall")}
    setup.pin_loads[cell.name], _ = measure.output_capacitance(runner, setup, cell, THREE_STATE_SLEW, first)
    (arc,) = [arc for arc in cells.all_arcs(cell) if arc.timing_type == "three_state_enable" and arc.output_edge == "rise"]
    assert arc.input_edge == "fall" and dict(arc.side) == {"A": 1}
    point = (EARLY_SLEW, first["rise"])

    measured = measure.simulate(runner, setup, cell, [(arc, [point])])[arc][point]
    assert measured.delay < 0
    assert measured.crossings[95] < 0

    text, _, _ = decks.render_arc(setup, cell, arc, [point])
    rule = re.search(r"^stop when v\(in\) le 0 (when v\(out\) > \S+)$", text, re.M)
    assert rule, "the stop rule of the deck waits for the end of the input ramp"
    output_alone = text.replace(rule[0], f"stop {rule[1]}")
    result = runner.run("enable stopped on its output alone", output_alone)
    markers = [rest for kind, _, rest in result["markers"] if kind == "point"]
    assert markers and markers[0].startswith("done 3"), markers


# sg13g2_xor2_1 A to X fall: B low is slower below about 28.9 fF and B high above, while B high
# has the larger slew throughout, so a default slew taken from the slowest state would step there
CROSSING_CELL = "sg13g2_xor2_1"
CROSSING_SLEW = 18.6e-12
CROSSING_LOADS = [23.4e-15, 26e-15, 28e-15, 30e-15, 32e-15, 39e-15]
# a grid across the change whose centre needs points, so refinement must add them to converge
CROSSING_GRID = ([18.6e-12, 174e-12], [1e-15, 39e-15])


@pytest.fixture(scope="module")
def crossing_cell(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("crossing")
    setup, (cell,) = runs.make_setup(CORNER, build, [CROSSING_CELL])
    runner = spice.Runner(build, jobs=2, quiet=True)
    states = [arc for arc in cells.combinational_arcs(cell) if arc.pin == "A" and arc.output_edge == "fall"]
    return setup, cell, runner, states


def test_default_tables_are_continuous_where_the_slowest_state_changes(crossing_cell):
    setup, cell, runner, states = crossing_cell
    points = [(CROSSING_SLEW, load) for load in CROSSING_LOADS]
    found = measure.simulate(runner, setup, cell, [(arc, points) for arc in states])
    low, high = ([found[arc][point] for point in points] for arc in states)
    assert [arc.side for arc in states] == [(("B", 0),), (("B", 1),)]
    assert low[0].delay > high[0].delay and low[-1].delay < high[-1].delay
    assert all(b.slew > 1.3 * a.slew for a, b in zip(low, high))

    default = [measure.largest_point([a, b]) for a, b in zip(low, high)]
    for quantity in ("delay", "slew"):
        values = [getattr(point, quantity) for point in default]
        assert values == [max(getattr(a, quantity), getattr(b, quantity)) for a, b in zip(low, high)], quantity
        for index in range(len(points) - 1):
            own = max(abs(getattr(state[index + 1], quantity) - getattr(state[index], quantity)) for state in (low, high))
            assert abs(values[index + 1] - values[index]) <= own * (1 + 1e-9), (quantity, index)


def test_refinement_converges_where_the_slowest_state_changes(crossing_cell):
    setup, cell, runner, states = crossing_cell
    grid = refine.Grid(*[list(axis) for axis in CROSSING_GRID])
    tables, misses = refine.refine(runner, setup, cell, states, grid, measure.Budget(400), log=lambda text: None)
    assert misses == {}
    assert len(tables) == 3
    assert grid.added_slews + grid.added_loads >= 1
    assert len(grid.slews) + len(grid.loads) > sum(len(axis) for axis in CROSSING_GRID)

    # every centre of the final grid, judged here against the largest delay and slew over both states
    [default] = [table for table in tables if isinstance(table.arc, cells.DefaultGroup)]
    centres = [((a + b) / 2, (c + d) / 2) for a, b in zip(grid.slews, grid.slews[1:])
               for c, d in zip(grid.loads, grid.loads[1:])]
    found = measure.simulate(runner, setup, cell, [(arc, centres) for arc in states])
    for point in centres:
        for quantity, table in (("delay", default.delay), ("slew", default.slew)):
            largest = max(getattr(found[arc][point], quantity) for arc in states)
            written = RegularGridInterpolator((grid.slews, grid.loads), table)([point])[0]
            ratio = abs(written - largest) / max(0.05 * largest, 2e-12)
            assert ratio <= refine.REFINE_SHARE, (quantity, point, ratio)


# three-state output: the disable and enable runs, and the output's capacitance with its driver off

THREE_STATE = "sg13g2_ebufn_2"
THREE_STATE_SLEW = 18.6e-12
FIRST_INDEX = {"rise": 5.4993e-15, "fall": 8.40361e-15}
LARGE_INDICES = (367.404e-15, 607.404e-15)
THREE_STATE_STEP = 0.05e-12
THREE_STATE_STOP = 1.5e-9
ZCAP_STOP = 550e-12


@pytest.fixture(scope="module")
def three_state(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("three_state")
    setup, (cell,) = runs.make_setup(CORNER, build, [THREE_STATE])
    runner = spice.Runner(build, jobs=2, quiet=True)
    capacitances, states = measure.output_capacitance(runner, setup, cell, THREE_STATE_SLEW, FIRST_INDEX)
    setup.pin_loads[cell.name] = capacitances
    arcs = {(arc.timing_type, arc.output_edge): arc for arc in cells.all_arcs(cell)}
    return setup, cell, runner, arcs, states


def three_state_point(three_state, kind, edge, points):
    setup, cell, runner, arcs, _ = three_state
    arc = arcs[(kind, edge)]
    return measure.simulate(runner, setup, cell, [(arc, points)])[arc]


def three_state_reference(corner, folder, arc, load, step, stop, **values):
    """Waveforms of one TE_B edge of the kit's sg13g2_ebufn_2 at a fixed step, read back here."""
    start, end = (0.0, corner.vdd) if arc.input_edge == "rise" else (corner.vdd, 0.0)
    settings = dict(
        initial=None, z=None, load=load, a=dict(arc.side)["A"] * corner.vdd,
        te=f"pwl(0 {start} {EDGE_START} {start} {EDGE_START + THREE_STATE_SLEW / RAMP_SHARE} {end})",
    )
    settings.update(values)
    run_deck(
        folder, "three_state_reference.sp.j2",
        section=corner.section, netlist=kit.kit_path("netlist"), temp=corner.temp, vdd=corner.vdd,
        step=step, stop=stop, **settings,
    )
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    assert np.diff(wave[:, 0]).max() <= step * 1.001
    return wave


def disable_reference(corner, folder, arc, step, stop):
    """Delay to the driver's current into Z held at mid-rail falling to a tenth of its driven value, and that
    driven current."""
    wave = three_state_reference(corner, folder, arc, 0, step, stop, z=0.5 * corner.vdd)
    times, volts_in, current = wave[:, 0], wave[:, 1], wave[:, 3]
    driven = float(np.interp(EDGE_START, times, current))
    # the last time the current passes a tenth of its driven value, either way
    beyond = current - 0.1 * driven
    last = np.nonzero(np.sign(beyond[:-1]) != np.sign(beyond[1:]))[0][-1]
    off = times[last] - beyond[last] * (times[last + 1] - times[last]) / (beyond[last + 1] - beyond[last])
    return off - crossing(times, volts_in, 0.5 * corner.vdd, "rise"), driven


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_delay_matches_fine_step_reference(three_state, corner, tmp_path, edge):
    _, _, _, arcs, _ = three_state
    point = (THREE_STATE_SLEW, FIRST_INDEX[edge])
    measured = three_state_point(three_state, "three_state_disable", edge, [point])[point]
    reference, driven = disable_reference(corner, tmp_path, arcs[("three_state_disable", edge)], THREE_STATE_STEP,
                                          THREE_STATE_STOP)
    assert abs(driven) > 1e-4
    assert measured.delay == pytest.approx(reference, rel=DELAY_SHARE, abs=0)


def test_disable_edges_differ_beyond_tolerance(three_state):
    delays = {edge: three_state_point(three_state, "three_state_disable", edge,
                                      [(THREE_STATE_SLEW, FIRST_INDEX[edge])])[(THREE_STATE_SLEW, FIRST_INDEX[edge])].delay
              for edge in ("rise", "fall")}
    assert abs(delays["rise"] - delays["fall"]) > delay_tolerance(delays["rise"]) + delay_tolerance(delays["fall"])


# the output is held at mid-rail, so the load index does not enter the circuit and every load of a slew
# gives the same delay, from the first index to the largest
def test_disable_delay_does_not_depend_on_the_load(three_state):
    points = [(THREE_STATE_SLEW, FIRST_INDEX["fall"])] + [(THREE_STATE_SLEW, index) for index in LARGE_INDICES]
    found = three_state_point(three_state, "three_state_disable", "fall", points)
    assert len({found[point].delay for point in points}) == 1
    alone = three_state_point(three_state, "three_state_disable", "fall", [points[-1]])
    assert alone[points[-1]].delay == found[points[-1]].delay


def test_enable_with_a_high_matches_fine_step_reference(three_state, corner, tmp_path):
    setup, cell, _, arcs, _ = three_state
    point = (THREE_STATE_SLEW, FIRST_INDEX["rise"])
    measured = three_state_point(three_state, "three_state_enable", "rise", [point])[point]
    external = FIRST_INDEX["rise"] - setup.pin_loads[cell.name]["rise"]
    wave = three_state_reference(corner, tmp_path, arcs[("three_state_enable", "rise")], external,
                                 THREE_STATE_STEP, THREE_STATE_STOP, initial=0)
    times, volts_in, volts_out = wave[:, 0], wave[:, 1], wave[:, 2]
    assert volts_out[0] == pytest.approx(0, abs=1e-3)
    time_in = crossing(times, volts_in, 0.5 * corner.vdd, "fall")
    levels = {share: crossing(times, volts_out, share / 100 * corner.vdd, "rise") - time_in for share in (20, 50, 80)}
    reference = {"delay": levels[50], "slew": levels[80] - levels[20]}
    assert_near_fine_step(measured, reference, DELAY_SHARE)


# with A high the rise charge (5.72 fF) passes the first rise index, 5.4993 fF, so rise takes A low
RELEASED_A = {"rise": 0, "fall": 1}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_released_output_capacitance_matches_fine_step_charge(three_state, corner, tmp_path, edge):
    setup, cell, _, arcs, states = three_state
    assert states[edge] == {"A": RELEASED_A[edge], "TE_B": 1}
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    ramp = f"pwl(0 {start} {EDGE_START} {start} {EDGE_START + THREE_STATE_SLEW / RAMP_SHARE} {end})"
    wave = three_state_reference(corner, tmp_path, arcs[("three_state_enable", "fall")], 0, THREE_STATE_STEP,
                                 ZCAP_STOP, te=corner.vdd, z=ramp, a=RELEASED_A[edge] * corner.vdd)
    charge = np.trapezoid(wave[:, 3], wave[:, 0])
    reference = abs(charge) / corner.vdd
    measured = setup.pin_loads[cell.name][edge]
    assert measured == pytest.approx(reference, rel=PINCAP_SHARE, abs=0)


def test_released_output_capacitance_edges_differ(three_state):
    setup, cell, _, _, _ = three_state
    rise, fall = setup.pin_loads[cell.name]["rise"], setup.pin_loads[cell.name]["fall"]
    assert abs(rise - fall) > PINCAP_SHARE * (rise + fall)


# Three released outputs on one net load its driver as three written capacitances should. Charge
# over the swing spreads the charge that the released stack node gives up early in the edge over
# the whole swing, so the lumped net is faster than the real one; this is a listed miss.
BUS_COUNT = 3
BUS_STOP = 600e-12


def bus_delay(corner, folder, edge, released_a, lumped):
    # the driving inverter's output makes the edge, so its input moves the other way
    start, end = (corner.vdd, 0.0) if edge == "rise" else (0.0, corner.vdd)
    run_deck(
        folder, "bus_reference.sp.j2",
        section=corner.section, netlist=kit.kit_path("netlist"), temp=corner.temp, vdd=corner.vdd,
        start=start, end=end, edge_start=EDGE_START, edge_end=EDGE_START + THREE_STATE_SLEW / RAMP_SHARE,
        a=released_a * corner.vdd, count=BUS_COUNT, lumped=lumped, step=THREE_STATE_STEP, stop=BUS_STOP,
    )
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    times, volts_in, volts_out = wave[:, 0], wave[:, 1], wave[:, 2]
    input_edge = "fall" if edge == "rise" else "rise"
    return (crossing(times, volts_out, 0.5 * corner.vdd, edge)
            - crossing(times, volts_in, 0.5 * corner.vdd, input_edge))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: three released outputs on a bus delay their driver 8.0 to 8.5 % more than "
                                       "their written capacitance does (design review R37)")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_released_outputs_load_a_bus_as_written(three_state, corner, tmp_path, edge):
    setup, cell, _, _, states = three_state
    real = bus_delay(corner, tmp_path / "bus", edge, states[edge]["A"], None)
    lumped = bus_delay(corner, tmp_path / "lumped", edge, states[edge]["A"],
                       BUS_COUNT * setup.pin_loads[cell.name][edge])
    assert lumped == pytest.approx(real, rel=measure.ERROR_PCT / 100, abs=measure.ERROR_FLOOR)


# a stop met on the last point of one run is left pending in ngspice and cuts the next run short

def test_run_cut_short_by_a_pending_stop_is_run_again(kit_environment, tmp_path):
    corner = "ss_1p08V_125C"
    setup, (cell,) = runs.make_setup(corner, tmp_path, ["sg13g2_a221oi_1"])
    runner = spice.Runner(tmp_path, jobs=2, quiet=True)
    arc = [arc for arc in cells.combinational_arcs(cell)
           if arc.pin == "A1" and arc.output_edge == "rise" and dict(arc.side) == {"A2": 1, "B1": 1, "B2": 0, "C1": 0}][0]
    first, second = (57.6e-12, 12.2e-15), (57.6e-12, 31.2e-15)
    together = measure.simulate(runner, setup, cell, [(arc, [first, second])])[arc]
    alone = measure.simulate(runner, setup, cell, [(arc, [second])])[arc]
    assert together[second].delay == alone[second].delay
    assert together[second].slew == alone[second].slew
