import json
import types

import numpy as np
import pytest

from opaldrift import cells, convention, kit, liberty, library, refine
from tables import linear_crossings

PS = 1e-12
FF = 1e-15
CELL = "sg13g2_ebufn_2"
CORNER = "tt_1p20V_25C"
SLEWS = [18.6 * PS, 96.6 * PS, 329.4 * PS]
LOADS = {"rise": [5.4993 * FF, 51.2993 * FF, 82.4993 * FF], "fall": [8.40361 * FF, 54.2036 * FF, 85.4036 * FF]}
OWN = {"rise": 4.41597 * FF, "fall": 4.86171 * FF}

# delay = base + per_slew * slew + per_load * load + cross * slew * load, which bilinear lookup gives exactly
SHAPES = {
    ("combinational", "rise"): (21.0 * PS, 0.31, 7.3e3, 9.0e13),
    ("combinational", "fall"): (17.0 * PS, 0.27, 5.1e3, 7.0e13),
    ("three_state_enable", "rise"): (13.0 * PS, 0.19, 1.2e3, 4.0e13),
    ("three_state_enable", "fall"): (19.0 * PS, 0.23, 4.9e3, 5.0e13),
    ("three_state_disable", "rise"): (160.0 * PS, 0.11, 1.07e4, 2.0e13),
    ("three_state_disable", "fall"): (210.0 * PS, 0.13, 1.07e4, 3.0e13),
}


def shape(kind, edge, slew, load, quantity="delay"):
    base, per_slew, per_load, cross = SHAPES[(kind, edge)]
    scale = 1.0 if quantity == "delay" else 1.3
    return scale * (base + per_slew * slew + per_load * load + cross * slew * load)


@pytest.fixture(scope="module")
def cell():
    return cells.load_cells()[CELL]


@pytest.fixture
def written(tmp_path, cell, typ_header):
    tables = []
    for arc in cells.all_arcs(cell):
        loads = LOADS[arc.output_edge]
        values = {quantity: np.array([[shape(arc.timing_type, arc.output_edge, s, l, quantity) for l in loads]
                                      for s in SLEWS]) for quantity in ("delay", "slew")}
        if arc.released:
            values["slew"] = values["delay"]
        tables.append(refine.ArcTable(arc, list(SLEWS), list(loads), values["delay"], values["slew"],
                                       crossings=linear_crossings(values["delay"], values["slew"], arc.output_edge)))
    capacitances = {pin: {"rise": 2.5 * FF, "fall": 2.6 * FF} for pin in cell.inputs}
    capacitances[cell.output] = OWN
    folder = tmp_path / "lib"
    liberty.write_cell_library(folder / f"{CELL}.lib", cell, kit.get_corner(CORNER), typ_header, tables,
                               capacitances, area=18.144)
    return folder


def item(quantity, group, edge, slew, load, ngspice, status="fail"):
    return {
        "name": f"{CELL}/{CORNER}/{quantity}/{group}/{edge}",
        "status": status,
        "text": f"the table gives 1 ps at slew {slew / PS:.6g} ps (a straight ramp), load {load / FF:.6g} fF; ngspice",
        "table_ps": 1.0,
        "ngspice_ps": ngspice,
    }


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def arguments(tmp_path, written, report_path, rows=""):
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return types.SimpleNamespace(corner=CORNER, build=str(tmp_path), lib=str(written), report=str(report_path),
                                 pending=str(pending))


def judged(written, cell, entry):
    path = written / f"{CELL}.lib"
    entries = library.read_tables(path, 1e-9, 1e-12)
    return convention.judge_item(entry, entries, OWN, path)


# the table is read at the index plus the pin's own capacitance

def test_shifted_lookup_matches_hand_calculation(written, cell):
    slew, load = 57.6 * PS, 23.4 * FF
    expected = shape("combinational", "fall", slew, load + OWN["fall"], "slew")
    ratio, value, reference = judged(written, cell, item("slew", "A-Z@!TE_B", "fall", slew, load, expected / PS))
    assert value == pytest.approx(expected, rel=1e-5, abs=0)
    assert ratio < 0.01
    unshifted = shape("combinational", "fall", slew, load, "slew")
    assert abs(unshifted - expected) > 0.05 * expected


def test_negative_group_is_the_enable_table(written, cell):
    slew, load = 96.6 * PS, 31.3 * FF
    expected = shape("three_state_enable", "fall", slew, load + OWN["fall"])
    entry = item("delay", "TE_B-Z@!A", "fall", slew, load, [expected / PS])
    entry["text"] = entry["text"].replace(" fF;", " fF, Z starting at 1.2 V;")
    ratio, value, _ = judged(written, cell, entry)
    assert value == pytest.approx(expected, rel=1e-5, abs=0)
    assert ratio < 0.01


@pytest.mark.parametrize("group", ["TE_B-Z@B", "TE_B-Z/X", "TE_B-Z~neg"])
def test_item_that_fits_no_written_group_fails(written, cell, group):
    entry = item("delay", group, "fall", 96.6 * PS, 31.3 * FF, [100.0])
    with pytest.raises(library.CheckError, match="written fall tables fit|cannot read signoff item"):
        judged(written, cell, entry)


@pytest.mark.parametrize("share, code", [(0.049, 0), (0.051, 1)])
def test_just_within_and_just_past_five_percent(tmp_path, written, share, code):
    slew, load = 329.4 * PS, 70.0 * FF
    value = shape("combinational", "rise", slew, load + OWN["rise"])
    reference = value / (1 + share)
    assert 0.05 * reference > 2 * PS
    path = report(tmp_path, [item("delay", "A-Z@!TE_B", "rise", slew, load, reference / PS)])
    assert convention.run_convention(arguments(tmp_path, written, path)) == code


@pytest.mark.parametrize("offset, code", [(1.95 * PS, 0), (2.05 * PS, 1)])
def test_just_within_and_just_past_two_picoseconds(tmp_path, written, offset, code):
    slew, load = 18.6 * PS, 5.4993 * FF
    value = shape("three_state_enable", "rise", slew, load + OWN["rise"])
    assert 0.05 * value < 2 * PS
    entry = item("delay", "TE_B-Z@A", "rise", slew, load, (value - offset) / PS)
    assert convention.run_convention(arguments(tmp_path, written, report(tmp_path, [entry]))) == code


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_several_ngspice_values(written, cell, order):
    slew, load = 96.6 * PS, 51.2993 * FF
    value = shape("combinational", "rise", slew, load + OWN["rise"])
    values = [value / PS, value * 1.2 / PS]
    if order:
        values.reverse()
    ratio, _, reference = judged(written, cell, item("delay", "A-Z@!TE_B", "rise", slew, load, values))
    assert reference == pytest.approx(value * 1.2, rel=1e-9, abs=0)
    assert ratio > 1


# a report that cannot be read, and rows that no own check judges, fail

def test_missing_report(tmp_path, written):
    with pytest.raises(library.CheckError, match="no signoff report"):
        convention.run_convention(arguments(tmp_path, written, tmp_path / "absent.json"))


def test_report_without_arcs(tmp_path, written):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(library.CheckError, match="no arcs items"):
        convention.run_convention(arguments(tmp_path, written, path))


def test_garbled_item(tmp_path, written):
    entry = item("delay", "A-Z@!TE_B", "rise", 96.6 * PS, 51.3 * FF, 100.0)
    entry["text"] = "the table gives 1 ps somewhere"
    with pytest.raises(library.CheckError, match="cannot read signoff item"):
        convention.run_convention(arguments(tmp_path, written, report(tmp_path, [entry])))


def test_item_without_ngspice_value(tmp_path, written):
    entry = item("delay", "A-Z@!TE_B", "rise", 96.6 * PS, 51.3 * FF, [])
    with pytest.raises(library.CheckError, match="no ngspice value"):
        convention.run_convention(arguments(tmp_path, written, report(tmp_path, [entry])))


def test_no_item_of_the_three_state_cell(tmp_path, written):
    entry = item("delay", "A-Y", "rise", 96.6 * PS, 51.3 * FF, 100.0)
    entry["name"] = entry["name"].replace(CELL, "sg13g2_inv_1")
    with pytest.raises(library.CheckError, match="no delay or slew of sg13g2_ebufn_2"):
        convention.run_convention(arguments(tmp_path, written, report(tmp_path, [entry])))


def test_tool_row_that_no_check_judges_fails(tmp_path, written, capsys):
    slew, load = 96.6 * PS, 51.2993 * FF
    entry = item("delay", "A-Z@!TE_B", "rise", slew, load, shape("combinational", "rise", slew, load + OWN["rise"]) / PS)
    rows = "sg13g2:arcs:sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise  tool: a row on a cell with no three-state output\n"
    assert convention.run_convention(arguments(tmp_path, written, report(tmp_path, [entry]), rows)) == 1
    assert "pending row 1 leaves signoff item sg13g2_inv_1" in capsys.readouterr().out


def test_tool_row_of_another_corner_is_left_to_that_corner(tmp_path, written):
    slew, load = 329.4 * PS, 70.0 * FF
    value = shape("combinational", "rise", slew, load + OWN["rise"])
    path = report(tmp_path, [item("delay", "A-Z@!TE_B", "rise", slew, load, value / PS)])
    other = (f"sg13g2_corners:arcs:{CELL}/ss_1p08V_125C/delay/A-Z@!TE_B/fall  tool: signoff simulates the load index as "
             f"the capacitor on Z\n")
    assert convention.run_convention(arguments(tmp_path, written, path, other)) == 0
    mine = other.replace("ss_1p08V_125C", CORNER).replace("A-Z@!TE_B/fall", "A-Z@!TE_B/rise")
    assert convention.run_convention(arguments(tmp_path, written, path, mine)) == 0
    unjudged = other.replace("ss_1p08V_125C", CORNER)
    assert convention.run_convention(arguments(tmp_path, written, path, unjudged)) == 1


# an item whose own simulation in signoff is off stays open on its row

def test_an_item_past_its_bound_stays_open_only_on_a_row_that_names_signoffs_simulation(tmp_path, written, capsys):
    slew, load = 329.4 * PS, 70.0 * FF
    value = shape("combinational", "rise", slew, load + OWN["rise"])
    path = report(tmp_path, [item("delay", "A-Z@!TE_B", "rise", slew, load, value / 1.06 / PS)])
    name = f"{CELL}/{CORNER}/delay/A-Z@!TE_B/rise"
    off = f"sg13g2_corners:arcs:{name}  tool: signoff's ngspice gives a value a fine-step run does not\n"
    assert convention.run_convention(arguments(tmp_path, written, path, off)) == 0
    assert f"OPEN  {name}" in capsys.readouterr().out
    load_row = f"sg13g2_corners:arcs:{name}  tool: signoff simulates the load index as the capacitor on Z\n"
    assert convention.run_convention(arguments(tmp_path, written, path, load_row)) == 1
    assert convention.run_convention(arguments(tmp_path, written, path, "")) == 1
