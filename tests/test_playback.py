import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from opaldrift import cells, decks, kit, library, measure, playback, runs, spice
from test_simulation import crossing, run_deck

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_25C"
BASELINE = ROOT / "results" / "baseline" / CORNER
# the buffer as written at commit 08489e4, with the waveforms that its unseen crossings now leave out
# (design review R59); they play back within their bound
WAVEFORMS = Path(__file__).parent / "cases" / "sg13g2_buf_8_waveforms.lib"
BUFFER = "sg13g2_buf_8"

# a grid whose intervals all differ, and a fixture load inside its first load interval
SLEWS = [10e-12, 40e-12, 100e-12, 400e-12]
LOADS = [1e-15, 5e-15, 20e-15, 80e-15]
FIXTURE_LOAD = 3e-15


# fixed points

def test_points_of_a_grid_whose_intervals_all_differ():
    found = playback.playback_points(SLEWS, LOADS, FIXTURE_LOAD)
    expected = [
        (20e-12, 3e-15), (60e-12, 3e-15), (20e-12, 10e-15), (60e-12, 10e-15), (300e-12, 60e-15), (300e-12, 3e-15),
    ]
    assert [label for label, _, _ in found] == [
        "fixture load, first slew interval", "fixture load, middle slew interval",
        "first load interval above the fixture's, first slew interval",
        "first load interval above the fixture's, middle slew interval",
        "last interval of both axes", "fixture load, last slew interval",
    ]
    for (_, slew, load), (want_slew, want_load) in zip(found, expected):
        assert slew == pytest.approx(want_slew, rel=1e-12)
        assert load == pytest.approx(want_load, rel=1e-12)


def test_no_point_but_the_fixture_load_lies_on_the_grid_or_at_a_refinement_centre():
    centres = [(a + b) / 2 for a, b in zip(SLEWS, SLEWS[1:])]
    for _, slew, load in playback.playback_points(SLEWS, LOADS, FIXTURE_LOAD):
        assert all(abs(slew - value) > 1e-15 for value in SLEWS + centres)
        assert load == FIXTURE_LOAD or all(abs(load - value) > 1e-18 for value in LOADS)


@pytest.mark.parametrize("fixture_load", [80e-15, 81e-15])
def test_fixture_load_beyond_the_index_fails(fixture_load):
    with pytest.raises(measure.MeasureError, match="beyond the load index"):
        playback.playback_points(SLEWS, LOADS, fixture_load)


def test_fixture_load_below_the_index_is_kept_for_extrapolation():
    # sg13g2_ebufn_2 at ss_1p08V_125C: its receiver's pin and its own Z add to 8.234 fF, below the first 8.383 fF
    found = playback.playback_points(SLEWS, LOADS, 0.9e-15)
    assert [load for _, _, load in found] == pytest.approx([0.9e-15, 0.9e-15, 7 / 3 * 1e-15, 7 / 3 * 1e-15, 60e-15,
                                                           0.9e-15])


def test_no_load_interval_above_the_fixture_load_fails():
    with pytest.raises(measure.MeasureError, match="no load interval lies above"):
        playback.playback_points(SLEWS, LOADS, 20.01e-15)


def test_grid_without_an_interval_fails():
    with pytest.raises(measure.MeasureError, match="no interval"):
        playback.playback_points(SLEWS[:1], LOADS, FIXTURE_LOAD)


# waveform as a PWL source

VDD = 1.2


def test_rising_waveform_reaches_both_rails_along_its_outer_slopes():
    # 10, 50 and 90 % at -10, 0 and 20 ps: the rails lie 2.5 ps before and 5 ps after, by hand
    pairs, origin = playback.pwl_pairs([0.12, 0.6, 1.08], [-10e-12, 0.0, 20e-12], "rise", VDD, 10e-12)
    assert origin == pytest.approx(22.5e-12)
    expected = [(0.0, 0.0), (10e-12, 0.0), (12.5e-12, 0.12), (22.5e-12, 0.6), (42.5e-12, 1.08), (47.5e-12, 1.2)]
    assert len(pairs) == len(expected)
    for (time, volts), (want_time, want_volts) in zip(pairs, expected):
        assert time == pytest.approx(want_time, abs=1e-18)
        assert volts == pytest.approx(want_volts)


def test_falling_waveform_runs_from_the_upper_rail():
    # the same shares of the swing, falling: 90 % at -10 ps, 50 % at 0 and 10 % at 20 ps
    pairs, origin = playback.pwl_pairs([0.12, 0.6, 1.08], [20e-12, 0.0, -10e-12], "fall", VDD, 10e-12)
    assert origin == pytest.approx(22.5e-12)
    assert [volts for _, volts in pairs] == pytest.approx([1.2, 1.2, 1.08, 0.6, 0.12, 0.0])
    assert [time for time, _ in pairs] == pytest.approx([0.0, 10e-12, 12.5e-12, 22.5e-12, 42.5e-12, 47.5e-12])


def test_waveform_that_starts_after_its_input_keeps_its_times():
    pairs, origin = playback.pwl_pairs([0.12, 0.6, 1.08], [30e-12, 40e-12, 60e-12], "rise", VDD, 10e-12)
    assert origin == pytest.approx(10e-12)
    assert pairs[1] == pytest.approx((37.5e-12, 0.0))


@pytest.mark.parametrize("volts, times, words", [
    ([0.12, 0.6, 1.08], [0.0, -10e-12, 20e-12], "do not follow"),
    ([0.12, 0.6, 1.08], [20e-12, 0.0, -10e-12], "do not follow"),
    ([0.0, 0.6, 1.08], [-10e-12, 0.0, 20e-12], "strictly between"),
    ([0.12, 0.6], [-10e-12, 0.0, 20e-12], "cannot be played"),
])
def test_garbled_waveform_fails(volts, times, words):
    with pytest.raises(measure.MeasureError, match=words):
        playback.pwl_pairs(volts, times, "rise", VDD, 10e-12)


# the figure and its verdict

def result(group, model, reference):
    return playback.Result(group, "combinational", "rise", "fixture load, first slew interval", 20e-12, 3e-15,
                           "none", reference, model, 0.0, 0.0)


@pytest.mark.parametrize("reference, model, passes", [
    (100e-12, 105e-12, True), (100e-12, 105.01e-12, False), (100e-12, 94.99e-12, False),
    (30e-12, 32e-12, True), (30e-12, 32.01e-12, False), (30e-12, 27.99e-12, False),
])
def test_bound_is_five_percent_or_two_picoseconds(reference, model, passes):
    assert (result("g", model, reference).ratio <= 1 + 1e-9) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_and_missed_groups_in_both_orders(order):
    found = [result("a", 104e-12, 100e-12), result("a", 112e-12, 100e-12), result("a", 107e-12, 100e-12),
             result("b", 101e-12, 100e-12), result("c", 90e-12, 100e-12)][::order]
    assert playback.worst(found).model == pytest.approx(112e-12)
    missed = playback.missed_groups(found)
    assert sorted(missed) == ["a", "c"]
    assert missed["a"].model == pytest.approx(112e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_default_group_meets_its_largest_slew_state_in_both_orders(order):
    xor = cells.load_cells()["sg13g2_xor2_1"]
    states = [arc for arc in cells.combinational_arcs(xor) if arc.pin == "B" and arc.output_edge == "rise"][::order]
    # B to X rise at 225.8 ps and 8.467 fF: the written slews rank A high first, the nets behind the cell A low
    written = {state: {0: 98.25e-12, 1: 105.71e-12}[dict(state.side)["A"]] for state in states}
    behind = {state: {0: 109.75e-12, 1: 104.99e-12}[dict(state.side)["A"]] for state in states}
    [chosen] = playback.reference_states(states, written, behind)
    assert dict(chosen.side) == {"A": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_default_group_of_a_state_left_out_meets_the_widest_net(order):
    xor = cells.load_cells()["sg13g2_xor2_1"]
    states = [arc for arc in cells.combinational_arcs(xor) if arc.pin == "B" and arc.output_edge == "rise"][::order]
    written = {state: {0: 98.25e-12, 1: None}[dict(state.side)["A"]] for state in states}
    behind = {state: {0: 109.75e-12, 1: 104.99e-12}[dict(state.side)["A"]] for state in states}
    [chosen] = playback.reference_states(states, written, behind)
    assert dict(chosen.side) == {"A": 0}


def test_nothing_to_judge_fails():
    with pytest.raises(library.CheckError):
        playback.worst([])


def test_left_out_row_names_the_group_corner_and_error():
    row = playback.left_out_row(result("sg13g2_inv_1/A-Y/none/rise", 69.29e-12, 80.66e-12), CORNER)
    key, reason = row.split(None, 1)
    assert key == "opal-drift:left-out-ecsm:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C"
    assert reason.startswith("playback: receiver delay 2.82 times its bound")
    assert "69.29 ps from the written waveform against 80.66 ps" in reason


# written files read back

@pytest.fixture(scope="module")
def buffer(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("playback")
    setup, (cell,) = runs.make_setup(CORNER, build, [BUFFER])
    runner = spice.Runner(build, jobs=2, quiet=True)
    return setup, cell, runner, build


def copy_of(tmp_path, name=BUFFER):
    path = tmp_path / f"{name}.lib"
    shutil.copy(WAVEFORMS if name == BUFFER else BASELINE / f"{name}.lib", path)
    return path


def edit_waveforms(path, edge, change):
    """Apply change to the (index_1, values) text of every ECSM group in the edge's transition table."""
    text = path.read_text()
    start = text.index(f"{edge}_transition (")
    end = text.index("\n        }", start)
    block = re.sub(r'(index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);)',
                   lambda match: change(match[0], match[2], match[3]), text[start:end])
    path.write_text(text[:start] + block + text[end:])


def swap_first_times(whole, volts, times):
    first, second, *rest = times.split(", ")
    return whole.replace(times, ", ".join([second, first] + rest))


@pytest.mark.parametrize("garble, words", [
    (lambda whole, volts, times: whole.replace(volts, ", ".join(reversed(volts.split(", ")))), "do not rise"),
    (lambda whole, volts, times: re.sub(r"values \(.*\);", "", whole), "lacks its index_1 or its values"),
    (swap_first_times, "times that do not follow a fall edge"),
])
def test_garbled_waveform_group_fails_playback_naming_the_arc(buffer, tmp_path, garble, words):
    setup, cell, runner, _ = buffer
    path = copy_of(tmp_path)
    edit_waveforms(path, "fall", garble)
    with pytest.raises(library.CheckError, match=f"{BUFFER} A default fall: .*{words}"):
        playback.play_cell(runner, setup, cell, path)


@pytest.fixture(scope="module")
def buffer_played(buffer):
    setup, cell, runner, _ = buffer
    return playback.play_cell(runner, setup, cell, WAVEFORMS)


def test_written_buffer_passes_at_every_point(buffer_played):
    results, skipped, bare = buffer_played
    assert skipped == [] and bare == []
    assert len(results) == 12
    assert {result.group for result in results} == {f"{BUFFER}/A-X/none/rise", f"{BUFFER}/A-X/none/fall"}
    assert playback.worst(results).ratio <= 1
    # the arrival at the receiver's output from the input's 50 % crossing, timed from the waveform's own origin
    for found in results:
        assert measure.error_ratio(found.model_arrival, found.reference_arrival) <= 1, found


def test_group_written_without_waveforms_is_not_played(buffer, tmp_path):
    setup, cell, runner, _ = buffer
    path = copy_of(tmp_path)
    text = path.read_text()
    head, rise = text.split("rise_transition", 1)
    rise, tail = rise.split("fall_transition", 1) if "fall_transition" in rise else (rise, "")
    rise = re.sub(r"\n {10}ecsm_waveform \(\d+\) \{\n[^}]*\n {10}\}", "", rise)
    path.write_text(head + "rise_transition" + rise + ("fall_transition" + tail if tail else ""))
    results, skipped, bare = playback.play_cell(runner, setup, cell, path)
    assert bare == [f"{BUFFER}/A-X/none/rise"] and skipped == []
    assert {result.group for result in results} == {f"{BUFFER}/A-X/none/fall"}


def test_default_group_meets_the_state_its_written_slews_name(kit_environment, tmp_path, monkeypatch):
    """The sg13g2_xor2_1 written at commit 08489e4, with its waveforms: each point of a default group is played
    into the receiver of the state whose written slew is the largest there, found here by hand from the states'
    slew tables."""
    xor = "sg13g2_xor2_1"
    setup, (cell,) = runs.make_setup(CORNER, tmp_path, [xor])
    path = WAVEFORMS.parent / f"{xor}_waveforms.lib"
    entries = {library.view_of(cell, entry, path).name: entry
               for entry in library.read_tables(path, setup.header.time_scale, setup.header.cap_scale)}

    def reference(runner, setup, cell, requests, label=""):
        return {arc: {point: {"slew": 100e-12, "receiver_span": 50e-12} for point in points}
                for arc, points, _ in requests}

    rendered = []

    def render(setup, cell, name, points):
        rendered.append((name, points))
        return "", []

    class Runner:
        def run_all(self, decks, label=""):
            return []

    monkeypatch.setattr(playback, "run_fixtures", reference)
    monkeypatch.setattr(decks, "render_playback", render)
    playback.play_cell(Runner(), setup, cell, path)

    def largest(states, quantity, slew, load):
        values = [measure.bilinear(entries[state.name]["slews"], entries[state.name]["loads"],
                                   entries[state.name][quantity], slew, load) for state in states]
        return states[values.index(max(values))]

    groups = {f"{group.name} model": group for group in cells.default_groups(cells.combinational_arcs(cell))}
    defaults = [(name, point) for name, points in rendered if name in groups for point in points]
    assert len(defaults) == 12
    disagree = 0
    for name, point in defaults:
        states = groups[name].states
        _, slew, load = point["where"]
        assert point["state"] == largest(states, "slew", slew, load), (name, point["where"])
        disagree += largest(states, "delay", slew, load) != point["state"]
    # the written delays would name the other state at some of these points
    assert disagree > 0


def stretch(whole, volts, times):
    values = [float(value) for value in times.split(", ")]
    middle = values[decks.ECSM_LEVELS.index(50)]
    stretched = ", ".join(f"{middle + 1.3 * (value - middle):.6g}" for value in values)
    return whole.replace(times, stretched)


def test_waveform_stretched_about_its_middle_fails_playback(buffer, buffer_played, tmp_path):
    setup, cell, runner, _ = buffer
    path = copy_of(tmp_path)
    edit_waveforms(path, "rise", stretch)
    results, _, _ = playback.play_cell(runner, setup, cell, path)
    missed = playback.missed_groups(results)
    assert list(missed) == [f"{BUFFER}/A-X/none/rise"]
    # the other edge's waveforms are untouched, and so are its figures
    before = {(r.group, r.slew, r.load): r.model for r in buffer_played[0]}
    for found in results:
        if found.edge == "fall":
            assert found.model == pytest.approx(before[(found.group, found.slew, found.load)], abs=1e-15)


# markers and crossings of a run

def fixture_job(buffer, points):
    setup, cell, _, _ = buffer
    arc = [arc for arc in cells.combinational_arcs(cell) if arc.output_edge == "rise"][0]
    return setup, playback.fixture_jobs(setup, cell, [(arc, points, 2e-15)])[0]


@pytest.mark.parametrize("markers, values, words", [
    ([], {}, "point 0 did not cross after .* retries \\(no marker\\)"),
    ([("point", 0, "done 2 tries 4 step 1e-12")], {}, "point 0 did not cross after .* retries \\(done 2 tries 4"),
    ([("point", 0, "done 3 tries 0 step 1e-12")], {}, "point 0: the source never crossed its threshold"),
    ([("point", 0, "done 1 tries 0 step 1e-12"), ("point", 2, "done 1 tries 0 step 1e-12")], {},
     "point 1 did not cross"),
    ([("point", index, "done 1 tries 0 step 1e-12") for index in range(2)], {}, "point 0: no crossing p0_tin"),
    ([("point", index, "done 1 tries 0 step 1e-12") for index in range(2)],
     {"p0_tin": -1.0, "p0_tsrc": 1e-11}, "point 0: no crossing p0_tin"),
    ([("point", index, "done 1 tries 0 step 1e-12") for index in range(2)],
     {"p0_tin": 2e-11, "p0_tsrc": 1e-11}, "point 0: no crossing p0_t"),
])
def test_failed_or_missing_points_of_a_run_fail_naming_the_point(buffer, markers, values, words):
    setup, job = fixture_job(buffer, [(20e-12, 5e-15), (60e-12, 5e-15)])
    with pytest.raises(spice.SpiceError, match=f"{re.escape(job['name'])}.*{words}"):
        playback.read_fixture(setup, job, {"markers": markers, "values": values})


# second calculations

FINE_STEP = 0.05e-12
RAMP_SHARE = 0.6


def chain(corner, folder, pwl, stop, cut=False, extra=0.0):
    """Fixed-step run of a source into two copies of the one-input buffer, behind the cell under test or not."""
    run_deck(folder, "chain_reference.sp.j2", section=corner.section, netlist=kit.kit_path("netlist"),
             temp=corner.temp, vdd=corner.vdd, pwl=" ".join(f"{float(time)!r} {float(volts)!r}" for time, volts in pwl),
             cut=cut, cell=BUFFER, extra=extra, step=FINE_STEP, stop=stop)
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    times, source, net, received = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    assert times[-1] == pytest.approx(stop)
    half = corner.vdd / 2
    return {"source": crossing(times, source, half, "rise"), "net": crossing(times, net, half, "rise"),
            "receiver": crossing(times, received, half, "rise")}


def test_played_back_receiver_delay_against_a_hand_ramp(buffer, tmp_path):
    """A written waveform played back, and a straight ramp with its 50 % time and 20 to 80 % span.

    A buffer's waveform into a large load is close to a ramp in its middle, so the two receiver
    delays are near; a factor of 2 or the wrong edge would be far off.
    """
    setup, cell, runner, _ = buffer
    corner = setup.corner
    entry = [entry for entry in library.read_tables(WAVEFORMS, setup.header.time_scale,
                                                    setup.header.cap_scale) if entry["edge"] == "rise"][0]
    slew, load = entry["slews"][2], entry["loads"][4]
    volts, times = library.waveform_at(entry, slew, load)
    middle, low, high = (times[decks.ECSM_LEVELS.index(share)] for share in (50, 20, 80))
    receiver = decks.receiver_arc(cell, library.view_of(cell, entry), "rise")
    pairs, origin = playback.pwl_pairs(volts, times, "rise", corner.vdd, decks.EDGE_START)
    text, _ = decks.render_playback(setup, cell, "hand", [{
        "label": "hand", "receiver": receiver, "pwl": pairs, "span": times[-1] - times[0],
        "receiver_span": 1e-9}])
    values = runner.run_all([("hand", text)])[0]["values"]
    played = values["p0_r50"] - values["p0_t50"]

    # by hand: a ramp whose full swing takes the 20 to 80 % span over 0.6, centred on the 50 % time
    full = (high - low) / RAMP_SHARE
    centre = origin + middle
    ramp = [(0.0, 0.0), (centre - full / 2, 0.0), (centre + full / 2, corner.vdd)]
    found = chain(corner, tmp_path, ramp, centre + full / 2 + 500e-12)
    by_hand = found["receiver"] - found["net"]
    assert found["net"] == pytest.approx(centre, abs=0.1e-12)
    assert played == pytest.approx(by_hand, rel=0.06), f"{played * 1e12:.2f} ps against {by_hand * 1e12:.2f} ps"


def test_reference_receiver_delay_matches_fine_step(buffer, tmp_path):
    """The playback reference's receiver delay and arrival against a fixed fine step of the same chain."""
    setup, cell, runner, _ = buffer
    corner = setup.corner
    arc = [arc for arc in cells.combinational_arcs(cell) if arc.output_edge == "rise"][0]
    pin_load = library.pin_capacitance(WAVEFORMS, "A", "rise") * setup.header.cap_scale
    slew, load = 96.6e-12, pin_load + 10e-15
    found = playback.run_fixtures(runner, setup, cell, [(arc, [(slew, load)], pin_load)])[arc][(slew, load)]
    start = decks.EDGE_START
    ramp = [(0.0, 0.0), (start, 0.0), (start + slew / RAMP_SHARE, corner.vdd)]
    fine = chain(corner, tmp_path, ramp, 1e-9, cut=True, extra=10e-15)
    tolerance = max(0.01 * (fine["receiver"] - fine["net"]), 0.3e-12)
    assert found["receiver"] == pytest.approx(fine["receiver"] - fine["net"], abs=tolerance)
    assert found["arrival"] == pytest.approx(fine["receiver"] - fine["source"], abs=tolerance)
    assert found["delay"] == pytest.approx(fine["net"] - fine["source"], abs=tolerance)


# the fixture of both three-state arcs, each with its driver copy (design review R5)

@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_disable"])
def test_three_state_fixture_runs_with_a_high(kit_environment, tmp_path, timing_type):
    setup, (cell,) = runs.make_setup(CORNER, tmp_path, ["sg13g2_ebufn_2"])
    runner = spice.Runner(tmp_path, jobs=2, quiet=True)
    written = BASELINE / "sg13g2_ebufn_2.lib"
    setup.pin_loads[cell.name] = {edge: value * setup.header.cap_scale
                                  for edge, value in library.written_pin_loads(written, cell).items()}
    arc = [arc for arc in cells.three_state_arcs(cell) if arc.timing_type == timing_type and dict(arc.side) == {"A": 1}][0]
    edge = arc.output_edge
    pin_load = library.pin_capacitance(written, "A", edge) * setup.header.cap_scale
    load = pin_load + setup.own_load(cell, edge) + 5e-15
    found = playback.run_fixtures(runner, setup, cell, [(arc, [(50e-12, load)], pin_load)], driver=50e-12)
    measured = found[arc][(50e-12, load)]
    assert 0 < measured["delay"] < 2e-9
    if not arc.released:
        assert 0 < measured["receiver"] < measured["arrival"]
