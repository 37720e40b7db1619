import math
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opaldrift import devices, drift, kit
from opaldrift.devices import DeviceError
from opaldrift.spice import Runner

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def table(name, bench):
    return devices.read_data(case(name), bench, name)


# fT and fmax

def test_transit_frequency_of_a_single_pole_h21():
    beta, transit = 500.0, 300e9
    frequency = devices.FREQUENCY
    h21 = beta / (1 + 1j * beta * frequency / transit)
    expected = frequency * beta / math.sqrt(1 + (beta * frequency / transit) ** 2)
    found = devices.transit_frequency(1e-3, 1e-3 * h21)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(transit, rel=1e-3)


def test_two_port_at_one_point_against_a_hand_calculation():
    y11, y21 = 2e-3 + 1e-2j, 8e-2 - 2e-2j
    y12, y22 = -2e-4 - 2e-3j, 5e-4 + 4e-3j
    # |h21|^2 = (0.08^2 + 0.02^2) / (0.002^2 + 0.01^2)
    transit = 40e9 * math.sqrt(0.0068 / 1.04e-4)
    # |y21 - y12|^2 = 0.0802^2 + 0.018^2, 4 (2e-3 * 5e-4 + 2e-4 * 8e-2) = 6.8e-5
    oscillation = 40e9 * math.sqrt(0.00675604 / 6.8e-5)
    assert devices.transit_frequency(y11, y21) == pytest.approx(transit, rel=1e-9)
    assert devices.max_oscillation_frequency(y11, y12, y21, y22) == pytest.approx(oscillation, rel=1e-9)
    assert transit == pytest.approx(323.44e9, rel=1e-4)
    assert oscillation == pytest.approx(398.70e9, rel=1e-4)
    # the collector port's parameters give an h21 below one
    assert devices.transit_frequency(y22, y12) < transit / 10


def test_rf_figures_peak_over_vbe():
    figures, curves = devices.rf_figures(table("hbt_rf_dc.data", "rf"), table("hbt_rf.data", "rf"))
    assert figures["ft_npn13g2"] == pytest.approx(350, rel=1e-9)
    assert figures["ft_npn13g2l"] == pytest.approx(280, rel=1e-9)
    assert figures["ft_npn13g2v"] == pytest.approx(110, rel=1e-9)
    # y11 = y22 = 1 mS and y12 = 0 make U = (y21 / 2 mS)^2
    assert figures["fmax_npn13g2"] == pytest.approx(175, rel=1e-9)
    assert len(curves["npn13g2"]["ic"]) == 5


def test_swapped_ports_change_ft_and_leave_fmax():
    y11, y21, y12, y22 = 2e-3 + 1e-2j, 8e-2 - 2e-2j, -2e-4 - 2e-3j, 5e-4 + 4e-3j
    assert devices.max_oscillation_frequency(y22, y21, y12, y11) == pytest.approx(
        devices.max_oscillation_frequency(y11, y12, y21, y22), rel=1e-12)
    assert devices.transit_frequency(y22, y12) != pytest.approx(devices.transit_frequency(y11, y21), rel=0.5)


# peaks

VBE = np.array([0.80, 0.85, 0.90, 0.95, 1.00])


@pytest.mark.parametrize("values, index", [
    ([1.0, 5.0, 4.0, 3.0, 2.0], 1),
    ([2.0, 3.0, 4.0, 5.0, 1.0], 3),
    ([1.0, 2.0, 5.0, 4.9, 3.0], 2),
    ([3.0, 4.9, 5.0, 2.0, 1.0], 2),
])
def test_peak_next_to_either_end_in_both_orders(values, index):
    assert devices.peak(values, VBE, "rf", "fT") == index


@pytest.mark.parametrize("values", [[5.0, 4.0, 3.0, 2.0, 1.0], [1.0, 2.0, 3.0, 4.0, 5.0]])
def test_peak_at_an_end_of_the_sweep_fails(values):
    with pytest.raises(DeviceError, match=r"bench rf: fT is greatest at the end of the sweep"):
        devices.peak(values, VBE, "rf", "fT")


def test_peak_that_is_not_a_number_fails():
    with pytest.raises(DeviceError, match=r"bench rf: fmax is not a number at VBE = 0.9"):
        devices.peak([1.0, 2.0, math.nan, 2.0, 1.0], VBE, "rf", "fmax")


# early voltage

def test_early_voltage_of_a_line_by_hand_leaves_out_the_points_past_the_window():
    figures, _ = devices.early_figures(table("hbt_early.data", "early"))
    assert figures["va_npn13g2"] == pytest.approx(180, rel=1e-9)
    assert figures["va_npn13g2l"] == pytest.approx(250, rel=1e-9)
    assert figures["va_npn13g2v"] == pytest.approx(120, rel=1e-9)


def test_early_voltage_just_past_the_window_is_not_used():
    vce = [0.699, 0.7, 0.8, 0.9, 1.0, 1.1, 1.101]
    ic = [2e-8 * (v + 180) for v in vce]
    ic[0] *= 3
    ic[-1] *= 3
    assert devices.early_voltage(vce, ic) == pytest.approx(180, rel=1e-9)


def test_early_sweep_short_of_the_window_fails():
    with pytest.raises(DeviceError, match=r"bench early: the VCE sweep of npn13g2 does not cover 0.7 to 1.1 V"):
        devices.early_figures(table("hbt_early_short.data", "early"))


def test_early_current_that_falls_fails():
    vce = [0.7, 0.8, 0.9, 1.0, 1.1]
    with pytest.raises(DeviceError, match=r"bench early: IC of npn13g2 does not rise with VCE"):
        devices.early_voltage(vce, [3e-6 - 1e-8 * v for v in vce], device="npn13g2")


# gummel

def test_gummel_figures_at_07_volt():
    figures, curves = devices.gummel_figures(table("hbt_gummel.data", "gummel"))
    assert figures["beta_npn13g2"] == pytest.approx(600, rel=1e-9)
    assert figures["ic07_npn13g2"] == pytest.approx(3.6, rel=1e-9)
    assert figures["beta_npn13g2l"] == pytest.approx(500, rel=1e-9)
    assert figures["beta_npn13g2v"] == pytest.approx(400, rel=1e-9)
    assert figures["ic07_npn13g2v"] == pytest.approx(5.2, rel=1e-9)
    assert len(curves["npn13g2v"]["vbe"]) == 3


# missing and garbled outputs

@pytest.mark.parametrize("bench, files, message", [
    ("rf", {"rf_dc.data": "hbt_rf_dc.data", "rf.data": "hbt_rf_no_points.data"}, r"bench rf: rf.data holds no points"),
    ("rf", {"rf_dc.data": "hbt_rf_dc_negative.data", "rf.data": "hbt_rf.data"},
     r"bench rf: IC of npn13g2 is not positive"),
    ("rf", {"rf_dc.data": "hbt_rf_dc.data"}, r"bench rf: no rf.data"),
    ("gummel", {"gummel.data": "hbt_gummel_negative.data"}, r"bench gummel: IB of npn13g2 is not positive"),
    ("gummel", {"gummel.data": "hbt_gummel_no_point.data"}, r"bench gummel: gummel.data has no point at VBE = 0.7 V"),
    ("early", {"early.data": "hbt_early_not_a_number.data"},
     r"bench early: early.data line 4 holds a value that is not a number"),
])
def test_garbled_bench_output_fails_with_the_bench_named(bench, files, message):
    texts = {name: case(source) for name, source in files.items()}
    with pytest.raises(DeviceError, match=message):
        devices.measure(bench, texts)


def test_a_column_that_the_extraction_needs_is_missing():
    text = case("hbt_rf.data").replace("y21_npn13g2v", "y21_other")
    with pytest.raises(DeviceError, match=r"bench rf: rf.data has no column y21_npn13g2v"):
        devices.measure("rf", {"rf_dc.data": case("hbt_rf_dc.data"), "rf.data": text})


def test_appended_points_out_of_order_fail():
    blocks = case("hbt_rf_dc.data").splitlines()
    text = "\n".join(blocks + blocks[:2]) + "\n"
    with pytest.raises(DeviceError, match=r"bench rf: the VBE points do not rise"):
        devices.measure("rf", {"rf_dc.data": text, "rf.data": case("hbt_rf.data")})


def test_post_script_prints_the_figures(tmp_path, capsys):
    shutil.copy(CASES / "hbt_rf.data", tmp_path / "rf.data")
    shutil.copy(CASES / "hbt_rf_dc.data", tmp_path / "rf_dc.data")
    assert devices.main(["rf", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ft_npn13g2 = 350" in lines
    assert "fmax_npn13g2v = 55" in lines


def test_post_script_without_output_fails_with_the_bench_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert devices.main(["early"]) == 1
    assert "bench early: no early.data" in capsys.readouterr().err


def test_figure_that_is_not_a_number_is_not_printed():
    with pytest.raises(DeviceError, match=r"bench rf: ft_npn13g2 is not a number"):
        devices.figure_lines("rf", {"ft_npn13g2": math.nan})


# breakdown

# npn13G2 over its 0.063 um2: JC = 0.3 and 0.75 mA/um2 are 18.9 and 47.25 uA
LOW, HIGH = 18.9e-6, 47.25e-6


def line(currents, intercept=1.6, slope=800.0):
    return [intercept + slope * current for current in currents]


def text(header, rows):
    return "\n".join([" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n"


def bvceo_text(currents):
    return text(["i-sweep", "ic", "vce"], [[current, current, vce] for current, vce in zip(currents, line(currents))])


def breakdown_files(**changed):
    """The written files of a breakdown bench, each BVCEO on the line VCE = 1.6 V + 800 ohm IC, and no BVCBO or
    BVEBO."""
    files = {}
    for device, area in devices.EMITTER_AREA.items():
        currents = [density * 1e-3 * area for density in (0.27, 0.3, 0.45, 0.6, 0.75, 0.78)]
        files[f"bvceo_{device}.data"] = bvceo_text(currents)
    for name, swept, current in (("bvcbo", "vcb", "ic"), ("bvebo", "veb", "ie")):
        header = ["v-sweep", swept] + [f"{current}_{device}" for device in devices.DEVICES]
        files[f"{name}.data"] = text(header, [[1.0, 1.0, 1e-12, 1e-12, 1e-12], [5.0, 5.0, 3e-11, 2e-12, 2e-12]])
    files.update(changed)
    return files


def test_bvceo_of_a_line_by_hand():
    # 800 ohm times 18.9, 30 and 47.25 uA above 1.6 V
    vce = [1.61512, 1.624, 1.6378]
    assert devices.collector_emitter_breakdown([LOW, 30e-6, HIGH], vce, "npn13g2") == pytest.approx(1.6, rel=1e-9)


def test_bvceo_of_every_device_from_the_written_files():
    found, _ = devices.measure("breakdown", breakdown_files())
    for device in devices.DEVICES:
        assert found[f"bvceo_{device}"].voltage == pytest.approx(1.6, rel=1e-9)
    assert found["bvcbo_npn13g2"].voltage is None
    assert found["bvebo_npn13g2v"].voltage is None


@pytest.mark.parametrize("point, used", [
    (LOW * (1 - 1e-8), False), (LOW * (1 + 1e-8), True), (HIGH * (1 + 1e-8), False), (HIGH * (1 - 1e-8), True),
])
def test_bvceo_point_just_past_the_window_is_not_used_and_just_inside_is(point, used):
    currents = sorted([LOW, 30e-6, HIGH, point])
    vce = line(currents)
    vce[currents.index(point)] += 0.01
    found = devices.collector_emitter_breakdown(currents, vce, "npn13g2")
    assert (found != pytest.approx(1.6, abs=1e-4)) == used


@pytest.mark.parametrize("currents", [
    [LOW * (1 + 1e-8), 30e-6, HIGH, 50e-6],
    [17e-6, LOW, 30e-6, HIGH * (1 - 1e-8)],
])
def test_bvceo_sweep_short_of_the_window_fails(currents):
    with pytest.raises(DeviceError, match=r"bench breakdown: the IC sweep of npn13g2 does not cover JC = 0.3 to "
                                          r"0.75 mA/um2 \(18.9 to 47.25 uA over 0.063 um2\)"):
        devices.collector_emitter_breakdown(currents, line(currents), "npn13g2")


def test_bvceo_file_short_of_the_window_fails_with_the_bench_named():
    short = bvceo_text([40e-6, 60e-6, 80e-6, 90e-6, 95e-6])
    with pytest.raises(DeviceError, match=r"bench breakdown: the IC sweep of npn13g2v does not cover JC = 0.3 to "
                                          r"0.75 mA/um2 \(36 to 90 uA over 0.12 um2\)"):
        devices.measure("breakdown", breakdown_files(**{"bvceo_npn13g2v.data": short}))


def test_bvceo_needs_three_points_in_the_window():
    currents = [17e-6, LOW, HIGH, 50e-6]
    with pytest.raises(DeviceError, match=r"bench breakdown: the IC sweep of npn13g2 has 2 points in the JC window"):
        devices.collector_emitter_breakdown(currents, line(currents), "npn13g2")
    currents = [17e-6, LOW, 30e-6, HIGH, 50e-6]
    assert devices.collector_emitter_breakdown(currents, line(currents), "npn13g2") == pytest.approx(1.6, rel=1e-9)


def test_bvceo_of_a_falling_vce_fails():
    currents = [LOW, 30e-6, HIGH]
    with pytest.raises(DeviceError, match=r"bench breakdown: VCE of npn13g2 does not rise with IC over the JC window"):
        devices.collector_emitter_breakdown(currents, line(currents, slope=-800.0), "npn13g2")


@pytest.mark.parametrize("quantity, index", [("VCE", 1), ("IC", 1), ("VCE", 2)])
def test_bvceo_of_a_value_that_is_not_a_number_fails(quantity, index):
    currents = [LOW, 30e-6, HIGH]
    vce = line(currents)
    (vce if quantity == "VCE" else currents)[index] = math.nan
    with pytest.raises(DeviceError, match=rf"bench breakdown: {quantity} of npn13g2 is not a number"):
        devices.collector_emitter_breakdown(currents, vce, "npn13g2")


def test_bvceo_just_below_zero_fails_and_just_above_does_not():
    currents = [LOW, 30e-6, HIGH]
    assert devices.collector_emitter_breakdown(currents, line(currents, 1e-3), "npn13g2") == pytest.approx(1e-3)
    with pytest.raises(DeviceError, match=r"bench breakdown: the line through VCE of npn13g2 gives a BVCEO of "
                                          r"-0.001 V"):
        devices.collector_emitter_breakdown(currents, line(currents, -1e-3), "npn13g2")


def test_bvceo_currents_out_of_order_fail():
    currents = [LOW, HIGH, 30e-6]
    with pytest.raises(DeviceError, match=r"bench breakdown: the IC of npn13g2 points do not rise"):
        devices.collector_emitter_breakdown(currents, line(currents), "npn13g2")


@pytest.mark.parametrize("files, message", [
    ({"bvceo_npn13g2v.data": None}, r"bench breakdown: no bvceo_npn13g2v.data"),
    ({"bvceo_npn13g2l.data": "i-sweep ic vce\n2.1e-05 2.1e-05 nan\n"},
     r"bench breakdown: bvceo_npn13g2l.data line 2 holds a value that is not a number"),
    ({"bvceo_npn13g2.data": "i-sweep ic\n2.1e-05 2.1e-05\n"}, r"bench breakdown: bvceo_npn13g2.data has no column vce"),
])
def test_garbled_breakdown_output_fails_with_the_bench_named(files, message):
    with pytest.raises(DeviceError, match=message):
        devices.measure("breakdown", breakdown_files(**files))


def test_breakdown_voltage_interpolates_in_log_current():
    found = devices.breakdown_voltage([1.4, 1.5, 1.6, 1.7], [1e-10, 1e-8, 1e-4, 1e-3], "breakdown", "BVCBO", 1e-6)
    assert found.voltage == pytest.approx(1.55, rel=1e-12)


def test_breakdown_takes_the_first_crossing():
    found = devices.breakdown_voltage([1.0, 1.1, 1.2, 1.3], [1e-9, 1e-5, 1e-9, 1e-3], "breakdown", "BVCBO", 1e-6)
    assert found.voltage == pytest.approx(1.075, rel=1e-12)


def test_breakdown_never_reached_reports_the_largest_current():
    found = devices.breakdown_voltage([1.0, 5.0, 10.0], [1e-12, 3e-11, 2e-11], "breakdown", "BVCBO", 1e-7)
    assert found.voltage is None
    assert found.largest == pytest.approx(3e-11)
    assert found.swept_to == 10.0


def test_bvcbo_current_just_below_its_criterion_is_not_reached_and_just_past_is():
    voltage = [1.0, 1.1, 1.2]
    criterion = devices.CRITERIA["bvcbo"]
    assert criterion == 1e-7
    assert devices.breakdown_voltage(voltage, [1e-9, 1e-8, 0.999e-7], "breakdown", "BVCBO", criterion).voltage is None
    found = devices.breakdown_voltage(voltage, [1e-9, 1e-8, 1.001e-7], "breakdown", "BVCBO", criterion)
    assert found.voltage == pytest.approx(1.2, abs=1e-4)


def test_breakdown_past_the_criterion_at_the_start_fails():
    with pytest.raises(DeviceError, match=r"bench breakdown: BVCBO passes 1e-07 A at the start of the sweep"):
        devices.breakdown_voltage([1.0, 1.1], [2e-7, 1e-5], "breakdown", "BVCBO", 1e-7)


@pytest.mark.parametrize("order", [1, -1])
def test_breakdown_lines_give_the_largest_current_and_the_least_voltage_in_both_orders(order):
    missed = [devices.Breakdown(None, 3e-11, 10.0), devices.Breakdown(None, 2e-11, 8.0)][::order]
    breakdowns = {"bvceo_npn13g2": devices.Breakdown(1.60286), "bvcbo_npn13g2": missed[0],
                  "bvcbo_npn13g2l": missed[1], "bvebo_npn13g2": devices.Breakdown(4.25, 2e-6, 5.0)}
    lines = devices.breakdown_lines(breakdowns)
    assert lines[0].startswith("BVCEO from the line of VCE against IC over JC = 0.3 to 0.75 mA/um2")
    assert "  bvceo_npn13g2      1.603 V" in lines
    assert "BVCBO at ICB = 0.1 uA, one device (Nx = 1)" in lines
    assert lines[lines.index("BVCBO at ICB = 0.1 uA, one device (Nx = 1)") + 1].endswith(
        "the current reaches at most 3e-11 A up to 8 V")
    assert "BVEBO at IEB = 1 uA, one device (Nx = 1)" in lines
    assert "  bvebo_npn13g2      4.250 V" in lines


# model sections and kits

def test_unknown_model_section_lists_the_known_ones():
    with pytest.raises(DeviceError, match=r"unknown model section 'hbt_nom'; known sections: hbt_typ, hbt_bcs, hbt_wcs"):
        devices.check_section("hbt_nom")


def test_unknown_kit_lists_the_known_ones():
    with pytest.raises(kit.KitError, match=r"unknown kit 'nokit'; known kits: ihp-sg13g2"):
        devices.check_section("hbt_typ", kit_name="nokit")


def test_drift_configuration_with_an_unknown_section_fails():
    with pytest.raises(drift.DriftError, match=r"known sections: hbt_typ, hbt_bcs, hbt_wcs"):
        drift.parse_spec("hbt=hbt_nom", "tt_1p20V_25C")


def test_drift_configuration_of_a_device_joins_only_options():
    spec = drift.parse_spec("hbt=hbt_bcs,reltol=1e-5", "tt_1p20V_25C")
    assert (spec.kind, spec.section, spec.options) == ("devices", "hbt_bcs", {"reltol": "1e-5"})
    with pytest.raises(drift.DriftError, match=r"hbt= joins only with reltol and method"):
        drift.parse_spec("hbt=hbt_typ,corner=tt_1p20V_25C", "tt_1p20V_25C")


def test_device_configuration_against_a_cell_configuration_fails():
    arguments = SimpleNamespace(reference="hbt=hbt_typ", candidate="default", corner="tt_1p20V_25C", build="build",
                                jobs=1, check=True)
    with pytest.raises(drift.DriftError, match=r"a device configuration \(hbt=\) compares only with another"):
        drift.run_diff(arguments)


def test_limits_name_every_figure_that_a_bench_prints():
    rows, temperatures = devices.read_limits()
    assert temperatures == {"hbt_typ": 27.0, "hbt_bcs": 27.0, "hbt_wcs": 27.0}
    printed = {f"{bench}.{kind}_{device}" for bench, kinds in (("gummel", ("beta", "ic07")), ("early", ("va",)),
                                                                ("rf", ("ft", "fmax"))) for kind in kinds
               for device in devices.DEVICES}
    assert set(rows) == printed


def test_a_limit_that_no_bench_measures_fails():
    rows, _ = devices.read_limits()
    figures = {figure: 1.0 for figure in rows if figure != "rf.fmax_npn13g2v"}
    with pytest.raises(DeviceError, match=r"limits.toml: no bench measures rf.fmax_npn13g2v"):
        devices.check_measured(figures, rows, devices.LIMITS)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(DeviceError, match=r"no limits file"):
        devices.read_limits(tmp_path / "none.toml")


# drift of device figures

def test_drift_just_past_one_percent_is_out_and_just_inside_is_not():
    changes = devices.compare_figures({"rf.ft_npn13g2": 300.0, "gummel.beta_npn13g2": 700.0},
                                      {"rf.ft_npn13g2": 303.0001, "gummel.beta_npn13g2": 706.9999})
    shares = {change.figure: change for change in changes}
    assert shares["rf.ft_npn13g2"].out
    assert not shares["gummel.beta_npn13g2"].out
    assert shares["gummel.beta_npn13g2"].share == pytest.approx(6.9999 / 7.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [((2.0, 5.0), "early.va_npn13g2"), ((5.0, 2.0), "rf.ft_npn13g2")])
def test_drift_worst_first_in_both_orders(first, second):
    reference = {"rf.ft_npn13g2": 100.0, "early.va_npn13g2": 100.0}
    candidate = {"rf.ft_npn13g2": 100.0 + first[0], "early.va_npn13g2": 100.0 + first[1]}
    changes = devices.compare_figures(reference, candidate)
    assert changes[0].figure == second
    assert [change.figure for change in changes] == [second, ({"rf.ft_npn13g2", "early.va_npn13g2"} - {second}).pop()]


def test_drift_figure_on_one_side_only_comes_first():
    changes = devices.compare_figures({"rf.ft_npn13g2": 100.0, "breakdown.bvceo_npn13g2": 1.5},
                                      {"rf.ft_npn13g2": 150.0})
    assert changes[0].figure == "breakdown.bvceo_npn13g2"
    assert changes[0].structural and changes[0].out


# the benches in ngspice

# each figure to the last digit that the separate run gave
@pytest.mark.parametrize("section, current, gain", [
    ("hbt_typ", (3.687, 0.0005), (722.1, 0.05)),
    ("hbt_bcs", (4.65, 0.005), (1347, 0.5)),
    ("hbt_wcs", (2.73, 0.005), (403, 0.5)),
])
def test_gummel_bench_gives_the_figures_of_a_separate_run(tmp_path, kit_environment, section, current, gain):
    _, temperatures = devices.read_limits()
    runner = Runner(tmp_path, jobs=1, quiet=True)
    figures, _, _ = devices.measure_section(section, runner, temperatures, benches=("gummel",))
    assert figures["gummel.ic07_npn13g2"] == pytest.approx(current[0], abs=current[1])
    assert figures["gummel.beta_npn13g2"] == pytest.approx(gain[0], abs=gain[1])
    assert runner.counts["time_points"] == 0


def test_rf_bench_peaks_where_a_separate_run_did(tmp_path, kit_environment):
    _, temperatures = devices.read_limits()
    runner = Runner(tmp_path, jobs=1, quiet=True)
    figures, curves, _ = devices.measure_section("hbt_typ", runner, temperatures, benches=("rf",))
    assert figures["rf.ft_npn13g2"] == pytest.approx(353, rel=0.005)
    curve = curves["rf"]["npn13g2"]
    assert curve["vbe"][np.argmax(curve["ft"])] == pytest.approx(0.94, abs=0.005)


def test_bvceo_agrees_with_a_voltage_forced_collector(tmp_path, kit_environment):
    _, temperatures = devices.read_limits()
    runner = Runner(tmp_path, jobs=1, quiet=True)
    figures, _, breakdowns = devices.measure_section("hbt_typ", runner, temperatures, benches=("breakdown",))
    assert all(breakdowns[f"{kind}_{device}"].voltage is None for kind in ("bvcbo", "bvebo")
               for device in devices.DEVICES)

    # the collector voltage swept, base open, and VCE read off at the bench's forced currents
    deck = ("forced collector voltage\n.lib cornerHBT.lib hbt_typ\n.temp 27\nvc c 0 0\nx c b 0 0 npn13G2 Nx=1\n"
            ".control\nset num_threads=1\nset numdgt=12\nset wr_vecnames\nset wr_singlescale\n"
            "dc vc 1.6 1.66 0.5m\nlet vce = v(c)\nlet ic = -i(vc)\nwrdata forced.data vce ic\n"
            "rusage accept traniter\necho \"opal deck end\"\nquit\n.endc\n.end\n")
    swept = devices.read_data(runner.run("forced", deck, ("forced.data",))["files"]["forced.data"], "forced", "forced")
    assert np.all(np.diff(swept["ic"]) > 0)
    currents = 0.063e-3 * np.linspace(0.3, 0.75, 16)
    assert swept["ic"][0] < currents[0] and swept["ic"][-1] > currents[-1]
    slope, intercept = np.polyfit(currents, np.interp(currents, swept["ic"], swept["vce"]), 1)
    assert slope > 0
    assert figures["breakdown.bvceo_npn13g2"] == pytest.approx(intercept, rel=0.01)


def test_runner_keeps_the_files_a_deck_writes_and_fails_on_a_missing_one(tmp_path, kit_environment):
    runner = Runner(tmp_path, jobs=1, quiet=True)
    deck = ("files\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nset wr_vecnames\nwrdata out.data v(a)\n"
            "rusage accept traniter\necho \"opal deck end\"\nquit\n.endc\n.end\n")
    result = runner.run("files", deck, outputs=("out.data",))
    assert "v(a)" in result["files"]["out.data"]
    with pytest.raises(Exception, match=r"files: ngspice wrote no other.data"):
        runner.run("files", deck + "* another\n", outputs=("other.data",))


# the planted extraction fault

def test_rf_fault_says_so_and_applies_to_a_copy(tmp_path):
    config = tomllib.loads((ROOT / "signoff" / "sg13g2_hbt.toml").read_text())
    (entry,) = config["fault"]
    assert entry["fails"] == "spec:ft_npn13g2"
    patch = ROOT / entry["patch"]
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "opaldrift", tmp_path / "opaldrift")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert '("22", "12", "21", "11")' in (tmp_path / "opaldrift" / "devices.py").read_text()
