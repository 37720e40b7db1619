import argparse
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from opaldrift import cells, library, measure, refine, unseen
from opaldrift.cli import main

PS = 1e-12


def row(name, ratio):
    return (name, 36, ratio, "delay", (100 * PS, 10e-15), (0.0, 0.0))


# error bound

def test_error_at_five_percent_passes_and_just_past_fails():
    assert measure.error_ratio(105 * PS, 100 * PS) == pytest.approx(1.0)
    assert measure.error_ratio(105.01 * PS, 100 * PS) > 1
    assert measure.error_ratio(94.99 * PS, 100 * PS) > 1


def test_two_picosecond_floor_applies_below_forty_picoseconds():
    assert measure.allowed(10 * PS) == pytest.approx(2 * PS, abs=0)
    assert measure.error_ratio(12 * PS, 10 * PS) == pytest.approx(1.0)
    assert measure.error_ratio(12.01 * PS, 10 * PS) > 1
    assert measure.allowed(60 * PS) == pytest.approx(3 * PS, abs=0)


@pytest.mark.parametrize("reference, allowed", [(39.9 * PS, 2 * PS), (40 * PS, 2 * PS), (40.1 * PS, 2.005 * PS)])
def test_floor_and_share_meet_at_forty_picoseconds(reference, allowed):
    assert measure.allowed(reference) == pytest.approx(allowed, rel=1e-9, abs=0)
    assert measure.error_ratio(reference + allowed * 0.999, reference) < 1
    assert measure.error_ratio(reference + allowed * 1.001, reference) > 1
    assert measure.error_ratio(reference - allowed * 1.001, reference) > 1


# worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_unseen_verdict_picks_the_worst_in_both_orders(order):
    rows = [row("sg13g2_inv_1/A-Y/none/rise", 0.4), row("sg13g2_nand2_1/B-Y/A1/fall", 1.2)][::order]
    worst, passed = unseen.unseen_verdict(rows)
    assert worst[0] == "sg13g2_nand2_1/B-Y/A1/fall"
    assert not passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_candidates_in_both_orders(order):
    # the worst stands first in one order and last in the other
    candidates = [(0.9, "delay"), (0.7, "slew"), (0.2, "delay")][::order]
    assert unseen.worst_of(candidates) == (0.9, "delay")


def test_unseen_verdict_at_the_bound_passes_and_just_past_fails():
    assert unseen.unseen_verdict([row("a", 1.0)])[1]
    assert not unseen.unseen_verdict([row("a", 1.0001)])[1]


def test_nothing_to_judge_fails():
    with pytest.raises(library.CheckError):
        unseen.unseen_verdict([])


# written library read back

def test_garbled_written_library_fails(tmp_path):
    path = tmp_path / "sg13g2_inv_1.lib"
    path.write_text("library (sg13g2_inv_1_tt_1p20V_25C) {\n  cell (sg13g2_inv_1) {\n    area = 5.4;\n")
    with pytest.raises(library.CheckError, match="sg13g2_inv_1.lib"):
        library.read_tables(path, 1e-9, 1e-12)


def test_missing_written_library_fails(tmp_path):
    with pytest.raises(library.CheckError, match="no such Liberty"):
        library.read_tables(tmp_path / "sg13g2_inv_1.lib", 1e-9, 1e-12)


# gate points

FF = 1e-15
SHIPPED = refine.Grid([20 * PS, 100 * PS, 400 * PS], [1 * FF, 30 * FF, 90 * FF])


def bump(v):
    """Zero at both ends and the middle of the first load interval, 2/27 one third in."""
    return v * (1 - v) * (1 - 2 * v) if 0 <= v <= 1 else 0.0


def synthetic(height, fade=False):
    """A table exact at every grid point and centre, off only one third into the first load interval.

    With fade the bump shrinks to nothing at the second slew, so it stands on the first slew row alone.
    """
    slews, loads = SHIPPED.slews, SHIPPED.loads

    def delay(s, l):
        v = (l - loads[0]) / (loads[1] - loads[0])
        u = min((s - slews[0]) / (slews[1] - slews[0]), 1.0)
        return 100 * PS + 0.2 * s + 2000 * l + height * bump(v) * ((1 - u) if fade else 1)

    def slew(s, l):
        return 40 * PS + 0.1 * s + 3000 * l

    entry = {
        "slews": slews, "loads": loads,
        "delay": np.array([[delay(s, l) for l in loads] for s in slews]),
        "slew": np.array([[slew(s, l) for l in loads] for s in slews]),
    }
    return entry, lambda point: measure.Point(delay(*point), slew(*point), {})


FIRST_THIRD = SHIPPED.loads[0] + (SHIPPED.loads[1] - SHIPPED.loads[0]) / 3


def bump_height(share):
    """Bump whose error one third into the first load interval, on the first slew, is share of its bound."""
    flat = 100 * PS + 0.2 * SHIPPED.slews[0] + 2000 * FIRST_THIRD
    allowed = measure.ERROR_PCT / 100
    return share * allowed * flat / ((2 / 27) * (1 - share * allowed))


@pytest.mark.parametrize("share, passes", [(1.02, False), (0.98, True)])
def test_gate_judges_one_third_points_that_centres_miss(share, passes):
    entry, model = synthetic(bump_height(share))
    grid = refine.Grid(entry["slews"], entry["loads"])
    centres = {point: model(point) for _, point in refine.centres(grid)}
    assert unseen.table_error(entry, centres)[0] == pytest.approx(0.0, abs=1e-9)

    points = refine.check_unseen(grid, SHIPPED)
    ratio, quantity, point, _ = unseen.table_error(entry, {point: model(point) for point in points})
    assert quantity == "delay"
    assert point == pytest.approx((SHIPPED.slews[0], FIRST_THIRD), abs=0)
    assert ratio == pytest.approx(share, rel=1e-6)
    assert unseen.unseen_verdict([("sg13g2_inv_1/A-Y/none/fall", len(points), ratio, quantity, point, (0, 0))])[1] == passes


def test_error_on_one_row_is_judged_on_that_row():
    entry, model = synthetic(bump_height(1.2), fade=True)
    grid = refine.Grid(entry["slews"], entry["loads"])
    slews, loads = refine.thirds(grid.slews), refine.thirds(grid.loads)
    both = {(s, l): model((s, l)) for s in slews for l in loads}
    assert unseen.table_error(entry, both)[0] < 1

    points = refine.check_unseen(grid, SHIPPED)
    ratio, _, point, _ = unseen.table_error(entry, {point: model(point) for point in points})
    assert ratio == pytest.approx(1.2, rel=1e-6)
    assert point == pytest.approx((SHIPPED.slews[0], FIRST_THIRD), abs=0)


def test_thirds_hold_every_interval_and_two_thirds_of_the_last():
    assert refine.thirds([0.0, 3.0, 9.0]) == pytest.approx([1.0, 5.0, 7.0])
    with pytest.raises(measure.MeasureError):
        refine.thirds([1.0])


def bisect(values, index):
    return sorted(values + [(values[index] + values[index + 1]) / 2])


@pytest.mark.parametrize("bisections", [((0, 0), (1, 0)), ((0, 0),) * 8, ((0, 1),) + ((1, 2),) * 7])
def test_gate_points_miss_every_point_of_a_refined_grid(bisections):
    grids = [SHIPPED]
    slews, loads = SHIPPED.slews, SHIPPED.loads
    for slew_index, load_index in bisections:
        slews, loads = bisect(slews, slew_index), bisect(loads, load_index)
        grids.append(refine.Grid(slews, loads))
    refined = grids[-1]
    assert len(refined.slews) == len(refined.loads) == 3 + len(bisections)

    simulated = set()
    for grid in grids:
        simulated |= {(s, l) for s in grid.slews for l in grid.loads}
        simulated |= {point for _, point in refine.centres(grid)}
        for cell_index, _ in refine.centres(grid):
            simulated |= set(refine.edge_points(grid, cell_index))

    points = refine.check_unseen(refined, SHIPPED)
    assert len(points) == 3 * (3 + len(bisections)) ** 2
    for point in points:
        for other in simulated:
            assert not (np.isclose(point[0], other[0], rtol=1e-6, atol=0) and np.isclose(point[1], other[1], rtol=1e-6, atol=0))


def test_a_refined_coordinate_is_recognised():
    low, high = SHIPPED.loads[0], SHIPPED.loads[1]
    assert refine.refined_point_near(low + 5 / 16 * (high - low), SHIPPED.loads) == pytest.approx(low + 5 / 16 * (high - low), abs=0)
    assert refine.refined_point_near(low + (high - low) / 3, SHIPPED.loads) is None
    with pytest.raises(measure.MeasureError, match="outside"):
        refine.refined_point_near(high * 10, SHIPPED.loads)


def test_refined_coordinates_are_recognised_down_to_the_middle_of_eight_halvings():
    low, high = SHIPPED.loads[0], SHIPPED.loads[1]
    for share in (1 / 512, 511 / 512):
        assert refine.refined_point_near(low + share * (high - low), SHIPPED.loads) == pytest.approx(
            low + share * (high - low), rel=1e-12, abs=0)
    for share in (1 / 1024, 1023 / 1024):
        assert refine.refined_point_near(low + share * (high - low), SHIPPED.loads) is None


def test_thirds_of_every_interval_of_eight_halvings_are_never_refined_points():
    low, high = SHIPPED.loads[0], SHIPPED.loads[1]
    for depth in range(9):
        for index in range(2 ** depth):
            start = low + index / 2 ** depth * (high - low)
            end = low + (index + 1) / 2 ** depth * (high - low)
            for value in refine.thirds([start, end]):
                assert refine.refined_point_near(value, SHIPPED.loads) is None
    assert refine.COINCIDENCE * 2 ** refine.REFINED_DEPTH < 1 / 3 / 100


def test_written_grid_without_a_shipped_point_fails():
    written = refine.Grid(SHIPPED.slews, [SHIPPED.loads[0], SHIPPED.loads[2]])
    with pytest.raises(measure.MeasureError, match="shipped point"):
        refine.check_unseen(written, SHIPPED)


# opal-drift check on written files

ROOT = Path(__file__).resolve().parent.parent
BASELINE = ROOT / "results" / "baseline" / "tt_1p20V_25C"
CASES = Path(__file__).parent / "cases"
BUILT = tuple(name for name, cell in cells.load_cells().items() if cell.built and cell.library == "sg13g2_stdcell")


def written_copy(folder, leave_out=()):
    folder.mkdir(parents=True, exist_ok=True)
    for name in BUILT:
        if name not in leave_out:
            shutil.copyfile(BASELINE / f"{name}.lib", folder / f"{name}.lib")
    return folder


def run_check(folder, build, pending, *extra):
    return main(["check", "--lib", str(folder), "--build", str(build), "--pending", str(pending), "--jobs", "2", *extra])


def test_check_fails_naming_a_missing_file(kit_environment, tmp_path, capsys):
    folder = written_copy(tmp_path / "lib", leave_out=["sg13g2_nand2_1"])
    assert run_check(folder, tmp_path / "build", CASES / "pending_plain") == 1
    assert str(folder / "sg13g2_nand2_1.lib") in capsys.readouterr().err


def test_cell_left_out_by_a_pending_row_needs_no_file(tmp_path):
    cells_built = [cell for cell in cells.load_cells().values() if cell.name in BUILT]
    folder = written_copy(tmp_path / "lib", leave_out=["sg13g2_nand2_1"])
    rows = library.pending_rows(CASES / "pending_nand2_left_out")
    found = library.written_files(folder, cells_built, "tt_1p20V_25C", rows)
    assert [cell.name for cell, _ in found] == [name for name in BUILT if name != "sg13g2_nand2_1"]
    with pytest.raises(library.CheckError, match="sg13g2_nand2_1.lib"):
        library.written_files(folder, cells_built, "tt_1p20V_25C", [])


@pytest.mark.parametrize("garble", [("0.0966, 0.174", "0.0966, 0.1x74"), ("0.0966, 0.174", "0.174, 0.0966")])
def test_check_fails_naming_a_garbled_index(kit_environment, tmp_path, capsys, garble):
    folder = written_copy(tmp_path / "lib")
    path = folder / "sg13g2_buf_8.lib"
    text = path.read_text()
    # the first table's index, past the templates, which only OpenSTA and ABC read
    start = text.index("cell_rise (")
    assert garble[0] in text[start:]
    path.write_text(text[:start] + text[start:].replace(garble[0], garble[1], 1))
    assert run_check(folder, tmp_path / "build", CASES / "pending_plain") == 1
    message = capsys.readouterr().err
    assert str(path) in message
    assert "index_1" in message


def test_check_stops_at_its_ceiling_naming_the_cell(kit_environment, tmp_path, capsys):
    folder = written_copy(tmp_path / "lib")
    # the first cell of the library, whose points alone pass the ceiling by one
    entries = library.read_tables(folder / "sg13g2_inv_1.lib", 1e-9, 1e-12)
    first = sum(len(refine.unseen_points(refine.Grid(entry["slews"], entry["loads"]))) for entry in entries)
    assert run_check(folder, tmp_path / "build", CASES / "pending_plain", "--ceiling", str(first - 1)) == 1
    message = capsys.readouterr().err
    assert "sg13g2_inv_1" in message and "ceiling" in message


# written groups and the arcs behind them

def entry_of(pin, edge, when, sense):
    return {"pin": pin, "edge": edge, "when": when, "sense": sense, "type": "combinational"}


@pytest.fixture(scope="module")
def xor():
    return cells.load_cells()["sg13g2_xor2_1"]


def test_when_group_is_its_side_state(xor):
    view = library.view_of(xor, entry_of("A", "fall", "B", "negative_unate"))
    assert isinstance(view, cells.Arc)
    assert view.side == (("B", 1),) and view.input_edge == "rise"
    view = library.view_of(xor, entry_of("B", "rise", " !A ", "positive_unate"))
    assert view.side == (("A", 0),) and view.input_edge == "rise"


def test_group_with_no_when_is_the_default_of_its_states(xor):
    view = library.view_of(xor, entry_of("A", "fall", "", "non_unate"))
    assert isinstance(view, cells.DefaultGroup)
    assert [arc.input_edge for arc in view.states] == ["fall", "rise"]
    nand = cells.load_cells()["sg13g2_nand3b_1"]
    assert library.view_of(nand, entry_of("A_N", "rise", "", "positive_unate")).side == (("B", 1), ("C", 1))


@pytest.mark.parametrize("entry, words", [
    (entry_of("A", "fall", "", "positive_unate"), ["positive_unate", "non_unate"]),
    (entry_of("A", "fall", "B", "positive_unate"), ["positive_unate", "negative_unate"]),
    (entry_of("A", "fall", "C", "negative_unate"), ["not a side state"]),
    (entry_of("A", "fall", "A", "negative_unate"), ["not a side state"]),
    (entry_of("A", "fall", "B|!B", "negative_unate"), ["cannot read when"]),
    (entry_of("A", "fall", "B&&B", "negative_unate"), ["cannot read when"]),
])
def test_wrong_or_garbled_group_fails(xor, entry, words):
    with pytest.raises(library.CheckError) as caught:
        library.view_of(xor, entry, "sg13g2_xor2_1.lib")
    for word in words:
        assert word in str(caught.value)


def slower_state(first, second):
    return first


# the largest of both, the smallest of both, and the slowest state's slew with the largest delay
@pytest.mark.parametrize("delay_pick, slew_pick, failing", [
    (np.maximum, np.maximum, None),
    (np.minimum, np.minimum, "delay or slew"),
    (np.maximum, slower_state, "slew"),
])
def test_default_group_is_judged_against_its_largest_state(xor, delay_pick, slew_pick, failing):
    # the first state is slower, the second has the larger slew, as sg13g2_xor2_1 A to X fall at 23.4 fF
    slower = lambda s, l: measure.Point(100 * PS + 0.2 * s + 2000 * l, 40 * PS + 3000 * l, {})
    wider = lambda s, l: measure.Point(90 * PS + 0.2 * s + 2000 * l, 60 * PS + 5000 * l, {})
    view = library.view_of(xor, entry_of("A", "fall", "", "non_unate"))
    grid = SHIPPED
    entry = {"slews": grid.slews, "loads": grid.loads}
    for quantity, pick in (("delay", delay_pick), ("slew", slew_pick)):
        entry[quantity] = pick(*[np.array([[getattr(state(s, l), quantity) for l in grid.loads] for s in grid.slews])
                                 for state in (slower, wider)])
    points = refine.check_unseen(grid, SHIPPED)
    found = {view.states[0]: {p: slower(*p) for p in points}, view.states[1]: {p: wider(*p) for p in points}}
    simulated = measure.measured_views(found, [view])[view]

    ratio, quantity, _, _ = unseen.table_error(entry, simulated)
    assert (ratio <= 1) == (failing is None)
    if failing is not None:
        assert quantity in failing.split(" or ")


# groups left out of a written file

def without_edge(path, edge):
    """The file with both tables of one output edge cut from its every timing group."""
    text = path.read_text()
    for kind in (f"cell_{edge}", f"{edge}_transition"):
        text = re.sub(rf"\n        {kind} \(.*?\n        \}}", "", text, flags=re.S)
    path.write_text(text)


def test_group_cut_from_a_file_must_stand_on_the_pending_list(tmp_path):
    cell = cells.load_cells()["sg13g2_buf_8"]
    path = tmp_path / "sg13g2_buf_8.lib"
    shutil.copyfile(BASELINE / path.name, path)
    assert library.unlisted_groups(cell, path, "tt_1p20V_25C", []) == []
    without_edge(path, "rise")
    assert library.unlisted_groups(cell, path, "tt_1p20V_25C", []) == ["sg13g2_buf_8/A-X/none/rise"]
    row = (1, "opal-drift:left-out:sg13g2_buf_8/A-X/none/rise/tt_1p20V_25C", "playback: by hand")
    assert library.unlisted_groups(cell, path, "tt_1p20V_25C", [row]) == []
    # a row of another corner does not leave it out
    other = (1, "opal-drift:left-out:sg13g2_buf_8/A-X/none/rise/ss_1p08V_125C", "playback: by hand")
    assert library.unlisted_groups(cell, path, "tt_1p20V_25C", [other]) == ["sg13g2_buf_8/A-X/none/rise"]


def test_committed_library_and_pending_list_agree():
    rows = library.pending_rows(ROOT / "signoff" / "pending")
    for name in BUILT:
        cell = cells.load_cells()[name]
        assert library.unlisted_groups(cell, BASELINE / f"{name}.lib", "tt_1p20V_25C", rows) == [], name


# ecsm crossings at unseen points

SHARES = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95)
VDD = 1.2
GROUP = "sg13g2_buf_8/A-X/none/rise"


def straight_edge(slew):
    """Crossings of a straight rising output whose 20 to 80 % slew is slew, at every slew and load."""
    return lambda s, l: {share: 100 * PS + 0.2 * s + 2000 * l + (share - 50) / 60 * slew for share in SHARES}


def crossing_entry(slews, loads, crossings, edge="rise", volts=None):
    volts = np.array(volts if volts is not None else [VDD * share / 100 for share in SHARES])
    waveforms = [(volts, np.array([crossings(s, l)[share] for share in SHARES])) for s in slews for l in loads]
    return {"cell": "sg13g2_buf_8", "pin": "A", "edge": edge, "slews": slews, "loads": loads, "waveforms": waveforms}


def run_point(crossings, slew, shifts=None):
    """A simulated point with the given crossings, each moved by its shift, and the given slew."""
    shifts = shifts or {}
    moved = {share: time + shifts.get(share, 0.0) for share, time in crossings.items()}
    return measure.Point(moved[50], slew, moved)


GATE_POINT = (SHIPPED.slews[0] + (SHIPPED.slews[1] - SHIPPED.slews[0]) / 3, FIRST_THIRD)


def judge(entry, points, volt_unit="1V"):
    return unseen.crossing_error(GROUP, entry, points, VDD, volt_unit, 50)


# 5 % of a 100 ps slew is 5 ps; below 40 ps the 2 ps floor holds, so 39 ps allows 2 ps and 41 ps 2.05 ps
@pytest.mark.parametrize("slew, allowed", [(100 * PS, 5 * PS), (39 * PS, 2 * PS), (41 * PS, 2.05 * PS)])
@pytest.mark.parametrize("share, passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_just_past_and_just_inside_its_bound(slew, allowed, share, passes, sign):
    edge = straight_edge(slew)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    point = run_point(edge(*GATE_POINT), slew, {30: sign * share * allowed})
    ratio, level, where, (written, reference) = judge(entry, {GATE_POINT: point})
    assert level == 30 and where == GATE_POINT
    assert written - reference == pytest.approx(-sign * share * allowed, rel=1e-6)
    assert ratio == pytest.approx(share, rel=1e-6)
    row = (GROUP, 1, ratio, level, where, (written, reference))
    assert unseen.unseen_verdict([row])[1] == passes


# one time unit of the written header (1 ns) at one level
@pytest.mark.parametrize("off", [5, 10, 20, 30, 40, 60, 70, 80, 90, 95])
def test_one_level_one_time_unit_off_is_found_at_that_level(off):
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    ratio, level, _, (written, reference) = judge(entry, {GATE_POINT: run_point(edge(*GATE_POINT), 100 * PS, {off: 1e-9})})
    assert level == off
    assert reference - written == pytest.approx(1e-9, rel=1e-9)
    assert ratio == pytest.approx(1e-9 / (5 * PS), rel=1e-9)


def test_delay_crossing_is_left_to_the_delay_bound():
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    ratio, level, _, _ = judge(entry, {GATE_POINT: run_point(edge(*GATE_POINT), 100 * PS, {50: 1e-9})})
    assert ratio == pytest.approx(0.0, abs=1e-6)
    assert level != 50


@pytest.mark.parametrize("worst, other", [(5, 95), (95, 5)])
def test_worst_crossing_in_both_orders(worst, other):
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    point = run_point(edge(*GATE_POINT), 100 * PS, {worst: 3 * PS, other: 2 * PS})
    ratio, level, _, _ = judge(entry, {GATE_POINT: point})
    assert level == worst
    assert ratio == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_point_in_both_orders(order):
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    other = (GATE_POINT[0], SHIPPED.loads[1] + (SHIPPED.loads[2] - SHIPPED.loads[1]) / 3)
    points = [(GATE_POINT, run_point(edge(*GATE_POINT), 100 * PS, {70: 4 * PS})),
              (other, run_point(edge(*other), 100 * PS, {70: 1 * PS}))][::order]
    ratio, level, where, _ = judge(entry, dict(points))
    assert (level, where) == (70, GATE_POINT)
    assert ratio == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-5, True), (1 + 1.1e-5, False), (1 - 0.9e-5, True),
                                            (1 - 1.1e-5, False)])
def test_written_level_within_its_rounding_maps_to_the_run(factor, passes):
    edge = straight_edge(100 * PS)
    volts = [VDD * share / 100 * (factor if share == 20 else 1) for share in SHARES]
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge, volts=volts)
    points = {GATE_POINT: run_point(edge(*GATE_POINT), 100 * PS)}
    if passes:
        assert judge(entry, points)[0] == pytest.approx(0.0, abs=1e-6)
    else:
        with pytest.raises(library.CheckError, match=f"{GROUP}: written ECSM level .* no level of the run"):
            judge(entry, points)


@pytest.mark.parametrize("garble, words", [
    (dict(volts=[VDD * share / 100 for share in SHARES[:2]] + [0.25] + [VDD * share / 100 for share in SHARES[3:]]),
     "written ECSM level 0.25 is 20.8333 % of 1.2 V, no level of the run"),
    (dict(edge="fall"), "do not follow a fall edge"),
])
def test_garbled_waveform_fails_naming_the_group(garble, words):
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, straight_edge(100 * PS), **garble)
    point = run_point(straight_edge(100 * PS)(*GATE_POINT), 100 * PS)
    with pytest.raises(library.CheckError, match=re.escape(f"{GROUP}: ") + ".*" + re.escape(words)):
        judge(entry, {GATE_POINT: point})


def test_run_without_a_written_level_fails_naming_the_group():
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    crossings = {share: time for share, time in edge(*GATE_POINT).items() if share != 30}
    with pytest.raises(library.CheckError, match=f"{GROUP}: written ECSM level 0.36 .* no level of the run"):
        judge(entry, {GATE_POINT: measure.Point(crossings[50], 100 * PS, crossings)})


def test_missing_waveform_unit_or_point_fails_naming_it():
    edge = straight_edge(100 * PS)
    entry = crossing_entry(SHIPPED.slews, SHIPPED.loads, edge)
    points = {GATE_POINT: run_point(edge(*GATE_POINT), 100 * PS)}
    with pytest.raises(library.CheckError, match=f"{GROUP}: unknown voltage_unit '1kV'"):
        judge(entry, points, volt_unit="1kV")
    with pytest.raises(library.CheckError, match=f"{GROUP}: no ECSM crossing to judge"):
        judge(entry, {})
    with pytest.raises(library.CheckError, match="sg13g2_buf_8 A rise: the table has no ECSM waveform"):
        judge(dict(entry, waveforms=None), points)


def level_surface(slews, loads, shift):
    """Crossing times whose four corners differ in every interval, with one surface for each level."""
    def time(i, j, share):
        return (10 + 7 * i + 3 * j + 1.3 * i * j + 0.4 * j * j + 0.8 * share) * PS + shift
    return {(slews[i], loads[j]): {share: time(i, j, share) for share in SHARES}
            for i in range(len(slews)) for j in range(len(loads))}


@pytest.mark.parametrize("slews, loads, point, cell", [
    ([20 * PS, 100 * PS], [1 * FF, 30 * FF], (60 * PS, 12 * FF), (0, 0)),
    ([20 * PS, 100 * PS, 400 * PS], [1 * FF, 30 * FF, 90 * FF], (300 * PS, 70 * FF), (1, 1)),
])
def test_crossing_against_a_bilinear_value_by_hand(slews, loads, point, cell):
    corners = level_surface(slews, loads, 0.0)
    entry = crossing_entry(slews, loads, lambda s, l: corners[(s, l)])
    i, j = cell
    tx = (point[0] - slews[i]) / (slews[i + 1] - slews[i])
    ty = (point[1] - loads[j]) / (loads[j + 1] - loads[j])
    by_hand = {share: (1 - tx) * (1 - ty) * corners[(slews[i], loads[j])][share]
               + tx * (1 - ty) * corners[(slews[i + 1], loads[j])][share]
               + (1 - tx) * ty * corners[(slews[i], loads[j + 1])][share]
               + tx * ty * corners[(slews[i + 1], loads[j + 1])][share] for share in SHARES}

    # a 20 ps slew, so the 2 ps floor holds, and 1.5 ps off at 30 % alone
    ratio, level, _, (written, reference) = judge(entry, {point: run_point(by_hand, 20 * PS, {30: 1.5 * PS})})
    assert level == 30
    assert written == pytest.approx(by_hand[30], rel=1e-12, abs=0)
    assert ratio == pytest.approx(0.75, rel=1e-6)


# sg13g2_inv_1 A to Y rise at tt_1p20V_25C, 1677.8 ps and 1.933 fF, one third into the last slew
# interval and the first load interval of a grid refined three times there; the run's crossings and its
# 186.988 ps slew are those of the project's arc deck in ngspice 45
INVERTER_POINT = (1677.8 * PS, 1.933 * FF)
INVERTER_SLEW = 186.988 * PS
INVERTER_CROSSINGS = dict(zip(SHARES, np.array([-119.787, -49.58, 15.62, 57.713, 91.963, 122.154, 149.929, 176.322,
                                                 202.608, 233.084, 258.15]) * PS))


def test_slow_inverter_rise_passes_on_the_slew_of_its_point():
    slews, loads = [1263 * PS, 2507.4 * PS], [1 * FF, 3.8 * FF]
    written = {share: time + (2.45 * PS if share == 20 else 0.0) for share, time in INVERTER_CROSSINGS.items()}

    # the corners follow a plane through the point's waveform, so bilinear interpolation gives it back
    def corner(s, l):
        return {share: time + 0.05 * (s - INVERTER_POINT[0]) + 2e4 * (l - INVERTER_POINT[1])
                for share, time in written.items()}

    entry = crossing_entry(slews, loads, corner)
    point = measure.Point(INVERTER_CROSSINGS[50], INVERTER_SLEW, INVERTER_CROSSINGS)
    ratio, level, _, (table, reference) = unseen.crossing_error("sg13g2_inv_1/A-Y/none/rise", entry,
                                                                {INVERTER_POINT: point}, VDD, "1V", 50)
    assert level == 20
    assert table - reference == pytest.approx(2.45 * PS, rel=1e-6)
    assert ratio == pytest.approx(2.45 / (0.05 * 186.988), rel=1e-6)
    assert unseen.unseen_verdict([("sg13g2_inv_1/A-Y/none/rise", 1, ratio, level, INVERTER_POINT, (table, reference))])[1]
    # 5 % of the crossing's own time would allow 0.78 ps and drop it
    assert 2.45 * PS > 0.05 * 15.62 * PS


def crossing_row(ratio, level):
    return (GROUP, 36, ratio, level, (100 * PS, 10 * FF), (0.0, 0.0))


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.0001, False)])
def test_crossing_verdict_at_the_bound_and_just_past(capsys, ratio, passes):
    assert unseen.print_crossing_verdict([crossing_row(0.3, 5), crossing_row(ratio, 80)], 720,
                                         {"disable": 0, "bare": 0}) == passes
    line = capsys.readouterr().out.strip()
    assert line == (f"{'PASS' if passes else 'FAIL'}  ECSM crossings at unseen points: worst {ratio:.3f} of the bound, "
                    f"on {GROUP} at 80 % (100.0 ps, 10.00 fF), over 720 crossings of 2 tables")


def test_crossing_verdict_names_what_it_skips_and_fails_with_nothing_to_judge(capsys):
    assert not unseen.print_crossing_verdict([], 0, {"disable": 2, "bare": 3})
    out = capsys.readouterr().out
    assert "2 disable tables carry no ECSM waveform, because their output is released" in out
    assert "3 driven tables are written without ECSM waveforms" in out
    assert "FAIL  ECSM crossings at unseen points: no written table carries ECSM waveforms" in out


def test_gate_judges_the_crossings_of_driven_tables_and_counts_the_rest(kit_environment, tmp_path, monkeypatch):
    kept = ("sg13g2_a221oi_1", "sg13g2_ebufn_2")
    folder = written_copy(tmp_path / "lib", leave_out=[name for name in BUILT if name not in kept])
    pending = [(number, f"sg13g2:liberty:{name}/tt_1p20V_25C/present", "left out here")
               for number, name in enumerate(BUILT, 1) if name not in kept]
    read = library.read_tables
    entries = [entry for name in kept for entry in read(folder / f"{name}.lib", 1e-9, 1e-12)]
    bare = sum(entry["waveforms"] is None and entry["type"] != "three_state_disable" for entry in entries)
    [stripped] = [(entry["pin"], entry["when"], entry["edge"]) for entry in entries
                  if entry["cell"] == "sg13g2_a221oi_1" and entry["waveforms"] is not None][-1:]

    # one more driven table written without waveforms
    def without_one_waveform(path, *args, **kwargs):
        found = read(path, *args, **kwargs)
        for entry in found:
            if entry["cell"] == "sg13g2_a221oi_1" and (entry["pin"], entry["when"], entry["edge"]) == stripped:
                entry["waveforms"] = None
        return found
    monkeypatch.setattr(library, "read_tables", without_one_waveform)

    # every driven point as a straight edge with a 50 ps slew, and a released one with no crossings
    def simulate(runner, setup, cell, requests, budget=None, label=""):
        edge = straight_edge(50 * PS)
        return {arc: {point: measure.Point(80 * PS, 80 * PS, {}) if arc.released else run_point(edge(*point), 50 * PS)
                      for point in points} for arc, points in requests}

    monkeypatch.setattr(measure, "simulate", simulate)
    arguments = argparse.Namespace(corner="tt_1p20V_25C", build=str(tmp_path / "build"), jobs=1, ceiling=100000,
                                   lib=str(folder))
    rows, crossings, skipped, _, _, records = unseen.unseen_points(arguments, pending)
    disable = sum(entry["type"] == "three_state_disable" for entry in entries)
    assert disable and skipped == {"disable": disable, "bare": bare + 1}
    assert len(rows) == len(entries)
    assert len(crossings) == len(entries) - disable - bare - 1 > 0
    assert len(records["crossings"]) == 10 * sum(row[1] for row in crossings)
    assert {record["quantity"] for record in records["crossings"]} == {"crossing"}
    assert 50 not in {record["level"] for record in records["crossings"]}
