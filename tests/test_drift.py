import re
import shutil
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from opaldrift import drift

ROOT = Path(__file__).resolve().parent.parent
BASELINE = ROOT / "results" / "baseline" / "tt_1p20V_25C"
FAULTS = ROOT / "tests" / "faults"
BUFFER = "sg13g2_buf_8"
# the first row of the buffer's rise delay table, in ns, and the value that a test moves
FIRST_RISE_ROW = '"0.0443656, 0.0653256, 0.0821865, 0.114734, 0.157886, 0.22903, 0.348022, 0.546252, 0.876572"'


# configurations

def test_configurations_read():
    assert drift.parse_spec("default", "tt_1p20V_25C").kind == "simulated"
    spec = drift.parse_spec("reltol=1e-3,method=gear", "tt_1p20V_25C")
    assert spec.options == {"reltol": "1e-3", "method": "gear"}
    assert "reltol=1e-3" in spec.options_text() and "method=gear" in spec.options_text()
    assert "trtol=0.005" in spec.options_text()
    assert drift.parse_spec(f"lib={BASELINE}", "tt_1p20V_25C").folder == BASELINE


@pytest.mark.parametrize("text, words", [
    ("", "empty configuration"),
    ("reltol", "not KEY=VALUE"),
    ("reltol=", "has no value"),
    ("reltol=-1", "not a positive number"),
    ("method=euler", "neither trap nor gear"),
    ("nokit=1", "unknown key 'nokit'"),
    ("lib=nokit_folder", "no folder nokit_folder"),
    (f"lib={BASELINE},reltol=1e-3", "lib= stands alone"),
    ("netlist=nokit.patch", "no patch nokit.patch"),
])
def test_bad_configurations_fail(text, words):
    with pytest.raises(drift.DriftError, match=re.escape(words)):
        drift.parse_spec(text, "tt_1p20V_25C")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="holds no .lib file"):
        drift.parse_spec(f"lib={tmp_path}", "tt_1p20V_25C")


def test_garbled_file_fails(tmp_path):
    (tmp_path / f"{BUFFER}.lib").write_text((BASELINE / f"{BUFFER}.lib").read_text()[:4000])
    with pytest.raises(drift.DriftError, match=BUFFER):
        drift.read_library(tmp_path)


def test_missing_cell_fails():
    with pytest.raises(drift.DriftError, match="no written file of nokit_cell"):
        drift.read_library(BASELINE, ["nokit_cell"])


# tolerances

def row_of(reference, candidate):
    return drift.compare_tables("g", "delay", np.array([[reference]]), np.array([[candidate]]),
                                [((0, 0), (0, 0), 1e-11, 1e-15)])


def moved_row(reference, candidate):
    """The row of two grid points at one slew, the second one's candidate moved."""
    return drift.compare_tables("g", "delay", np.array([[reference, reference]]), np.array([[reference, candidate]]),
                                [((0, 0), (0, 0), 1e-11, 1e-15), ((0, 1), (0, 1), 1e-11, 2e-15)])


@pytest.mark.parametrize("reference, allowed", [(100e-12, 1e-12), (10e-12, 0.5e-12)])
def test_delay_and_slew_tolerance_just_inside_and_past(reference, allowed):
    assert not moved_row(reference, reference + 0.999 * allowed).out
    assert moved_row(reference, reference + 1.001 * allowed).out
    assert moved_row(reference, reference - 1.001 * allowed).out
    row = moved_row(reference, reference + 1.001 * allowed)
    assert row.tolerance == pytest.approx(allowed)
    assert row.where == "slew 10.0 ps, load 2.000 fF"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_table_point_in_both_orders(order):
    # 10 ps everywhere, moved by 0.2, 0.6 and 1.5 ps: 0.4, 1.2 and 3.0 of the 0.5 ps floor
    reference = np.array([[10e-12, 10e-12, 10e-12]])
    candidate = np.array([[10.2e-12, 10.6e-12, 11.5e-12]])
    points = [((0, j), (0, j), 1e-11, (j + 1) * 1e-15) for j in range(3)][::order]
    row = drift.compare_tables("g", "delay", reference, candidate, points)
    assert row.share == pytest.approx(3.0)
    assert row.drift == pytest.approx(1.5e-12)
    assert row.where == "slew 10.0 ps, load 3.000 fF"


LEVELS = (5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95)


def waveform_group(times):
    return [(np.array([level / 100 for level in LEVELS]), np.array(times))]


def ramp_times(span):
    """Crossing times of a straight edge whose 10 to 90 % span is span, from 1 ps at 5 %."""
    return [1e-12 + span * (level - 5) / 80 for level in LEVELS]


TWO_POINTS = [((0, 0), (0, 0), 1e-11, 1e-15), ((0, 1), (0, 1), 1e-11, 2e-15)]


@pytest.mark.parametrize("span, allowed", [(60e-12, 0.6e-12), (20e-12, 0.5e-12)])
def test_ecsm_tolerance_just_inside_and_past(span, allowed):
    # the first point is equal on both sides and has a span of its own
    reference = waveform_group(ramp_times(40e-12)) + waveform_group(ramp_times(span))
    for moved, out in ((0.999, False), (1.001, True)):
        times = ramp_times(span)
        times[5] += moved * allowed
        candidate = reference[:1] + waveform_group(times)
        row = drift.compare_waveforms("g", reference, candidate, 2, 2, TWO_POINTS)
        assert row.quantity == "ecsm"
        assert row.tolerance == pytest.approx(allowed)
        assert row.out is out
        assert row.where == "slew 10.0 ps, load 2.000 fF, 50 %"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ecsm_crossing_in_both_orders(order):
    # spans of 20 ps, so a floor of 0.5 ps: the 50 % crossing moved 0.3, 0.2 and 0.9 ps
    reference = [group for _ in range(3) for group in waveform_group(ramp_times(20e-12))]
    candidate = []
    for moved in (0.3e-12, 0.2e-12, 0.9e-12):
        times = ramp_times(20e-12)
        times[5] += moved
        candidate += waveform_group(times)
    points = [((0, j), (0, j), 1e-11, (j + 1) * 1e-15) for j in range(3)][::order]
    row = drift.compare_waveforms("g", reference, candidate, 3, 3, points)
    assert row.share == pytest.approx(1.8)
    assert row.where == "slew 10.0 ps, load 3.000 fF, 50 %"


@pytest.mark.parametrize("moved, structural", [(0.5e-5, False), (1.5e-5, True), (0.6, True)])
def test_ecsm_levels_that_differ_are_structural(moved, structural):
    first = waveform_group(ramp_times(20e-12)) * 2
    volts, times = first[1]
    levels = volts.copy()
    levels[5] += moved
    second = first[:1] + [(levels, times)]
    row = drift.compare_waveforms("g", first, second, 2, 2, TWO_POINTS)
    assert row.quantity == ("ecsm levels" if structural else "ecsm")
    assert row.out is structural


# ranking

def numeric(group, reference, candidate):
    return row_of(reference, candidate).__class__(group, "delay", *_figures(reference, candidate))


def _figures(reference, candidate):
    drift_value = abs(candidate - reference)
    return drift_value / drift.tolerance(reference), drift_value


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_by_share_of_tolerance_in_both_orders(order):
    # design review D2: 0.1 to 0.4 ps is a 300 % drift at 0.6 of its tolerance; 100 to 150 ps is 50 times it
    small = numeric("small", 0.1e-12, 0.4e-12)
    large = numeric("large", 100e-12, 150e-12)
    ranked = drift.rank([small, large][::order])
    assert [row.group for row in ranked] == ["large", "small"]
    assert small.share == pytest.approx(0.6) and not small.out
    assert large.share == pytest.approx(50) and large.out


@pytest.mark.parametrize("order", [1, -1])
def test_structural_and_one_sided_rows_come_before_a_large_drift(order):
    large = numeric("a_large", 100e-12, 150e-12)
    sense = drift.Row("z_sense", "timing_sense", reference="positive_unate", candidate="negative_unate")
    absent = drift.Row("y_absent", "present", reference="present", candidate="absent")
    ranked = drift.rank([large, sense, absent][::order])
    assert [row.group for row in ranked] == ["y_absent", "z_sense", "a_large"]
    assert sense.out and absent.out


@pytest.mark.parametrize("order", [1, -1])
def test_equal_shares_rank_by_drift_then_name(order):
    # all at 2 times their tolerance: 1 ps over 0.5 ps twice, and 4 ps over 2 ps
    floor = drift.Row("b_floor", "delay", 2.0, 1e-12)
    large = drift.Row("c_large", "delay", 2.0, 4e-12)
    same = drift.Row("a_floor", "delay", 2.0, 1e-12)
    ranked = drift.rank([floor, large, same][::order])
    assert [row.group for row in ranked] == ["c_large", "a_floor", "b_floor"]


def test_group_ranking_keeps_each_group_at_its_worst():
    rows = [numeric("g", 100e-12, 101.5e-12), drift.Row("g", "slew", 3.0, 3e-12), numeric("h", 100e-12, 102e-12)]
    assert [(row.group, row.quantity) for row in drift.group_ranking(rows)] == [("g", "slew"), ("h", "delay")]


# the planted swap's rule

def pair(name, rise, fall):
    def group(edge, value):
        return drift.Group("c", f"{name}/{edge}", "negative_unate", "combinational", edge, [1e-11, 2e-11],
                           [1e-15, 2e-15], np.array(value), np.array(value), [])
    return {f"{name}/rise": group("rise", rise), f"{name}/fall": group("fall", fall)}


@pytest.mark.parametrize("order", [1, -1])
def test_most_different_group_in_both_orders(order):
    first = pair("c/A-Y/x", [[1e-11, 2e-11], [3e-11, 4e-11]], [[1e-11, 2e-11], [3e-11, 9e-11]])
    second = pair("c/B-Y/x", [[1e-11, 2e-11], [3e-11, 4e-11]], [[1e-11, 6e-11], [3e-11, 4e-11]])
    groups = dict(list(first.items()) + list(second.items()))
    groups = dict(list(groups.items())[::order])
    name, difference = drift.most_different(groups, "c")
    assert name == "c/A-Y/x" and difference == pytest.approx(5e-11)


def test_most_different_group_of_the_committed_library_is_the_patched_one():
    groups, _ = drift.read_library(BASELINE, ["sg13g2_a221oi_1"])
    name, _ = drift.most_different(groups, "sg13g2_a221oi_1")
    assert f'startswith("{name}/")' in (FAULTS / "a221oi_rise_fall_swap.patch").read_text()


# grids

@pytest.mark.parametrize("order", [1, -1])
def test_union_of_grids_with_points_on_one_side_only(order):
    first, second = [1.0, 2.0, 4.0], [1.0, 3.0, 4.0, 5.0]
    assert drift.union(*[first, second][::order]) == [1.0, 2.0, 3.0, 4.0, 5.0]
    grids = [{"c": {"rise": (tuple(first), (1.0, 2.0))}}, {"c": {"rise": (tuple(second), (1.0, 2.0))}}][::order]
    assert drift.common_grids(*grids) == {"c": {"rise": ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0])}}


def test_a_simulated_side_that_holds_the_union_already_runs_once():
    wide = {"c": {"fall": ((1.0, 2.0, 3.0), (1.0, 2.0))}}
    narrow = {"c": {"fall": ((1.0, 3.0), (1.0, 2.0))}}
    # the supplied side is narrow and the simulated side holds every point of it
    assert drift.common_grids(wide, narrow, simulated=(True, False)) == {}
    assert drift.common_grids(narrow, wide, simulated=(False, True)) == {}
    # a simulated narrow side is run again on the union
    assert drift.common_grids(wide, narrow, simulated=(False, True)) == {"c": {"fall": ([1.0, 2.0, 3.0], [1.0, 2.0])}}


def copy_buffer(folder, edit=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = (BASELINE / f"{BUFFER}.lib").read_text()
    if edit:
        text = edit(text)
    (folder / f"{BUFFER}.lib").write_text(text)
    return folder


def arguments(tmp_path, reference, candidate, check=True):
    return types.SimpleNamespace(reference=f"lib={reference}", candidate=f"lib={candidate}",
                                 corner="tt_1p20V_25C", cells=None, check=check, build=tmp_path / "build",
                                 jobs=1, ceiling=100, pending=ROOT / "signoff" / "pending")


def test_supplied_libraries_with_unequal_grids_fail_naming_the_cell(tmp_path):
    reference = copy_buffer(tmp_path / "reference")
    candidate = copy_buffer(tmp_path / "candidate", lambda text: text.replace("0.0186, 0.0966", "0.0186, 0.0970"))
    with pytest.raises(drift.DriftError, match=f"{BUFFER}/A-X/none/fall: the supplied libraries' delay tables have "
                                              f"different indices"):
        drift.run_diff(arguments(tmp_path, reference, candidate))


# one figure by hand

@pytest.mark.parametrize("old, new, figures", [
    ("0.0443656", "0.045", ("load 1.000 fF", "44.366 ps", "45.000 ps", "1.27", "0.6344,0.5000,1.2688")),
    ("0.0821865", "0.0832", ("load 94.100 fF", "82.186 ps", "83.200 ps", "1.23", "1.0135,0.8219,1.2332")),
])
def test_one_drift_figure_by_hand(tmp_path, capsys, old, new, figures):
    """The buffer's rise delay at 18.6 ps and 1 fF moved from 44.3656 ps to 45.0000 ps: a drift of 0.6344 ps
    against 1 % of 44.3656 ps, which is below 0.5 ps, so 0.6344 / 0.5 = 1.2688 of the tolerance. At 94.1 fF,
    away from the table's first point, 82.1865 ps moved to 83.2 ps: 1.0135 ps against 0.821865 ps, 1.2332."""
    load, before, after, share, fields = figures
    reference = copy_buffer(tmp_path / "reference")
    candidate = copy_buffer(tmp_path / "candidate",
                            lambda text: text.replace(FIRST_RISE_ROW, FIRST_RISE_ROW.replace(old, new), 1))
    assert drift.run_diff(arguments(tmp_path, reference, candidate)) == 1
    out = capsys.readouterr().out
    line = [line for line in out.splitlines() if line.startswith("drift: ") and " delay " in line][0]
    assert line.startswith(f"drift: {BUFFER}/A-X/none/rise delay out of tolerance, {share} of it at slew 18.6 ps, "
                           f"{load}: reference {before}, candidate {after}")
    rows = (tmp_path / "build" / "reports").glob("drift_*.csv")
    text = next(rows).read_text()
    assert f"{BUFFER}/A-X/none/rise,delay,\"slew 18.6 ps, {load}\",{before},{after},{fields},1" in text


def test_equal_libraries_pass(tmp_path, capsys):
    reference = copy_buffer(tmp_path / "reference")
    candidate = copy_buffer(tmp_path / "candidate")
    assert drift.run_diff(arguments(tmp_path, reference, candidate)) == 0
    assert "2 groups compared, 0 out of tolerance" in capsys.readouterr().out


# the planted faults

WRITER_FAULTS = ("a221oi_rise_fall_swap", "ecsm_time_scale", "inverted_sense")


def test_every_planted_fault_is_listed():
    listed = WRITER_FAULTS + ("nand3b_long_channel", "rf_ports_swapped")
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(listed)


@pytest.mark.parametrize("name", WRITER_FAULTS)
def test_writer_fault_says_so_and_applies_to_a_copy(name, tmp_path):
    patch = FAULTS / f"{name}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "opaldrift", tmp_path / "opaldrift")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_netlist_fault_says_so_and_applies_to_a_staged_copy(tmp_path, kit_environment):
    patch = FAULTS / "nand3b_long_channel.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    joined = drift.patched_netlist(patch, ["sg13g2_nand3b_1"], tmp_path / "netlist")
    assert "XN2 net2 B net3 VSS sg13_lv_nmos w=740.00n l=260.00n" in joined.read_text()


def test_fault_entries_name_the_line_the_report_prints():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "sg13g2.toml").read_text())
    entries = {entry["name"]: entry for entry in config["fault"]}
    assert set(entries) == {"a221oi-rise-fall-swap", "ecsm-time-scale", "inverted-sense", "nand3b-long-channel"}
    assert re.fullmatch(r"drift worst: sg13g2_nand3b_1/\S+ (delay|slew|ecsm)", entries.pop("nand3b-long-channel")["says"])
    for entry in entries.values():
        assert (ROOT / entry["patch"]).exists()
        group, quantity = re.fullmatch(r"drift: (\S+) (\S+) out of tolerance", entry["says"]).groups()
        structural = quantity in drift.STRUCTURAL
        row = drift.Row(group, quantity, 3.0, 1e-12, "x", "a", "b", 1e-13) if not structural else \
            drift.Row(group, quantity, reference="a", candidate="b")
        assert row.line().startswith(entry["says"])


# corners and patched netlists

NAND3B_PATCH = FAULTS / "nand3b_long_channel.patch"


def simulated_arguments(tmp_path, reference, candidate, cells):
    return types.SimpleNamespace(reference=reference, candidate=candidate, corner="tt_1p20V_25C", cells=cells,
                                 check=True, build=tmp_path / "build", jobs=2, ceiling=14000,
                                 pending=ROOT / "signoff" / "pending")


def written(tmp_path):
    return sorted((tmp_path / "build").rglob("*.lib"))


def test_a_patch_that_does_not_apply_fails_before_anything_is_simulated(tmp_path, kit_environment):
    broken = tmp_path / "broken.patch"
    broken.write_text(NAND3B_PATCH.read_text().replace("XN3 net3 C VSS", "XN3 nokit C VSS"))
    with pytest.raises(drift.DriftError, match=f"netlist patch {re.escape(str(broken))} does not apply"):
        drift.run_diff(simulated_arguments(tmp_path, "default", f"netlist={broken}", ["sg13g2_nand3b_1"]))
    assert written(tmp_path) == []
    assert not (tmp_path / "build" / "runs").exists()


def test_a_patch_of_a_cell_not_in_the_library_fails(tmp_path, kit_environment):
    other = tmp_path / "other.patch"
    other.write_text(NAND3B_PATCH.read_text().replace("sg13g2_nand3b_1.sp", "nokit_nand3_1.sp"))
    with pytest.raises(drift.DriftError, match="names nokit_nand3_1.sp, which is not a staged cell of sg13g2_nand3b_1"):
        drift.run_diff(simulated_arguments(tmp_path, "default", f"netlist={other}", ["sg13g2_nand3b_1"]))
    assert written(tmp_path) == []


def test_a_patch_with_no_file_line_fails_before_anything_is_simulated(tmp_path, kit_environment):
    bare = tmp_path / "bare.patch"
    bare.write_text("".join(line for line in NAND3B_PATCH.read_text().splitlines(keepends=True)
                            if not line.startswith("+++ ")))
    assert "+++" not in bare.read_text() and "@@" in bare.read_text()
    with pytest.raises(drift.DriftError, match=f"{re.escape(str(bare))}: no file to patch"):
        drift.run_diff(simulated_arguments(tmp_path, "default", f"netlist={bare}", ["sg13g2_nand3b_1"]))
    assert written(tmp_path) == []
    assert not (tmp_path / "build" / "runs").exists()


def test_a_simulated_side_without_its_record_fails(tmp_path):
    copy_buffer(tmp_path)
    with pytest.raises(drift.DriftError, match=f"{re.escape(str(tmp_path / 'characterize.json'))}: no record of the "
                                               f"characterisation's grids"):
        drift.recorded_grids(tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"cells": {"sg13g2_buf_8": {"grids": {"rise": [[1e-11]]}}}}',
                                  '{"corner": "tt_1p20V_25C"}'])
def test_a_garbled_record_of_a_simulated_side_fails_naming_it(tmp_path, text):
    (tmp_path / "characterize.json").write_text(text)
    with pytest.raises(drift.DriftError, match=f"{re.escape(str(tmp_path / 'characterize.json'))}: cannot read the "
                                               f"characterisation's grids"):
        drift.recorded_grids(tmp_path)


def test_an_unknown_corner_fails_before_anything_is_simulated(tmp_path, kit_environment):
    with pytest.raises(drift.DriftError, match="nokit_1p20V_25C"):
        drift.run_diff(simulated_arguments(tmp_path, "default", "corner=nokit_1p20V_25C", ["sg13g2_buf_8"]))
    assert written(tmp_path) == []


def test_an_unknown_cell_fails(tmp_path, kit_environment):
    with pytest.raises(drift.DriftError, match="unknown cell nokit_cell"):
        drift.run_diff(simulated_arguments(tmp_path, "default", "reltol=1e-3", ["nokit_cell"]))


def test_the_patch_changes_a_device_of_the_pull_down_stack(kit_environment):
    from opaldrift import kit
    assert drift.changed_devices(NAND3B_PATCH) == [("sg13g2_nand3b_1", "XN2")]
    netlist = kit.kit_path("netlist")
    # the three series nMOS carry every fall of Y; the parallel pMOS and the input inverter carry no whole edge
    assert [drift.pulled_through(netlist, "sg13g2_nand3b_1", device) for device in ("XN1", "XN2", "XN3")] == ["fall"] * 3
    assert [drift.pulled_through(netlist, "sg13g2_nand3b_1", device) for device in ("XP1", "XP2", "XN0")] == [None] * 3
    assert drift.pulled_through(netlist, "sg13g2_inv_1", "XP0") == "rise"


def test_a_corner_drift_figure_against_the_written_files(tmp_path, kit_environment, capsys):
    """sg13g2_buf_8 at tt_1p20V_25C, simulated, against its committed ss_1p08V_125C file: the worst delay
    row's two values are read again from the two written files at its point, and its drift by hand. The
    worst point is found again by hand over every point that both files hold."""
    from opaldrift import library
    reference = ROOT / "results" / "corners" / "ss_1p08V_125C"
    arguments = simulated_arguments(tmp_path, f"lib={reference}", "default", [BUFFER])
    assert drift.run_diff(arguments) == 1
    rows = list((tmp_path / "build" / "reports").glob("drift_default.csv"))[0].read_text().splitlines()
    row = [line for line in rows if line.startswith(f"{BUFFER}/A-X/none/rise,delay,")][0]
    slew, load = (float(value) for value in re.search(r"slew ([0-9.]+) ps, load ([0-9.]+) fF", row).groups())

    def rise_of(path):
        return [entry for entry in library.read_tables(path, 1e-9, 1e-12) if entry["edge"] == "rise"][0]

    def value_at(entry, slew, load):
        i = [round(value * 1e12, 1) for value in entry["slews"]].index(slew)
        j = [round(value * 1e15, 3) for value in entry["loads"]].index(load)
        return entry["delay"][i, j]

    slow = rise_of(reference / f"{BUFFER}.lib")
    typical = rise_of(tmp_path / "build" / "diff" / "candidate" / "tt_1p20V_25C" / f"{BUFFER}.lib")
    before, after = value_at(slow, slew, load), value_at(typical, slew, load)
    fields = row.split(",")
    drift_ps, tolerance_ps, share = float(fields[-4]), float(fields[-3]), float(fields[-2])
    assert drift_ps == pytest.approx(abs(after - before) * 1e12, abs=1e-3)
    assert tolerance_ps == pytest.approx(max(0.01 * before * 1e12, 0.5), abs=1e-3)
    assert share == pytest.approx(abs(after - before) / max(0.01 * before, 0.5e-12), rel=1e-3)
    # the slow corner's delay is the larger
    assert before > after

    # the worst share over the common points, by hand
    shares = {}
    for slew_value in slow["slews"]:
        for load_value in slow["loads"]:
            point = (round(slew_value * 1e12, 1), round(load_value * 1e15, 3))
            try:
                other = value_at(typical, *point)
            except ValueError:
                continue
            own = value_at(slow, *point)
            shares[point] = abs(other - own) / max(0.01 * own, 0.5e-12)
    worst = max(shares, key=shares.get)
    assert len(shares) == len(slow["slews"]) * len(slow["loads"])
    assert (slew, load) == worst
    assert share == pytest.approx(shares[worst], rel=1e-3)
    assert worst != (round(slow["slews"][0] * 1e12, 1), round(slow["loads"][0] * 1e15, 3))


@pytest.mark.parametrize("line, words", [
    ("", "no nom_voltage to read ECSM levels against"),
    ("  nom_voltage : 0;\n", "nom_voltage 0.0 is not positive"),
    ("  nom_voltage : -1.2;\n", "nom_voltage -1.2 is not positive"),
])
def test_nom_voltage_missing_or_not_positive_fails(tmp_path, line, words):
    folder = copy_buffer(tmp_path / "supply", lambda text: text.replace("  nom_voltage : 1.2;\n", line, 1))
    with pytest.raises(drift.DriftError, match=f"{BUFFER}.lib: {re.escape(words)}"):
        drift.read_library(folder)


def test_small_positive_nom_voltage_reads(tmp_path):
    folder = copy_buffer(tmp_path / "supply", lambda text: text.replace("nom_voltage : 1.2;", "nom_voltage : 0.001;", 1))
    _, vdd = drift.read_header(folder / f"{BUFFER}.lib")
    assert vdd == 0.001


@pytest.mark.parametrize("unit, words", [
    ('"1ks"', "cannot read time_unit '1ks'"),
    (None, "cannot read time_unit None"),
])
def test_unknown_or_missing_time_unit_fails(tmp_path, unit, words):
    line = f"  time_unit : {unit};\n" if unit else ""
    folder = copy_buffer(tmp_path / "unit", lambda text: text.replace('  time_unit : "1ns";\n', line, 1))
    with pytest.raises(drift.DriftError, match=f"{BUFFER}.lib: {re.escape(words)}"):
        drift.read_library(folder)


def test_a_known_time_unit_scales_the_tables(tmp_path):
    folder = copy_buffer(tmp_path / "unit", lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1))
    groups, _ = drift.read_library(folder)
    assert groups[f"{BUFFER}/A-X/none/rise"].delay[0, 0] == pytest.approx(0.0443656e-12)


def test_a_value_that_is_not_a_number_fails(tmp_path):
    folder = copy_buffer(tmp_path / "nan", lambda text: text.replace(FIRST_RISE_ROW, FIRST_RISE_ROW.replace(
        "0.0443656", "nan"), 1))
    with pytest.raises(drift.DriftError, match=f"{BUFFER}/A-X/none/rise holds a value that is not a number"):
        drift.read_library(folder)


def test_only_groups_the_reference_leaves_out_by_a_pending_row_go_uncompared(tmp_path, capsys):
    """A group that the candidate lacks counts as drift even where a pending row names it."""
    pending = tmp_path / "pending"
    pending.write_text(f"opal-drift:left-out:{BUFFER}/A-X/none/rise/tt_1p20V_25C  a listed row\n")
    full = copy_buffer(tmp_path / "full")
    lacking = copy_buffer(tmp_path / "lacking", lambda text: re.sub(
        r"cell_rise \(.*?\n        }\n        rise_transition \(.*?\n        }\n", "", text, count=1, flags=re.S))
    assert f"{BUFFER}/A-X/none/rise" not in drift.read_library(lacking)[0]
    for reference, candidate, code in ((lacking, full, 0), (full, lacking, 1)):
        given = arguments(tmp_path, reference, candidate)
        given.pending = pending
        assert drift.run_diff(given) == code
    out = capsys.readouterr().out
    assert f"not compared, left out of the supplied reference by the pending list: 1 groups, {BUFFER}/A-X/none/rise" in out
    assert f"drift: {BUFFER}/A-X/none/rise present out of tolerance: reference present, candidate absent" in out


def written_buffer(folder, corner_name, header, without=()):
    """A sg13g2_buf_8 file written by the project's writer from straight edges, its waveforms at its corner's
    supply, with the waveforms of the groups in without left out."""
    from opaldrift import cells, kit, liberty, refine
    from tables import linear_crossings
    cell = cells.load_cells()[BUFFER]
    slews, loads = [18.6e-12, 96.6e-12, 250.0e-12], [1e-15, 23.4e-15, 61.2e-15]
    tables = []
    for number, arc in enumerate(cells.combinational_arcs(cell)):
        delay = np.array([[(40 + 3 * i + 2 * j * j + number) * 1e-12 for j in range(3)] for i in range(3)])
        slew = np.array([[(20 + 2 * i + 5 * j + number) * 1e-12 for j in range(3)] for i in range(3)])
        tables.append(refine.ArcTable(arc, slews, loads, delay, slew, linear_crossings(delay, slew, arc.output_edge)))
    capacitance = {"rise": 2e-15, "fall": 2.1e-15}
    folder.mkdir(parents=True, exist_ok=True)
    liberty.write_cell_library(folder / f"{BUFFER}.lib", cell, kit.get_corner(corner_name), header, tables,
                               {pin: capacitance for pin in cell.inputs}, 5.4432, without_waveforms=without)
    return folder


def test_waveforms_the_reference_leaves_out_by_a_pending_row_go_uncompared(tmp_path, capsys, typ_header):
    """A candidate that lacks the waveforms still counts, and so does a reference without its row."""
    group = f"{BUFFER}/A-X/none/rise"
    full = written_buffer(tmp_path / "full", "tt_1p20V_25C", typ_header)
    bare = written_buffer(tmp_path / "bare", "tt_1p20V_25C", typ_header, without={group})
    assert not drift.read_library(bare)[0][group].waveforms
    assert drift.read_library(bare)[0][f"{BUFFER}/A-X/none/fall"].waveforms
    listed = tmp_path / "listed"
    listed.write_text(f"opal-drift:left-out-ecsm:{group}/tt_1p20V_25C  playback: a listed row\n")
    other = tmp_path / "other"
    other.write_text(f"opal-drift:left-out:{group}/tt_1p20V_25C  a row of the whole group\n")
    for reference, candidate, pending, code in ((bare, full, listed, 0), (full, bare, listed, 1),
                                                (bare, full, other, 1)):
        given = arguments(tmp_path, reference, candidate)
        given.pending = pending
        assert drift.run_diff(given) == code, (reference.name, candidate.name, pending.name)
    out = capsys.readouterr().out
    assert f"waveforms not compared, left out of the supplied reference by the pending list: 1 groups, {group}" in out
    assert f"drift: {group} ecsm levels out of tolerance: reference waveforms, candidate none" in out
    assert f"drift: {group} ecsm levels out of tolerance: reference none, candidate waveforms" in out


def test_ecsm_levels_compare_as_shares_of_each_supply(tmp_path, typ_header):
    """A file written at ss_1p08V_125C holds its levels at 1.08 V, one at tt_1p20V_25C at 1.2 V; as shares they agree."""
    slow_folder = written_buffer(tmp_path / "slow", "ss_1p08V_125C", typ_header)
    typical_folder = written_buffer(tmp_path / "typical", "tt_1p20V_25C", typ_header)
    assert '"0.054, 0.108' in (slow_folder / f"{BUFFER}.lib").read_text()
    assert '"0.06, 0.12' in (typical_folder / f"{BUFFER}.lib").read_text()
    slow, _ = drift.read_library(slow_folder, [BUFFER])
    typical, _ = drift.read_library(typical_folder, [BUFFER])
    name = f"{BUFFER}/A-X/none/rise"
    assert slow[name].waveforms[0][0] == pytest.approx(typical[name].waveforms[0][0], abs=1e-6)
    assert slow[name].waveforms[0][0][5] == pytest.approx(0.5)


def test_a_patch_that_adds_a_device_is_read_from_the_patched_copy(tmp_path, kit_environment):
    added = tmp_path / "added.patch"
    text = NAND3B_PATCH.read_text()
    line = [line for line in text.splitlines() if line.startswith("+XN2")][0]
    added.write_text(text.replace("@@ -3,7 +3,7 @@", "@@ -3,7 +3,8 @@").replace(
        line, line[:1] + line[1:].replace("l=260.00n", "l=130.00n") + "\n+XN4 net2 B net3 VSS sg13_lv_nmos w=740.00n "
        "l=130.00n ng=1 m=1"))
    table = __import__("opaldrift.cells", fromlist=["x"]).load_cells()
    joined = drift.patched_netlist(added, ["sg13g2_nand3b_1"], tmp_path / "netlist")
    changes = drift.touched(added, joined, table)
    # XN4 is parallel to XN2, so neither lies on every path; both take B
    assert changes == [("sg13g2_nand3b_1", "XN2", None, "B"), ("sg13g2_nand3b_1", "XN4", None, "B")]


def test_a_patch_of_a_continuation_line_fails(tmp_path):
    continued = tmp_path / "continued.patch"
    continued.write_text("--- a/c.sp\n+++ b/c.sp\n@@ -1,2 +1,2 @@\n XN0 y a vss vss sg13_lv_nmos\n-+ w=1u\n++ w=2u\n")
    with pytest.raises(drift.DriftError, match="continuation line"):
        drift.changed_devices(continued)


def test_groups_touched_by_the_long_channel_device(kit_environment):
    from opaldrift import cells, kit
    table = cells.load_cells()
    changes = drift.touched(NAND3B_PATCH, kit.kit_path("netlist"), table)
    assert changes == [("sg13g2_nand3b_1", "XN2", "fall", "B")]
    names = ["sg13g2_nand3b_1/A_N-Y/B1_C1/rise", "sg13g2_nand3b_1/A_N-Y/B1_C1/fall", "sg13g2_nand3b_1/B-Y/A_N0_C1/rise",
             "sg13g2_nand3b_1/C-Y/A_N0_B1/rise"]
    read = {"reference": ({name: None for name in names}, {})}
    out = [drift.Row(name, "delay", 2.0, 1e-12) for name in names[1:]]
    lines = drift.touched_lines(NAND3B_PATCH, changes, out, read)
    assert "2 groups touched; 3 flagged, 2 of them touched" in lines[0]
    assert lines[1:] == ["drift netlist: finding: sg13g2_nand3b_1/C-Y/A_N0_B1/rise is flagged, and XN2 neither "
                         "carries its transition nor takes its input"]


def test_a_simulated_side_drops_the_files_of_an_earlier_run(tmp_path, monkeypatch):
    from opaldrift import build
    out = tmp_path / "build" / "diff" / "candidate" / "tt_1p20V_25C"
    copy_buffer(out)
    ran = []
    monkeypatch.setattr(build, "characterize", lambda *args, **kwargs: ran.append(kwargs["out"]))
    given = simulated_arguments(tmp_path, "default", "reltol=1e-3", ["sg13g2_inv_1"])
    assert drift.simulate(drift.parse_spec("reltol=1e-3", "tt_1p20V_25C"), "candidate", given) == out
    assert ran == [out] and list(out.glob("*.lib")) == []
