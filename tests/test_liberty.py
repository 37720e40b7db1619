import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from opaldrift import cells, checks, kit, liberty, measure, refine

PS = 1e-12
FF = 1e-15
SLEWS = [18.6 * PS, 96.6 * PS, 250.123456 * PS]
LOADS = [1.0 * FF, 23.4 * FF, 61.2345678 * FF]
CAPACITANCE = {"rise": 1.61234567 * FF, "fall": 1.78765432 * FF}


def fake_tables(cell, scale):
    tables = []
    for number, arc in enumerate(cells.combinational_arcs(cell)):
        offset = 3.14159265 * PS * (number + 1)
        delay = np.array([[10.0 + 3 * i + 0.7 * j * j + 0.11 * i * j for j in range(3)] for i in range(3)])
        slew = np.array([[6.0 + 2 * i + 1.3 * j + 0.05 * i * j * j for j in range(3)] for i in range(3)])
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay * scale * PS + offset,
                                       slew * scale * PS + offset, crossings=[]))
    return tables


@pytest.fixture(scope="module")
def table():
    return cells.load_cells()


@pytest.fixture
def corner():
    return kit.get_corner("tt_1p20V_25C")


def write(path, cell, corner, header, tables, capacitances=None):
    capacitances = capacitances if capacitances is not None else {pin: CAPACITANCE for pin in cell.inputs}
    return liberty.write_cell_library(path, cell, corner, header, tables, capacitances, area=5.4432)


def test_library_names_differ(tmp_path, table, corner, typ_header):
    names = []
    for cell_name, scale in (("sg13g2_inv_1", 1.0), ("sg13g2_buf_8", 1.7)):
        cell = table[cell_name]
        path = write(tmp_path / f"{cell_name}.lib", cell, corner, typ_header, fake_tables(cell, scale))
        library = parse_liberty(path.read_text())
        names.append(str(library.args[0]))
    assert names == ["sg13g2_inv_1_tt_1p20V_25C", "sg13g2_buf_8_tt_1p20V_25C"]


def test_written_file_parses(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_inv_1"]
    path = write(tmp_path / "sg13g2_inv_1.lib", cell, corner, typ_header, fake_tables(cell, 1.0))
    library = parse_liberty(path.read_text())
    [written] = library.get_groups("cell")
    assert str(written.args[0]) == "sg13g2_inv_1"
    pins = {str(pin.args[0]): pin for pin in written.get_groups("pin")}
    assert set(pins) == {"A", "Y"}
    assert float(pins["A"]["capacitance"]) == pytest.approx(1.7e-3, rel=5e-6)
    assert float(pins["A"]["rise_capacitance"]) == pytest.approx(1.61234567e-3, rel=5e-6)
    assert str(library["time_unit"]).strip('"') == "1ns"


def test_tables_read_back(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_buf_8"]
    tables = fake_tables(cell, 1.7)
    path = write(tmp_path / "sg13g2_buf_8.lib", cell, corner, typ_header, tables)
    entries = checks.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == len(tables) == 2
    for written in tables:
        [entry] = [entry for entry in entries if entry["edge"] == written.arc.output_edge]
        assert (entry["cell"], entry["pin"], entry["output"]) == ("sg13g2_buf_8", "A", "X")
        assert entry["sense"] == "positive_unate"
        assert entry["when"] == ""
        np.testing.assert_allclose(entry["slews"], written.slews, rtol=5e-6, atol=0)
        np.testing.assert_allclose(entry["loads"], written.loads, rtol=5e-6, atol=0)
        np.testing.assert_allclose(entry["delay"], written.delay, rtol=5e-6, atol=0)
        np.testing.assert_allclose(entry["slew"], written.slew, rtol=5e-6, atol=0)


@pytest.mark.parametrize("quantity, row, column, value", [
    ("delay", 1, 2, float("nan")),
    ("slew", 0, 1, float("nan")),
    ("slew", 2, 0, 0.0),
    ("slew", 1, 1, -3 * PS),
])
def test_bad_table_value(tmp_path, table, corner, typ_header, quantity, row, column, value):
    cell = table["sg13g2_inv_1"]
    tables = fake_tables(cell, 1.0)
    getattr(tables[1], quantity)[row, column] = value
    path = tmp_path / "sg13g2_inv_1.lib"
    with pytest.raises(liberty.LibertyError, match=tables[1].arc.name):
        write(path, cell, corner, typ_header, tables)
    assert not path.exists()


def test_missing_pin_capacitance(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_inv_1"]
    path = tmp_path / "sg13g2_inv_1.lib"
    with pytest.raises(liberty.LibertyError, match=r"sg13g2_inv_1.*\bA\b"):
        write(path, cell, corner, typ_header, fake_tables(cell, 1.0), capacitances={})
    assert not path.exists()


# when groups and default groups

def fake_tables_with_defaults(cell, scale):
    tables = fake_tables(cell, scale)
    arcs = [table.arc for table in tables]
    for group in cells.default_groups(arcs):
        states = [table for table in tables if table.arc in group.states]
        tables.append(refine.ArcTable(group, list(SLEWS), list(LOADS),
                                       np.maximum.reduce([table.delay for table in states]),
                                       np.maximum.reduce([table.slew for table in states]), crossings=[]))
    return tables


def timing_groups(path):
    library = parse_liberty(path.read_text())
    [written] = library.get_groups("cell")
    [output] = [pin for pin in written.get_groups("pin") if str(pin["direction"]) == "output"]
    return output.get_groups("timing")


@pytest.mark.parametrize("name, when_groups, defaults", [
    ("sg13g2_xor2_1", 4, 2),
    ("sg13g2_mux2_1", 6, 3),
    ("sg13g2_a221oi_1", 21, 5),
    ("sg13g2_nand3b_1", 0, 0),
])
def test_when_and_default_groups_written(tmp_path, table, corner, typ_header, name, when_groups, defaults):
    cell = table[name]
    path = write(tmp_path / f"{name}.lib", cell, corner, typ_header, fake_tables_with_defaults(cell, 1.0))
    groups = timing_groups(path)
    with_when = [group for group in groups if group["when"] is not None]
    assert len(with_when) == when_groups
    assert len(groups) - len(with_when) == defaults + (len(cell.inputs) if not defaults else 0)
    for group in with_when:
        assert str(group["sdf_cond"]).startswith('"(') and "1'b" in str(group["sdf_cond"])
        assert len(group.get_groups("cell_rise")) == len(group.get_groups("cell_fall")) == 1

    entries = checks.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == 2 * len(groups)
    for entry in entries:
        checks.view_of(cell, entry, path)


def test_xor_default_group_is_non_unate_and_largest(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables(cell, 1.0)

    # the slower state alternates from point to point, so the largest table is neither state's
    states = [table for table in tables if table.arc.pin == "A" and table.arc.output_edge == "fall"]
    checker = np.indices((3, 3)).sum(axis=0) % 2
    for number, state in enumerate(states):
        lead = checker if number == 0 else 1 - checker
        state.delay = state.delay + lead * 20 * PS
        state.slew = state.slew + (1 - lead) * 25 * PS
    for group in cells.default_groups([table.arc for table in tables]):
        members = [table for table in tables if table.arc in group.states]
        tables.append(refine.ArcTable(group, list(SLEWS), list(LOADS), np.maximum.reduce([t.delay for t in members]),
                                       np.maximum.reduce([t.slew for t in members]), crossings=[]))
    largest_delay = np.maximum(states[0].delay, states[1].delay)
    largest_slew = np.maximum(states[0].slew, states[1].slew)
    for state in states:
        assert np.abs(largest_delay - state.delay).max() > 10 * PS
        assert np.abs(largest_slew - state.slew).max() > 10 * PS

    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    entries = checks.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    [default] = [entry for entry in entries if entry["pin"] == "A" and not entry["when"] and entry["edge"] == "fall"]
    assert default["sense"] == "non_unate"
    np.testing.assert_allclose(default["delay"], largest_delay, rtol=5e-6)
    np.testing.assert_allclose(default["slew"], largest_slew, rtol=5e-6)
    senses = {entry["when"]: entry["sense"] for entry in entries if entry["pin"] == "A"}
    assert senses == {"!B": "positive_unate", "B": "negative_unate", "": "non_unate"}


def test_every_table_shape_has_its_template(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    wide = [table for table in tables if table.arc.output_edge == "rise"]
    for table in wide:
        table.loads = table.loads + [90 * FF]
        table.delay = np.hstack([table.delay, table.delay[:, -1:] + 5 * PS])
        table.slew = np.hstack([table.slew, table.slew[:, -1:] + 5 * PS])
    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    library = parse_liberty(path.read_text())
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert set(templates) == {"delay_template_3x3", "delay_template_3x4"}
    for group in timing_groups(path):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            [lookup] = group.get_groups(kind)
            template = templates[str(lookup.args[0])]
            for index in ("index_1", "index_2"):
                assert len(str(lookup[index]).split(",")) == len(str(template[index]).split(","))


def test_two_tables_for_one_group_fail(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_inv_1"]
    tables = fake_tables(cell, 1.0)
    tables.append(tables[0])
    with pytest.raises(liberty.LibertyError, match="two rise tables|two fall tables"):
        write(tmp_path / "sg13g2_inv_1.lib", cell, corner, typ_header, tables)


# an edge left out after refinement

def test_group_with_one_edge_left_out_reads_back(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_xor2_1"]
    tables = [table for table in fake_tables_with_defaults(cell, 1.0)
              if table.arc.name != "sg13g2_xor2_1/A-X/default/fall"]
    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    entries = checks.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == len(tables) == 11
    defaults = [(entry["pin"], entry["edge"]) for entry in entries if not entry["when"]]
    assert sorted(defaults) == [("A", "rise"), ("B", "fall"), ("B", "rise")]
    for entry in entries:
        checks.view_of(cell, entry, path)


@pytest.mark.parametrize("cut", ["fall_transition", "both"])
def test_group_with_half_an_edge_or_no_table_fails(tmp_path, table, corner, typ_header, cut):
    cell = table["sg13g2_inv_1"]
    path = write(tmp_path / "sg13g2_inv_1.lib", cell, corner, typ_header, fake_tables(cell, 1.0))
    kinds = ["fall_transition"] if cut == "fall_transition" else ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    text = path.read_text()
    for kind in kinds:
        start = text.index(f"        {kind} (")
        end = text.index("        }\n", start) + len("        }\n")
        text = text[:start] + text[end:]
    path.write_text(text)
    with pytest.raises(checks.CheckError, match="0 fall_transition tables" if cut != "both" else "no table"):
        checks.read_tables(path, typ_header.time_scale, typ_header.cap_scale)


# three-state groups

CASES = Path(__file__).parent / "cases"
Z_CAPACITANCE = {"rise": 4.41597 * FF, "fall": 4.86171 * FF}
STA_LOAD = 0.0123


def fake_three_state_tables(cell):
    tables = []
    for number, arc in enumerate(cells.all_arcs(cell)):
        delay = np.array([[20.0 + 5 * i + 2 * j + 0.3 * i * j for j in range(3)] for i in range(3)]) * PS
        delay += 1.5 * PS * number
        slew = delay if arc.released else delay * 0.8
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay, slew, crossings=[]))
    return tables


@pytest.fixture
def ebufn_file(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_ebufn_2"]
    capacitances = {pin: CAPACITANCE for pin in cell.inputs}
    capacitances[cell.output] = Z_CAPACITANCE
    return write(tmp_path / "sg13g2_ebufn_2.lib", cell, corner, typ_header, fake_three_state_tables(cell),
                 capacitances)


def test_three_state_groups_written(ebufn_file):
    library = parse_liberty(ebufn_file.read_text())
    [pin] = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if str(pin.args[0]) == "Z"]
    assert str(pin["three_state"]).strip('"') == "TE_B"
    assert float(pin["rise_capacitance"]) == pytest.approx(4.41597e-3, rel=5e-6)
    assert float(pin["fall_capacitance"]) == pytest.approx(4.86171e-3, rel=5e-6)
    groups = [(str(timing["related_pin"]).strip('"'), str(timing["timing_type"]), str(timing["timing_sense"]),
               timing["when"], sorted(group.group_name for group in timing.groups))
              for timing in pin.get_groups("timing")]
    tables = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert groups == [
        ("A", "combinational", "positive_unate", None, tables),
        ("TE_B", "three_state_enable", "negative_unate", None, tables),
        ("TE_B", "three_state_disable", "positive_unate", None, tables),
    ]


def run_sta(ebufn_file, tmp_path):
    environment = dict(os.environ, OPAL_LIBERTY=str(ebufn_file), OPAL_VERILOG=str(CASES / "ebufn_2_top.v"),
                       OPAL_LOAD=f"{STA_LOAD:g}")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "ebufn_2_edges.tcl")],
                             cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    assert "Warning" not in process.stdout + process.stderr, process.stdout + process.stderr
    edges, dcalc = process.stdout.split("== edges", 1)[1].split("== dcalc", 1)
    return edges, dcalc


def test_opensta_enables_only_on_falling_and_disables_only_on_rising_te_b(ebufn_file, tmp_path):
    edges, _ = run_sta(ebufn_file, tmp_path)
    found = re.findall(r"^TE_B -> Z tristate (enable|disable)$|^\s+([\^v]) -> (\S+) ", edges, re.M)
    kinds = {}
    current = None
    for kind, input_edge, output in found:
        if kind:
            current = kind
            kinds[current] = set()
        else:
            kinds[current].add((input_edge, output))
    assert kinds == {"enable": {("v", "Z1"), ("v", "Z0")}, "disable": {("^", "0Z"), ("^", "1Z")}}


def test_opensta_adds_the_three_state_pin_to_its_load(ebufn_file, tmp_path):
    _, dcalc = run_sta(ebufn_file, tmp_path)
    loads = re.findall(r"^A ([\^v]) -> Z [\^v]\n.*?total_output_net_capacitance = ([0-9.]+)", dcalc, re.M | re.S)
    assert {edge: float(value) for edge, value in loads} == {
        "^": pytest.approx(STA_LOAD + 4.41597e-3, rel=0, abs=1e-6),
        "v": pytest.approx(STA_LOAD + 4.86171e-3, rel=0, abs=1e-6),
    }


# OpenSTA takes the largest slew over every arc into Z, so a disable arc must not raise it

def merged_slew_tables(cell):
    tables = []
    for arc in cells.all_arcs(cell):
        grid = np.array([[1.0 + 0.2 * i + 0.1 * j + 0.01 * i * j for j in range(3)] for i in range(3)])
        if arc.released:
            delay = slew = 500 * PS * grid
        elif arc.timing_type == "three_state_enable":
            delay, slew = 40 * PS * grid, 10 * PS * grid
        else:
            delay, slew = 30 * PS * grid, 25 * PS * grid
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay, slew, crossings=[]))
    written = []
    for edge in ("rise", "fall"):
        written += refine.released_transitions([table for table in tables if table.arc.output_edge == edge])
    return written


def test_disable_transition_leaves_the_data_path_slew(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_ebufn_2"]
    capacitances = {pin: CAPACITANCE for pin in cell.inputs}
    capacitances[cell.output] = Z_CAPACITANCE
    tables = merged_slew_tables(cell)
    path = write(tmp_path / "sg13g2_ebufn_2.lib", cell, corner, typ_header, tables, capacitances)
    inverter = table["sg13g2_inv_1"]
    receiver = write(tmp_path / "sg13g2_inv_1.lib", inverter, corner, typ_header, fake_tables(inverter, 1.0))
    slew = 50 * PS
    environment = dict(os.environ, OPAL_LIBERTY=str(path), OPAL_RECEIVER=str(receiver),
                       OPAL_VERILOG=str(CASES / "ebufn_2_inv_top.v"), OPAL_SLEW=f"{slew / typ_header.time_scale:g}")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "ebufn_2_inv_slew.tcl")],
                             cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    receiver_part = process.stdout.split("Cell: sg13g2_inv_1", 1)[1]
    seen = [float(value) * typ_header.time_scale
            for value in re.findall(r"input_net_transition = ([0-9.]+)", receiver_part)]
    assert seen
    edge_load = {edge: CAPACITANCE[edge] + Z_CAPACITANCE[edge] for edge in ("rise", "fall")}
    data = [measure.bilinear(SLEWS, LOADS, table.slew, slew, edge_load[table.arc.output_edge])
            for table in tables if table.arc.timing_type == "combinational"]
    assert sorted(set(seen)) == [pytest.approx(value, rel=1e-4, abs=0) for value in sorted(data)]
    assert max(seen) < 100 * PS
