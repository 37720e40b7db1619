import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opaldrift import cells, decks, kit, sensitivity, supply
from opaldrift.runs import make_setup
from opaldrift.spice import Runner
from test_simulation import crossing, run_deck

CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"

# synthetic device: I = K (VGS - VT)^alpha above VT, nothing below
ALPHA, VT, K = 1.3, 0.4, 5e-4
TOP = 1.2
STEP = 0.005


def synthetic(alpha=ALPHA, vt=VT, k=K, top=TOP):
    volts = np.round(np.arange(0.0, top + STEP / 2, STEP), 6)
    return volts, k * np.clip(volts - vt, 0.0, None) ** alpha


def lines_of(volts, amps):
    return [f"{float(volt)!r} {float(amp)!r}" for volt, amp in zip(volts, amps)]


# the fit

def test_fit_recovers_known_alpha_vt_and_k():
    volts, amps = sensitivity.parse_sweep(lines_of(*synthetic()), "synthetic")
    fit = sensitivity.fit_alpha(volts, amps, TOP)
    assert fit.alpha == pytest.approx(ALPHA, rel=0.01)
    assert fit.vt == pytest.approx(VT, rel=0.01)
    assert fit.k == pytest.approx(K, rel=0.01)
    assert fit.residual < 1e-3
    # the range starts 0.1 V above the fitted VT
    assert fit.points == round((TOP - VT - sensitivity.FIT_MARGIN) / STEP) + 1


def test_fit_recovers_a_second_device():
    volts, amps = synthetic(alpha=1.8, vt=0.3, k=2e-4)
    fit = sensitivity.fit_alpha(volts, amps, TOP)
    assert (fit.alpha, fit.vt, fit.k) == pytest.approx((1.8, 0.3, 2e-4), rel=0.01)


def test_two_point_estimate_recovers_known_alpha_and_vt():
    alpha, vt = sensitivity.two_point(*synthetic(), TOP)
    assert alpha == pytest.approx(ALPHA, rel=0.01)
    assert vt == pytest.approx(VT, rel=0.01)


def test_two_point_estimate_by_hand():
    """alpha from the two currents by hand, with the VT that the estimate returns."""
    volts, amps = synthetic(alpha=1.6, vt=0.35)
    alpha, vt = sensitivity.two_point(volts, amps, TOP)
    full, half = amps[-1], np.interp(TOP / 2, volts, amps)
    assert alpha == pytest.approx(math.log(full / half) / math.log((TOP - vt) / (TOP / 2 - vt)), rel=1e-9)
    assert (alpha, vt) == pytest.approx((1.6, 0.35), rel=0.01)


def test_noisy_sweep_fails_the_fit():
    volts, amps = synthetic()
    amps = amps.copy()
    middle = int(np.searchsorted(volts, 0.9))
    amps[middle] = amps[middle - 1] * 0.98
    with pytest.raises(supply.SensitivityError, match="does not rise with the gate voltage at 0.900 V"):
        sensitivity.fit_alpha(volts, amps, TOP)


def test_fit_on_the_bound_of_alpha_fails():
    volts, amps = synthetic(alpha=3.4, vt=0.2)
    with pytest.raises(supply.SensitivityError, match="bound of alpha"):
        sensitivity.fit_alpha(volts, amps, TOP)


@pytest.mark.parametrize("garble, words", [
    (lambda lines: lines[:40] + ["0.2 nan"] + lines[41:], "point 40 is not a number"),
    (lambda lines: lines[:100] + ["0.5 -1e-6"] + lines[101:], "point 100 has a current of the wrong sign"),
    (lambda lines: lines[:120] + lines[121:], "a row is missing"),
    (lambda lines: lines[:10] + ["0.05"] + lines[11:], "point 10 reads '0.05'"),
    (lambda lines: lines[:2], "2 points"),
])
def test_garbled_sweep_fails_with_a_message(garble, words):
    with pytest.raises(supply.SensitivityError, match=words):
        sensitivity.parse_sweep(garble(lines_of(*synthetic())), "garbled sweep")


def test_two_point_estimate_refuses_currents_that_do_not_rise():
    volts, amps = synthetic()
    with pytest.raises(supply.SensitivityError, match="do not rise"):
        sensitivity.two_point(volts, amps[::-1], TOP)


# the closed form and the cascade

def test_closed_form_by_hand():
    # x = 1.2 / 0.4 = 3: -((1.3 - 1) 3 + 2) / (3 - 1) = -2.9 / 2
    assert supply.closed_form(1.3, 0.4, 1.2) == pytest.approx(-1.45, abs=1e-12)
    # a step input: -((1.3 - 1) 3 + 1) / (3 - 1) = -1.9 / 2
    assert supply.closed_form(1.3, 0.4, 1.2, step_input=True) == pytest.approx(-0.95, abs=1e-12)


def test_closed_form_without_overdrive_fails():
    with pytest.raises(supply.SensitivityError, match="no overdrive"):
        supply.closed_form(1.3, 1.2, 1.2)


def test_cascade_of_unequal_stages_in_both_orders():
    first, second = (1e-12, -1.0), (3e-12, -2.0)
    # (1 x -1 + 3 x -2) / 4
    assert supply.cascade([first, second]) == pytest.approx(-1.75, abs=1e-12)
    assert supply.cascade([second, first]) == pytest.approx(-1.75, abs=1e-12)


def test_cascade_without_a_stage_fails():
    with pytest.raises(supply.SensitivityError, match="no stage delay"):
        supply.cascade([])


def test_central_difference_by_hand():
    # (9 - 11) / (2 x 0.05 x 10)
    assert supply.simulated([11e-12, 10e-12, 9e-12], 0.05) == pytest.approx(-2.0, abs=1e-9)
    with pytest.raises(supply.SensitivityError, match="delay of"):
        supply.simulated([11e-12, 0.0, 9e-12], 0.05)


def test_model_error_is_predicted_less_simulated_over_simulated():
    result = sensitivity.ArcResult("c", "a", "rise", {0.05: -2.0, 0.10: -2.1}, -2.5, 1, 1e-11, 2, True)
    assert result.error == pytest.approx(-0.25)


# the range rule

def test_step_just_past_the_models_range_is_refused():
    vdd = (supply.MAX_VDS + 0.001) / 1.05
    fits, reason = supply.in_range(vdd, 0.05)
    assert not fits
    assert "1.5010 V passes the 1.5 V" in reason and "cornerMOSlv.lib" in reason
    levels, allowed, refused = supply.supplies(vdd)
    assert allowed == [] and set(refused) == {0.05, 0.10}
    assert levels == [vdd]


def test_step_just_inside_the_models_range_runs():
    vdd = (supply.MAX_VDS - 0.001) / 1.05
    assert supply.in_range(vdd, 0.05) == (True, "")
    levels, allowed, refused = supply.supplies(vdd)
    assert allowed == [0.05] and list(refused) == [0.10]
    assert levels == pytest.approx([vdd, vdd * 0.95, vdd * 1.05])


@pytest.mark.parametrize("corner, runs", [("tt_1p20V_25C", 2), ("ss_1p35V_125C", 2), ("tt_1p50V_25C", 0),
                                          ("ff_1p65V_m40C", 0)])
def test_corners_outside_the_range(kit_environment, corner, runs):
    _, allowed, _ = supply.supplies(kit.get_corner(corner).vdd)
    assert len(allowed) == runs


# stages

def test_gate_nodes_of_a_flat_cell():
    cell = SimpleNamespace(name="opal_staged")
    assert sensitivity.gate_nodes(CASES / "staged_cell.sp", cell) == ["n1"]


def test_gate_nodes_of_a_hierarchical_cell_fail():
    cell = SimpleNamespace(name="sg13g2_buf_8")
    with pytest.raises(supply.SensitivityError, match="calls x1, which is not one of the kit's devices"):
        sensitivity.gate_nodes(CASES / "buf_two_stages.sp", cell)


def test_gate_nodes_of_kit_cells(kit_environment):
    table = cells.load_cells()
    netlist = kit.kit_path("netlist")
    assert sensitivity.gate_nodes(netlist, table["sg13g2_inv_1"]) == []
    assert sensitivity.gate_nodes(netlist, table["sg13g2_buf_8"]) == ["net1"]


def test_gate_nodes_of_a_missing_cell_fail():
    with pytest.raises(supply.SensitivityError, match="no subcircuit nokit_cell"):
        sensitivity.gate_nodes(CASES / "staged_cell.sp", SimpleNamespace(name="nokit_cell"))


@pytest.mark.parametrize("order", [1, -1])
def test_stages_split_the_delay_at_internal_crossings(order):
    arc = SimpleNamespace(output_edge="fall")
    # one node falls at 14 ps and one rises at 18 ps; a crossing before the input and one after the output
    internal = [(14e-12, True), (18e-12, False), (5e-12, True), (40e-12, False)][::order]
    found = sensitivity.stages({"start": 10e-12, "delay": 20e-12, "internal": internal}, arc)
    assert found == [(pytest.approx(4e-12), "nmos"), (pytest.approx(4e-12), "pmos"), (pytest.approx(12e-12), "nmos")]


def test_one_stage_takes_the_output_edge():
    found = sensitivity.stages({"start": 0.0, "delay": 7e-12, "internal": []}, SimpleNamespace(output_edge="rise"))
    assert found == [(7e-12, "pmos")]


# a second simulation

def test_simulated_sensitivity_against_three_plain_decks(kit_environment, tmp_path):
    """S(0.05) of sg13g2_inv_1 A-Y rising, from the study and from three fixed-step chains by hand with the same
    shaping copies."""
    setup, (cell,) = make_setup(CORNER, tmp_path / "build", ["sg13g2_inv_1"])
    arc = [arc for arc in sensitivity.driven_arcs(cell) if arc.output_edge == "rise"][0]
    # the rise is pulled by the pMOS alone: -((1.6 - 1) 1.2 / 0.45 + 2) / (1.2 / 0.45 - 1) = -3.6 / (5 / 3) = -2.16,
    # where the nMOS fit would give -((1.3 - 1) 3 + 2) / 2 = -1.45
    fits = {"nmos": sensitivity.Fit(1.3, 0.4, 1e-4, 0.0, 10, 1.2), "pmos": sensitivity.Fit(1.6, 0.45, 1e-4, 0.0, 10, 1.2)}
    runner = Runner(tmp_path / "build", jobs=1, quiet=True)
    (result,), refused, runs = sensitivity.study(runner, setup, [(cell, arc)], fits)
    # five supplies with no copy, one and two, and the third copy because one and two differ by 8 %
    assert refused == {} and runs == 20
    assert result.settled and result.copies == 3
    assert result.stage_count == 1
    assert result.predicted == pytest.approx(-2.16, abs=1e-9)

    corner = setup.corner
    ramp = decks.ramp_time(setup.header, "rise", supply.DRIVER_SLEW)
    delays = []
    for name, vdd in (("low", corner.vdd * 0.95), ("middle", corner.vdd), ("high", corner.vdd * 1.05)):
        folder = tmp_path / name
        run_deck(folder, "sensitivity_chain.sp.j2", section=corner.section, netlist=kit.kit_path("netlist"),
                 temp=corner.temp, vdd=vdd, start=10e-12, ramp=ramp, cell=cell.name, step=0.05e-12, stop=700e-12,
                 shapers=result.copies, first=vdd if result.copies % 2 else 0.0, last=0.0 if result.copies % 2 else vdd)
        wave = np.loadtxt(folder / "wave.txt", skiprows=1)
        times, net_in, net_out = wave[:, 0], wave[:, 1], wave[:, 2]
        delays.append(crossing(times, net_out, vdd / 2, "rise") - crossing(times, net_in, vdd / 2, "fall"))
    by_hand = (delays[2] - delays[0]) / (2 * 0.05 * delays[1])
    assert result.delay == pytest.approx(delays[1], rel=0.005)
    assert result.steps[0.05] == pytest.approx(by_hand, rel=0.005), f"{result.steps[0.05]:.4f} against {by_hand:.4f}"


# shaping copies

def recorded():
    record = json.loads((CASES / "sensitivity_copies_inv_1.json").read_text())
    vdd, delays = record["vdd"], record["delays"]
    return {int(copies): {h: supply.simulated([found[f"{vdd * (1 - h):.4f}"], found[f"{vdd:.4f}"],
                                               found[f"{vdd * (1 + h):.4f}"]], h) for h in supply.STEPS}
            for copies, found in delays.items()}


def test_recorded_inverter_settles_at_three_copies():
    figures = recorded()
    assert abs(figures[2][0.05] - figures[1][0.05]) > 0.01 * abs(figures[2][0.05])
    assert sensitivity.settle({count: figures[count] for count in (1, 2)}) == (2, False)
    assert sensitivity.settle({count: figures[count] for count in (1, 2, 3)}) == (3, True)
    # the ideal ramp straight into the driver stands apart from every settled figure
    assert figures[0][0.05] == pytest.approx(-1.537, abs=0.001)
    assert figures[3][0.05] == pytest.approx(-2.057, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("moved, settled", [(0.0199, True), (0.0201, False)])
def test_one_percent_just_inside_and_past(sign, moved, settled):
    figures = {1: {0.05: -2.0 + sign * moved, 0.10: -2.1}, 2: {0.05: -2.0, 0.10: -2.1}}
    assert sensitivity.settle(figures) == (2, settled)
    # a step that moves as much decides alike, with the other step still
    figures = {1: {0.05: -2.0, 0.10: -2.1 + sign * moved * 2.1 / 2.0}, 2: {0.05: -2.0, 0.10: -2.1}}
    assert sensitivity.settle(figures) == (2, settled)


def test_an_arc_that_moves_at_three_copies_stands_on_the_pending_list():
    figures = {1: {0.05: -1.8}, 2: {0.05: -2.0}, 3: {0.05: -2.0203}}
    assert sensitivity.settle(figures) == (3, False)
    result = sensitivity.ArcResult("tt_1p20V_25C", "sg13g2_inv_1/A-Y/none/rise", "rise", figures[3], -2.4, 1, 26e-12,
                                   3, False, -1.5, figures)
    row = sensitivity.source_row(result, "tt_1p20V_25C")
    assert row.startswith("opal-drift:sensitivity:source:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C  S(0.05) still moves "
                          "by more than 1 % with the copies that feed its driver (1 copy -1.800, 2 copies -2.000, "
                          "3 copies -2.020)")
    assert sensitivity.unlisted_sources([result], "tt_1p20V_25C", []) == [row]
    listed = [(1, row.split(None, 1)[0], "a listed row")]
    assert sensitivity.unlisted_sources([result], "tt_1p20V_25C", listed) == []
    other = [(1, "opal-drift:sensitivity:source:sg13g2_inv_1/A-Y/none/rise/ss_1p08V_125C", "another corner")]
    assert sensitivity.unlisted_sources([result], "tt_1p20V_25C", other) == [row]
    lines = sensitivity.table_lines([result], {}, {}, {}, "tt_1p20V_25C")
    assert any("is not settled (marked !)" in line for line in lines)
    assert not any("model error over" in line for line in lines)


@pytest.mark.parametrize("garble", ["no marker", "failed point", "no crossing"])
def test_a_garbled_or_missing_fixture_run_fails_naming_the_arc(kit_environment, tmp_path, garble):
    setup, (cell,) = make_setup(CORNER, tmp_path / "build", ["sg13g2_inv_1"])
    arc = sensitivity.driven_arcs(cell)[0]

    class Broken:
        def run_all(self, decks_, label=""):
            markers = {"no marker": [], "failed point": [("point", 0, "done 2 tries 3 step 1e-12")],
                       "no crossing": [("point", 0, "done 1 tries 0 step 1e-12")]}[garble]
            return [{"markers": markers, "values": {}} for _ in decks_]

    fits = {"nmos": sensitivity.Fit(1.3, 0.4, 1e-4, 0.0, 10, 1.2), "pmos": sensitivity.Fit(1.6, 0.45, 1e-4, 0.0, 10, 1.2)}
    with pytest.raises(supply.SensitivityError, match=f"{arc.name} at 1.2 V with 0 shaping copies"):
        sensitivity.study(Broken(), setup, [(cell, arc)], fits)


def test_closed_form_against_the_delay_it_comes_from():
    """The closed forms are the logarithmic slopes of T = (alpha + 1) C VDD^2 / (4 K (VDD - VT)^(alpha + 1))
    and, for a step, of T = C VDD / (2 K (VDD - VT)^alpha), taken here by a fine central difference."""
    alpha, vt, vdd, h = 1.7, 0.35, 1.2, 1e-5
    ramp = lambda v: (alpha + 1) * v ** 2 / (4 * (v - vt) ** (alpha + 1))
    step = lambda v: v / (2 * (v - vt) ** alpha)
    for delay, step_input in ((ramp, False), (step, True)):
        slope = (delay(vdd * (1 + h)) - delay(vdd * (1 - h))) / (2 * h * delay(vdd))
        assert supply.closed_form(alpha, vt, vdd, step_input) == pytest.approx(slope, rel=1e-6)


# the report

def refused_at(corner):
    return supply.supplies(kit.get_corner(corner).vdd)[2]


def test_corner_outside_the_range_is_reported_as_refused_never_as_zero(kit_environment):
    refused = refused_at("ff_1p65V_m40C")
    arc = SimpleNamespace(name="sg13g2_inv_1/A-Y/none/rise")
    rows = sensitivity.report_rows([], refused, [(None, arc)], "ff_1p65V_m40C")
    assert rows[0][:12] == ["ff_1p65V_m40C", arc.name, "refused", "refused", "", "", "refused", "none", "none", "",
                            "", ""]
    assert "step 0.05 refused: VDD(1+h) = 1.7325 V passes the 1.5 V" in rows[0][-1]
    fits = {"nmos": sensitivity.Fit(1.3, 0.4, 1e-4, 0.01, 100, 1.5)}
    lines = sensitivity.table_lines([], refused, fits, {}, "ff_1p65V_m40C")
    assert any("no S at ff_1p65V_m40C: the corner lies outside the models' range" in line for line in lines)
    assert not any(line.lstrip().startswith("arc ") for line in lines)


def test_report_row_of_a_measured_arc():
    arc = SimpleNamespace(name="a/A-Y/none/fall")
    result = sensitivity.ArcResult("c", arc.name, "fall", {0.05: -2.0, 0.10: -2.2}, -2.5, 2, 12.5e-12, 2, True, -1.6,
                                   {1: {0.05: -1.99}, 2: {0.05: -2.0}})
    (row,) = sensitivity.report_rows([result], {}, [(None, arc)], "c")
    assert row == ["c", arc.name, "-2.0000", "-2.2000", 2, "yes", "-1.6000", "-2.5000", "-0.2500", 2, "12.50",
                   "1: -1.9900; 2: -2.0000", ""]
