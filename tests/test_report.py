import json
from pathlib import Path

import pytest

from opaldrift import report

CASES = Path(__file__).parent / "cases"


# bins

@pytest.mark.parametrize("error, index", [
    (-30.0, 0), (-25.0, 1), (-10.0001, 1), (-10.0, 2), (-0.5001, 5), (-0.5, 6), (0.4999, 6), (0.5, 7),
    (4.999, 9), (5.0, 10), (24.999, 11), (25.0, 12), (300.0, 12),
])
def test_error_falls_in_its_bin_on_each_side_of_an_edge(error, index):
    assert report.bin_of(error) == index


def test_histogram_counts_every_error_once():
    counts = report.histogram([-30.0, 0.0, 0.2, 7.0, 40.0])
    assert sum(counts) == 5 and counts[0] == 1 and counts[6] == 2 and counts[10] == 1 and counts[12] == 1
    assert len(report.bin_labels()) == len(counts)
    with pytest.raises(report.ReportError):
        report.bin_of(float("nan"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_error_in_both_orders(order):
    count, median, worst = report.summary([1.0, -3.0, 2.0][::order])
    assert (count, median, worst) == (3, 2.0, -3.0)


def test_equal_sizes_keep_the_first():
    assert report.summary([3.0, -3.0])[2] == 3.0
    assert report.summary([-3.0, 3.0])[2] == -3.0
    with pytest.raises(report.ReportError):
        report.summary([])


# arc classes

def test_arc_classes():
    assert report.arc_class("combinational", "rise") == "combinational rise"
    assert report.arc_class("three_state_enable", "fall") == "enable"
    assert report.arc_class("three_state_disable", "rise") == "disable"
    with pytest.raises(report.ReportError):
        report.arc_class("setup_rising", "rise")


# sources, each against a hand calculation

def test_kit_errors_by_hand():
    rows = report.kit_errors(CASES / "reference_small.csv")
    assert rows == [
        ("combinational rise", "delay", pytest.approx(5.0)),
        ("combinational fall", "delay", pytest.approx(-10.0)),
        ("combinational rise", "slew", pytest.approx(25.0)),
        ("enable", "slew", pytest.approx(-25.0)),
    ]


def signoff_file(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": ngspice}


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_errors_measure_from_the_nearer_end_of_the_range(tmp_path, order):
    path = signoff_file(tmp_path, [
        item("sg13g2_xor2_1/tt_1p20V_25C/delay/A-X@!B/fall", 102.0, [100.0, 104.0][::order]),
        item("sg13g2_xor2_1/tt_1p20V_25C/slew/A-X@!B/fall/between", 110.0, [100.0, 104.0][::order]),
        item("sg13g2_xor2_1/tt_1p20V_25C/delay/A-X@!B/rise", 90.0, [100.0, 104.0][::order]),
        item("sg13g2_ebufn_2/tt_1p20V_25C/delay/TE_B-Z~neg/fall", 55.0, [50.0, 50.0]),
        {"name": "sg13g2_inv_1/tt_1p20V_25C/capacitance/A", "status": "pass", "text": "no table value"},
    ])
    assert report.signoff_errors(path) == [
        ("combinational fall", "delay", 0.0),
        ("combinational fall", "slew", pytest.approx(6 / 104 * 100)),
        ("combinational rise", "delay", pytest.approx(-10.0)),
        ("enable", "delay", pytest.approx(10.0)),
    ]


def test_unseen_errors_by_hand(tmp_path):
    path = tmp_path / "unseen.json"
    path.write_text(json.dumps({"corner": "tt_1p20V_25C", "points": [
        {"type": "three_state_disable", "edge": "fall", "quantity": "delay", "table": 2.2e-10, "ngspice": 2e-10},
        {"type": "combinational", "edge": "rise", "quantity": "slew", "table": 9.5e-11, "ngspice": 1e-10},
    ]}))
    assert report.unseen_errors(path) == [("disable", "delay", pytest.approx(10.0)),
                                          ("combinational rise", "slew", pytest.approx(-5.0))]


def playback_file(tmp_path, points, skipped=("sg13g2_ebufn_2/TE_B-Z/disable/A0/rise",)):
    path = tmp_path / "playback.json"
    path.write_text(json.dumps({"corner": "tt_1p20V_25C", "skipped": list(skipped), "reason": "no waveform",
                                "points": points}))
    return path


def test_playback_errors_by_hand(tmp_path):
    # 69.29 ps played against 80.66 ps behind the cell is 14.10 % short
    path = playback_file(tmp_path, [
        {"type": "combinational", "edge": "rise", "model": 69.29e-12, "reference": 80.66e-12},
        {"type": "three_state_enable", "edge": "fall", "model": 77.07e-12, "reference": 75.28e-12},
    ])
    errors, skipped, reason = report.playback_errors(path)
    assert errors == [("combinational rise", "receiver delay", pytest.approx(-14.0962, abs=1e-4)),
                      ("enable", "receiver delay", pytest.approx(2.3778, abs=1e-4))]
    assert skipped == ["sg13g2_ebufn_2/TE_B-Z/disable/A0/rise"] and reason == "no waveform"


@pytest.mark.parametrize("content", ["{", json.dumps({"points": []}), json.dumps({"skipped": [], "reason": "",
                                                                                    "points": []}),
                                     json.dumps({"skipped": [], "reason": "", "points": [{"type": "combinational"}]})])
def test_garbled_playback_file_fails(tmp_path, content):
    path = tmp_path / "playback.json"
    path.write_text(content)
    with pytest.raises(report.ReportError):
        report.playback_errors(path)


def path_item(name, kind, kind_type, edge, spice, sta):
    return {"name": name, "kind": kind, "type": kind_type, "edge": edge, "spice": spice, "sta": sta,
            "spice_delay": 50e-12, "sta_delay": 51e-12, "spice_slew": 20e-12, "sta_slew": 22e-12}


def test_path_errors_and_in_context_table_by_hand(tmp_path):
    path = tmp_path / "paths.json"
    path.write_text(json.dumps({"paths": [
        path_item("sg13g2_buf_8/A-X/none/rise", "fixture", "combinational", "rise", 182.10e-12, 177.44e-12),
        path_item("sg13g2_ebufn_2/TE_B-Z/disable/A0/rise", "fixture", "three_state_disable", "rise", 288.46e-12,
                  306.85e-12),
        path_item("adder4/cin-cout/fall", "adder", "combinational", "fall", 487.44e-12, 498.32e-12),
    ], "skipped": [{"name": "sg13g2_inv_1/A-Y/none/rise", "missing": ["sg13g2_inv_1/A-Y/none/rise"]}]}))
    errors, paths, skipped = report.path_errors(path)
    assert errors == [("combinational rise", "path arrival (fixture)", pytest.approx(-2.5590, abs=1e-4)),
                      ("disable", "path arrival (fixture)", pytest.approx(6.3753, abs=1e-4)),
                      ("combinational fall", "path arrival (adder)", pytest.approx(2.2320, abs=1e-4))]
    lines = report.in_context(paths, skipped)
    assert any(line.split()[:5] == ["sg13g2_buf_8/A-X/none/rise", "50.00", "51.00", "20.00", "22.00"] for line in lines)
    assert any(line.split()[:4] == ["sg13g2_ebufn_2/TE_B-Z/disable/A0/rise", "50.00", "51.00", "none"]
               for line in lines)
    assert not any(line.split()[:1] == ["adder4/cin-cout/fall"] for line in lines)
    assert any("sg13g2_inv_1/A-Y/none/rise" in line and "not timed" in line for line in lines)


@pytest.mark.parametrize("content", ["{", json.dumps({"paths": [], "skipped": []}),
                                     json.dumps({"paths": [{"kind": "fixture"}], "skipped": []})])
def test_garbled_paths_file_fails(tmp_path, content):
    path = tmp_path / "paths.json"
    path.write_text(content)
    with pytest.raises(report.ReportError):
        report.path_errors(path)


def test_left_out_groups_are_counted_by_the_check_that_left_them_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text("opal-drift:left-out-ecsm:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C  playback: receiver delay 2.82\n"
                    "opal-drift:sensitivity  not built yet\n"
                    "opal-drift:left-out:sg13g2_a221oi_1/B1-Y/A10_A20_B21_C10/rise/tt_1p20V_25C  timed path: +10.20%\n"
                    "opal-drift:left-out-ecsm:sg13g2_inv_1/A-Y/none/fall/tt_1p20V_25C  playback: receiver delay 2.44\n"
                    "opal-drift:left-out:sg13g2_ebufn_2/TE_B-Z/enable/A1/rise/tt_1p20V_25C  centre error 1.73 times\n"
                    "opal-drift:left-out:sg13g2_xor2_1/B-X/default/rise/tt_1p20V_25C  unseen points: the delay 1.07\n"
                    "opal-drift:left-out:sg13g2_ebufn_2/TE_B-Z/enable/A1/rise/ss_1p08V_125C  signoff: its arcs item\n"
                    "opal-drift:left-out-ecsm:sg13g2_buf_8/A-X/none/rise/tt_1p20V_25C  unseen crossings: the 70 %\n"
                    "opal-drift:left-out-corner:ff_1p65V_m40C  timed paths: the adder's carry path\n"
                    "opal-drift:left-out:sg13g2_a221oi_1/B1-Y/A10_A20_B21_C10/fall/tt_1p20V_25C  other edge: rise\n")
    lines = report.left_out_lines(path)
    assert lines[0] == ("left out of the written library: 2 waveforms by playback, 1 groups by the timed paths, "
                        "1 groups by refinement, 1 groups by the unseen points, 1 groups by signoff, "
                        "1 waveforms by the unseen crossings, 1 groups with the other edge of their state")
    assert len(lines) == 9


@pytest.mark.parametrize("text", ["opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C\n",
                                  "opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C  by hand\n",
                                  "opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C  playback: 2.82\n",
                                  "opal-drift:left-out-ecsm:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C  timed path: 1\n"])
def test_left_out_row_without_a_known_check_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(report.ReportError):
        report.left_out_lines(path)


# missing or garbled input

def test_missing_sources_fail(tmp_path):
    for reader in (report.kit_errors, report.signoff_errors, report.unseen_errors, report.playback_errors,
                   report.path_errors):
        with pytest.raises(report.ReportError, match="no "):
            reader(tmp_path / "absent")


@pytest.mark.parametrize("text, words", [
    ("cell,arc,timing_type,table,index,own_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,105\n", "lacks kit_ps"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,fast,100\n",
     "cannot read"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nsg13g2_inv_1,A-Y,combinational,cell_power,0 0,1,1\n",
     "unknown table"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no entry"),
])
def test_garbled_kit_table_fails(tmp_path, text, words):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(report.ReportError, match=words):
        report.kit_errors(path)


@pytest.mark.parametrize("content", ['{"checks": {}}', "{", json.dumps({"checks": {"arcs": {"items": [
    {"name": "sg13g2_inv_1/tt_1p20V_25C/delay", "table_ps": 1.0, "ngspice_ps": [1.0]}]}}})])
def test_garbled_signoff_report_fails(tmp_path, content):
    path = tmp_path / "report.json"
    path.write_text(content)
    with pytest.raises(report.ReportError):
        report.signoff_errors(path)


def test_text_and_plot_of_a_small_source(tmp_path):
    sources = {"kit tables": report.kit_errors(CASES / "reference_small.csv")}
    lines = report.text(sources)
    assert "  combinational rise delay: 1 values, median 5.00 %, worst +5.00 %" in lines
    assert "  enable slew: 1 values, median 25.00 %, worst -25.00 %" in lines
    [written] = report.plot(sources, tmp_path)
    assert written.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# the release's corners

def corner_build(folder, corner, unseen_values, played_values, crossings=((31e-12, 30e-12, 100e-12),),
                 carry=((455.03e-12, 454.27e-12), (487.44e-12, 498.32e-12))):
    (folder / "lib" / corner).mkdir(parents=True)
    (folder / "checks" / corner).mkdir(parents=True)
    (folder / "lib" / corner / "characterize.json").write_text(json.dumps({
        "table_points": 13070, "time_points": 2203334, "playback_time_points": 243696, "path_time_points": 16845,
        "cpu_seconds": 1150.0, "cells": {"sg13g2_inv_1": {"arcs": 2, "waveform_tables": 0},
                                         "sg13g2_xor2_1": {"arcs": 12, "waveform_tables": 9}}}))
    (folder / "checks" / corner / "summary.json").write_text(json.dumps({
        "cpu_seconds": 1069.0, "unseen_points": 12975, "unseen_time_points": 2267507}))
    (folder / "checks" / corner / "unseen.json").write_text(json.dumps({"points": [
        {"table": table, "ngspice": ngspice} for table, ngspice in unseen_values], "crossings": [
        {"table": table, "ngspice": ngspice, "ngspice_slew": slew} for table, ngspice, slew in crossings]}))
    (folder / "checks" / corner / "playback.json").write_text(json.dumps({"skipped": [], "reason": "", "points": [
        {"model": model, "reference": reference} for model, reference in played_values]}))
    (folder / "checks" / corner / "paths.json").write_text(json.dumps({"paths": [
        {"kind": "adder", "edge": edge, "spice": spice, "sta": sta} for edge, (spice, sta) in zip(("rise", "fall"), carry)]
        + [{"kind": "fixture", "edge": "rise", "spice": 1e-10, "sta": 2e-10}]}))


@pytest.mark.parametrize("order", [1, -1])
def test_corner_row_by_hand(tmp_path, order):
    # unseen: 103 against 100 ps is 0.6 of 5 %, 31 against 30 ps is 0.5 of 2 ps; playback: 69.29 against 80.66 ps;
    # crossings: 3 ps off with a 100 ps slew is 0.6 of 5 ps, 3 ps off with a 20 ps slew is 1.5 of 2 ps
    corner_build(tmp_path, "tt_1p20V_25C", [(103e-12, 100e-12), (31e-12, 30e-12)][::order],
                 [(69.29e-12, 80.66e-12), (80e-12, 80e-12)][::order],
                 [(103e-12, 100e-12, 100e-12), (53e-12, 50e-12, 20e-12)][::order])
    row = report.corner_row(tmp_path, "tt_1p20V_25C", {"tt_1p20V_25C": "2.35 %"}, True,
                            ["opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C",
                             "opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/ss_1p08V_125C",
                             "opal-drift:left-out-ecsm:sg13g2_inv_1/A-Y/none/fall/tt_1p20V_25C",
                             "opal-drift:left-out-ecsm:sg13g2_xor2_1/A-X/B0/fall/tt_1p20V_25C"])
    assert row == ["tt_1p20V_25C", "13,070", "4,731,382", "2,219", "2.35 %", "0.600", "1.500", "2.819", "14", "1",
                   "9", "2", "rise 455.0 / 454.3 ps (-0.17 %), fall 487.4 / 498.3 ps (+2.23 %)"]


def test_corner_without_both_carry_edges_fails(tmp_path):
    corner_build(tmp_path, "tt_1p20V_25C", [(100e-12, 100e-12)], [(80e-12, 80e-12)], carry=((455e-12, 454e-12),))
    with pytest.raises(report.ReportError, match="lack a figure"):
        report.corner_row(tmp_path, "tt_1p20V_25C", {"tt_1p20V_25C": "2.35 %"}, True, [])


def test_corner_without_shipped_tables_has_no_median(tmp_path):
    corner_build(tmp_path, "sf_1p20V_25C", [(100e-12, 100e-12)], [(80e-12, 80e-12)])
    assert report.corner_row(tmp_path, "sf_1p20V_25C", {}, False, [])[4] == "no shipped tables"
    with pytest.raises(report.ReportError, match="no kit median"):
        report.corner_row(tmp_path, "sf_1p20V_25C", {}, True, [])


@pytest.mark.parametrize("folder, name, text, words", [
    ("checks", "summary.json", None, "summary.json: no check summary"),
    ("lib", "characterize.json", None, "characterize.json: no characterisation summary"),
    ("lib", "characterize.json", '{"table_points": ', "characterize.json: cannot read the characterisation summary"),
])
def test_missing_or_garbled_corner_summary_fails(tmp_path, folder, name, text, words):
    corner_build(tmp_path, "tt_1p20V_25C", [(100e-12, 100e-12)], [(80e-12, 80e-12)])
    path = tmp_path / folder / "tt_1p20V_25C" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=words):
        report.corner_row(tmp_path, "tt_1p20V_25C", {"tt_1p20V_25C": "2.35 %"}, True, [])


def test_kit_medians_from_signoff_items(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"reference": {"items": [
        {"name": "tt_1p20V_25C/plain", "text": "2.3454 % (at most 25), the median of 10630 entries"}]}}}))
    assert report.kit_medians(path) == {"tt_1p20V_25C": "2.35 %"}
    path.write_text(json.dumps({"checks": {"reference": {"items": [{"name": "tt_1p20V_25C/plain", "text": "n/a"}]}}}))
    with pytest.raises(report.ReportError, match="cannot read reference item"):
        report.kit_medians(path)


def test_a_corner_left_out_has_its_reason_in_its_row():
    row = report.left_out_row("ff_1p65V_m40C", "the adder's carry path cannot be timed")
    assert row[:2] == ["ff_1p65V_m40C", "left out of the release: the adder's carry path cannot be timed"]
    text = report.corners_text([row], "a run")
    header = text.split("   * - corner", 1)[1].split("   * - ", 1)[0]
    assert len(row) == header.count("     - ") + 1
