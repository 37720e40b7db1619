import math
from types import SimpleNamespace

import numpy as np
import pytest

from opaldrift import cells, ring, sensitivity, supply
from opaldrift.runs import make_setup
from opaldrift.playback import run_fixtures
from opaldrift.spice import Runner

CORNER = "tt_1p20V_25C"
VDD = 1.2
PERIOD = 500e-12


def rising(times, volts, level):
    """Every rising crossing of level, linear between samples, found here apart from the product's code."""
    found = []
    for index in range(len(times) - 1):
        if volts[index] < level <= volts[index + 1]:
            share = (level - volts[index]) / (volts[index + 1] - volts[index])
            found.append(times[index] + share * (times[index + 1] - times[index]))
    return found


def waveform(periods=12, startup=100e-12):
    """A node that swings rail to rail with a known period after a start-up whose phase lag dies away
    within the first two periods."""
    times = np.linspace(0.0, periods * PERIOD, periods * 2000 + 1)
    lag = 3.0 * np.exp(-times / startup)
    volts = VDD / 2 * (1 + np.sin(2 * math.pi * times / PERIOD + lag))
    return times, volts


def test_period_of_a_synthetic_waveform_with_a_start_up():
    times, volts = waveform()
    rises = rising(times, volts, VDD / 2)
    # the start-up moves the first crossings, and the periods kept do not see it
    assert rises[1] - rises[0] != pytest.approx(PERIOD, rel=1e-3)
    found = ring.period(rises, "synthetic")
    assert found.period == pytest.approx(PERIOD, rel=1e-4)
    assert found.periods == ring.MEASURED


def test_flat_waveform_does_not_oscillate():
    times = np.linspace(0, 5e-9, 1000)
    rises = rising(times, np.full_like(times, VDD), VDD / 2)
    with pytest.raises(ring.RingError, match="does not oscillate \\(0 rising crossings\\)"):
        ring.period(rises, "flat")


def test_one_crossing_does_not_oscillate():
    with pytest.raises(ring.RingError, match="does not oscillate \\(1 rising crossings\\)"):
        ring.period([3e-10], "one edge")


def test_too_few_periods_fail():
    times, volts = waveform(periods=ring.SKIPPED + ring.MEASURED - 1)
    with pytest.raises(ring.TooFewPeriods, match="fewer than"):
        ring.period(rising(times, volts, VDD / 2), "short run")


def test_unsettled_ring_fails():
    # each period 1 % longer than the last
    rises = np.cumsum([PERIOD * 1.01 ** number for number in range(ring.SKIPPED + ring.MEASURED + 2)])
    with pytest.raises(ring.RingError, match="has not settled"):
        ring.period(rises, "slowing ring")


def test_periods_just_inside_and_past_the_settling_limit():
    base = np.arange(ring.SKIPPED + ring.MEASURED + 1) * PERIOD
    inside, past = base.copy(), base.copy()
    # stretch one measured period so that it differs from the mean by just under and just over the limit
    share = ring.SETTLED * ring.MEASURED / (ring.MEASURED - 1)
    inside[ring.SKIPPED + 1:] += 0.99 * share * PERIOD
    past[ring.SKIPPED + 1:] += 1.01 * share * PERIOD
    assert ring.period(inside, "inside").spread < ring.SETTLED
    with pytest.raises(ring.RingError, match="has not settled"):
        ring.period(past, "past")


def test_series_stops_at_the_first_crossing_not_reached():
    values = {"u0_1": 1.0, "u0_2": 2.0, "u0_4": 4.0}
    assert list(ring.series(values, "u0")) == [1.0, 2.0]
    assert list(ring.series(values, "d0")) == []


def test_stage_rise_and_fall_of_a_synthetic_run():
    """Node 0 rises every 580 ps and falls half a period later; node 1 falls 20 ps after each rise of node 0
    and rises 30 ps after each fall, passing 20 % 8 ps before its mid-rail and 80 % 8 ps after."""
    period, fall, rise = 580e-12, 20e-12, 30e-12
    ups = [100e-12 + number * period for number in range(10)]
    downs = [up + period / 2 for up in ups]
    crossings = {"u0": ups, "d0": downs, "d1": [up + fall for up in ups], "u1": [down + rise for down in downs]}
    crossings["l1"] = [time - 8e-12 for time in crossings["u1"]]
    crossings["h1"] = [time + 8e-12 for time in crossings["u1"]]
    values = {f"{name}_{number}": time for name, times in crossings.items() for number, time in enumerate(times, 1)}
    run = ring.measure_run({"values": values}, VDD, "synthetic", stages=11)
    assert run.period == pytest.approx(period, rel=1e-12)
    assert run.stage == pytest.approx(period / 22, rel=1e-12)
    assert run.rise == pytest.approx(rise, rel=1e-9)
    assert run.fall == pytest.approx(fall, rel=1e-9)
    assert run.slew == pytest.approx(16e-12, rel=1e-9)


@pytest.mark.parametrize("values", [[-2.0, -2.2, -1.9], [-1.9, -2.2, -2.0]])
def test_spread_of_unequal_values_in_both_orders(values):
    # (2.2 - 1.9) / 2.0333
    assert ring.spread(values) == pytest.approx(0.3 / (6.1 / 3), rel=1e-12)


def test_spread_needs_two_values_of_one_sign():
    with pytest.raises(ring.RingError, match="two values"):
        ring.spread([-2.0])
    with pytest.raises(ring.RingError, match="both signs"):
        ring.spread([-2.0, 0.1])


def test_predicted_weights_each_device_by_the_delay_it_pulls():
    fits = {"nmos": sensitivity.Fit(1.3, 0.4, 1e-4, 0.0, 10, 1.2), "pmos": sensitivity.Fit(1.5, 0.4, 1e-4, 0.0, 10, 1.2)}
    run = ring.RingRun(1.2, 0.0, 0.0, rise=30e-12, fall=10e-12, slew=0.0)
    # nMOS: -((0.3) 3 + 2) / 2 = -1.45; pMOS: -((0.5) 3 + 2) / 2 = -1.75; (10 x -1.45 + 30 x -1.75) / 40
    assert ring.predicted(run, fits, 1.2) == pytest.approx(-1.675, abs=1e-12)


def test_ring_needs_an_odd_count(kit_environment, tmp_path):
    setup, _ = make_setup(CORNER, tmp_path, ["sg13g2_inv_1"])
    with pytest.raises(ring.RingError, match="odd count"):
        ring.render(setup, ring.ring_cell("sg13g2_inv_1"), VDD, stages=10)


def test_ring_cell_must_be_an_inverter_of_the_kit(kit_environment):
    with pytest.raises(ring.RingError, match="no subcircuit nokit_inv_1"):
        ring.ring_cell("nokit_inv_1")
    with pytest.raises(ring.RingError, match="not an inverter"):
        ring.ring_cell("sg13g2_nand2_1")


def test_sweep_points_run_from_one_and_a_half_vt_to_the_models_range():
    fits = {"nmos": sensitivity.Fit(2.0, 0.30, 1e-4, 0.0, 10, 1.2), "pmos": sensitivity.Fit(2.0, 0.36, 1e-4, 0.0, 10, 1.2)}
    vt, points = ring.sweep_points(fits, 1.2)
    assert vt == pytest.approx(0.33)
    assert points[0] == pytest.approx(1.5 * 0.33)
    assert points[-1] * 1.05 == pytest.approx(supply.MAX_VDS)
    fits = {device: sensitivity.Fit(2.0, 1.0, 1e-4, 0.0, 10, 1.2) for device in fits}
    with pytest.raises(ring.RingError, match="lies above"):
        ring.sweep_points(fits, 1.2)


@pytest.fixture(scope="module")
def ring_at_tt(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("ring") / "build"
    setup, (cell,) = make_setup(CORNER, build, ["sg13g2_inv_1"])
    runner = Runner(build, jobs=1, quiet=True)
    inverter = ring.ring_cell("sg13g2_inv_1")
    ringed = ring.ring_setup(setup, [inverter], build)
    run = ring.run_ring(runner, ringed, inverter, [setup.vdd])[round(setup.vdd, 9)]
    return setup, cell, runner, run


def fixture_delay(runner, setup, cell, slew, driver):
    delays = []
    for arc in cells.combinational_arcs(cell):
        found = run_fixtures(runner, setup, cell, [(arc, [(slew, 0.0)], 0.0)], driver=driver)[arc][(slew, 0.0)]
        delays.append(found["delay"])
    return sum(delays) / len(delays)


def test_ring_stage_delay_against_the_fixture(ring_at_tt):
    """The ring's stage delay and sg13g2_inv_1's mean rise and fall delay in the paper's fixture,
    whose driver copy takes a ramp of the ring's own 20 to 80 % slew, so that the cell under test
    sees an edge made by an equal stage. Counting the period once per stage in place of twice would
    double the ring's figure."""
    setup, cell, runner, run = ring_at_tt
    assert run.stage == pytest.approx((run.rise + run.fall) / 2, rel=0.01)
    fixture = fixture_delay(runner, setup, cell, run.slew, driver=run.slew)
    assert run.stage == pytest.approx(fixture, rel=0.10), f"{run.stage * 1e12:.2f} ps against {fixture * 1e12:.2f} ps"


@pytest.mark.xfail(reason="listed miss: a bare ramp of the ring's 20 to 80 % slew into the cell under test gave "
                          "23.97 ps against the ring's 26.39 ps (10.1 %); the ramp and the ring's edge share only their 20 to 80 % span",
                   strict=True, raises=AssertionError)
def test_ring_stage_delay_against_a_bare_ramp(ring_at_tt):
    """The same comparison with the ramp straight into the cell under test, no driver copy."""
    setup, cell, runner, run = ring_at_tt
    fixture = fixture_delay(runner, setup, cell, run.slew, driver=None)
    assert run.stage == pytest.approx(fixture, rel=0.10), f"{run.stage * 1e12:.2f} ps against {fixture * 1e12:.2f} ps"


class StillRunner:
    """A runner whose rings never cross mid-rail, counting the runs it is given."""

    def __init__(self):
        self.stops = []

    def run_all(self, decks, label=""):
        for _, text in decks:
            self.stops.append(float(text.split("tran ", 1)[1].split()[1]))
        return [{"values": {}, "markers": [], "counts": {}} for _ in decks]


def test_ring_that_never_oscillates_fails_after_its_doublings(kit_environment, tmp_path):
    setup, _ = make_setup(CORNER, tmp_path, ["sg13g2_inv_1"])
    runner = StillRunner()
    with pytest.raises(ring.RingError, match=f"after {ring.DOUBLINGS} doublings of the run: .*does not oscillate "
                                             f"\\(0 rising crossings\\)"):
        ring.run_ring(runner, setup, ring.ring_cell("sg13g2_inv_1"), [VDD])
    assert len(runner.stops) == ring.DOUBLINGS + 1
    assert runner.stops[-1] == pytest.approx(runner.stops[0] * 2 ** ring.DOUBLINGS, rel=1e-5)


def test_load_on_every_stage_of_the_fixture(kit_environment, tmp_path):
    """Design review R13: the capacitor goes on the output of every copy, driver included."""
    from opaldrift import decks
    setup, (cell,) = make_setup(CORNER, tmp_path, ["sg13g2_nand2_1"])
    arc = cells.combinational_arcs(cell)[0]
    text = decks.render_fixture(setup, cell, arc, [(100e-12, 0.0)], 0.0, driver=100e-12, stage_load=16e-15)[0]
    loads = sorted(line.split()[1] for line in text.splitlines() if line.startswith("cstage_"))
    assert loads == ["end", "in", "net", "rcv"]
    assert all(line.split()[3] == "1.6e-14" for line in text.splitlines() if line.startswith("cstage_"))
    plain = decks.render_fixture(setup, cell, arc, [(100e-12, 0.0)], 0.0, driver=100e-12)[0]
    assert "cstage_" not in plain


def test_the_ring_row_fits_the_report_columns():
    from opaldrift import sensitivity, supply
    result = SimpleNamespace(steps={0.05: -2.074, 0.10: -2.146}, predicted=-2.572, error=0.24, stage=26.39e-12)
    row = ring.ring_row(result, {}, "tt_1p20V_25C")
    assert len(row) == len(sensitivity.COLUMNS)
    named = dict(zip(sensitivity.COLUMNS, row))
    assert named["S(0.05)"] == "-2.0740" and named["predicted S"] == "-2.5720" and named["model error"] == "0.2400"
    assert named["delay_ps"] == "26.39" and named["source-bound S(0.05)"] == ""
    refused = ring.ring_row(None, {0.05: "past 1.5 V"}, "ff_1p65V_m40C")
    assert len(refused) == len(sensitivity.COLUMNS) and refused[-1] == "step 0.05 refused: past 1.5 V"
