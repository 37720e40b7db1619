import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from opaldrift import cells, decks, kit, liberty, library, measure, refine, unseen
from tables import linear_crossings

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
        delay, slew = delay * scale * PS + offset, slew * scale * PS + offset
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay, slew,
                                       crossings=linear_crossings(delay, slew, arc.output_edge)))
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
    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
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
        delay = np.maximum.reduce([table.delay for table in states])
        slew = np.maximum.reduce([table.slew for table in states])
        tables.append(refine.ArcTable(group, list(SLEWS), list(LOADS), delay, slew,
                                       crossings=linear_crossings(delay, slew, group.output_edge)))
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

    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == 2 * len(groups)
    for entry in entries:
        library.view_of(cell, entry, path)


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
        state.crossings = linear_crossings(state.delay, state.slew, state.arc.output_edge)
    for group in cells.default_groups([table.arc for table in tables]):
        members = [table for table in tables if table.arc in group.states]
        delay = np.maximum.reduce([t.delay for t in members])
        slew = np.maximum.reduce([t.slew for t in members])
        tables.append(refine.ArcTable(group, list(SLEWS), list(LOADS), delay, slew,
                                       crossings=linear_crossings(delay, slew, group.output_edge)))
    largest_delay = np.maximum(states[0].delay, states[1].delay)
    largest_slew = np.maximum(states[0].slew, states[1].slew)
    for state in states:
        assert np.abs(largest_delay - state.delay).max() > 10 * PS
        assert np.abs(largest_slew - state.slew).max() > 10 * PS

    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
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
        table.crossings = linear_crossings(table.delay, table.slew, table.arc.output_edge)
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
    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == len(tables) == 11
    defaults = [(entry["pin"], entry["edge"]) for entry in entries if not entry["when"]]
    assert sorted(defaults) == [("A", "rise"), ("B", "fall"), ("B", "rise")]
    for entry in entries:
        library.view_of(cell, entry, path)


@pytest.mark.parametrize("cut", ["fall_transition", "both"])
def test_group_with_half_an_edge_or_no_table_fails(tmp_path, table, corner, typ_header, cut):
    cell = table["sg13g2_inv_1"]
    path = write(tmp_path / "sg13g2_inv_1.lib", cell, corner, typ_header, fake_tables(cell, 1.0))
    kinds = ["fall_transition"] if cut == "fall_transition" else ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    text = path.read_text()
    for kind in kinds:
        start = text.index(f"        {kind} (")
        end = text.index("\n        }\n", start) + len("\n        }\n")
        text = text[:start] + text[end:]
    path.write_text(text)
    with pytest.raises(library.CheckError, match="0 fall_transition tables" if cut != "both" else "no table"):
        library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)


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
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay, slew,
                                       crossings=linear_crossings(delay, slew, arc.output_edge)))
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
               str(timing["when"]).strip('"'), sorted(group.group_name for group in timing.groups))
              for timing in pin.get_groups("timing")]
    tables = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    # each three-state group holds the output edge that its level of A gives, and the data group names
    # the level of TE_B that drives Z
    assert groups == [
        ("A", "combinational", "positive_unate", "!TE_B", tables),
        ("TE_B", "three_state_enable", "negative_unate", "!A", ["cell_fall", "fall_transition"]),
        ("TE_B", "three_state_enable", "negative_unate", "A", ["cell_rise", "rise_transition"]),
        ("TE_B", "three_state_disable", "positive_unate", "!A", ["cell_rise", "rise_transition"]),
        ("TE_B", "three_state_disable", "positive_unate", "A", ["cell_fall", "fall_transition"]),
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
            kinds.setdefault(current, set())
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
        tables.append(refine.ArcTable(arc, list(SLEWS), list(LOADS), delay, slew,
                                       crossings=linear_crossings(delay, slew, arc.output_edge)))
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


# ECSM waveforms

def xor_library(tmp_path, table, corner, typ_header, tables=None):
    cell = table["sg13g2_xor2_1"]
    tables = tables if tables is not None else fake_tables_with_defaults(cell, 1.0)
    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    return cell, tables, path


def test_every_driven_table_carries_a_waveform_at_each_point(tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert len(entries) == len(tables)
    for entry in entries:
        assert len(entry["waveforms"]) == len(SLEWS) * len(LOADS)
        volts, times = entry["waveforms"][0]
        np.testing.assert_allclose(volts, [corner.vdd * share / 100 for share in decks.ECSM_LEVELS], rtol=1e-6)
        # the 50 % time of every waveform is the delay table's entry, and its 20 to 80 % span the slew
        middle = decks.ECSM_LEVELS.index(50)
        low, high = decks.ECSM_LEVELS.index(20), decks.ECSM_LEVELS.index(80)
        for number, (_, times) in enumerate(entry["waveforms"]):
            i, j = divmod(number, len(LOADS))
            assert times[middle] == pytest.approx(entry["delay"][i, j], rel=2e-6, abs=0)
            # both times are rounded to six digits as written, so their difference is known to about 1e-4
            assert abs(times[high] - times[low]) == pytest.approx(entry["slew"][i, j], rel=1e-4, abs=0)


def test_released_output_carries_no_waveform(ebufn_file, typ_header):
    entries = library.read_tables(ebufn_file, typ_header.time_scale, typ_header.cap_scale)
    assert {entry["type"] for entry in entries if entry["waveforms"] is None} == {"three_state_disable"}
    assert all(entry["waveforms"] for entry in entries if entry["type"] != "three_state_disable")


def moved_crossings(table, change):
    """The crossings of one table with change(share, time, middle) at its last point alone."""
    crossings = [[dict(point) for point in row] for row in table.crossings]
    last = crossings[-1][-1]
    middle = last[50]
    crossings[-1][-1] = {share: change(share, time, middle) for share, time in last.items()}
    return crossings


@pytest.mark.parametrize("scale", [1000.0, 1.001, 1 + 1.5e-5])
def test_waveform_off_its_tables_is_refused(tmp_path, table, corner, typ_header, scale):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    tables[3].crossings = moved_crossings(tables[3], lambda share, time, middle: time * scale)
    with pytest.raises(liberty.LibertyError, match=f"{tables[3].arc.name}: waveform's 50 % time .* at slew "
                                                   f"2.501e-10 s, load 6.123e-14 F"):
        write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)


@pytest.mark.parametrize("stretch", [1.3, 1 + 1.5e-5])
def test_waveform_whose_span_is_off_the_slew_is_refused(tmp_path, table, corner, typ_header, stretch):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    # stretched about its 50 % time, so that only the 20 to 80 % span moves
    tables[3].crossings = moved_crossings(tables[3], lambda share, time, middle: middle + stretch * (time - middle))
    with pytest.raises(liberty.LibertyError, match=f"{tables[3].arc.name}: waveform's 20 to 80 % span .* at slew "
                                                   f"2.501e-10 s, load 6.123e-14 F"):
        write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)


@pytest.mark.parametrize("change", [
    lambda share, time, middle: time * (1 + 0.5e-5),
    lambda share, time, middle: middle + (1 + 0.5e-5) * (time - middle),
])
def test_waveform_within_the_rounding_is_written(tmp_path, table, corner, typ_header, change):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    tables[3].crossings = moved_crossings(tables[3], change)
    write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)


@pytest.mark.parametrize("garble, words", [
    (lambda text: text.replace('index_1 ("0.06, 0.12,', 'index_1 ("0.12, 0.06,', 1), "voltages that do not rise"),
    (lambda text: re.sub(r'(ecsm_waveform \(4\) \{\n\s*index_1 \("[^"]*"\);\n)\s*values \("[^"]*"\);\n', r"\1", text, count=1),
     "lacks its index_1 or its values"),
    (lambda text: re.sub(r'(ecsm_waveform \(4\) \{\n\s*index_1 \("[^"]*"\);\n\s*values \(")[^,]*, ', r"\1", text, count=1),
     "11 voltages and 10 times"),
    (lambda text: text.replace("ecsm_waveform (8)", "ecsm_waveform (9)", 1), "ecsm_waveform \\(9\\) stands where \\(8\\)"),
    (lambda text: re.sub(r'(ecsm_waveform \(4\) \{\n\s*index_1 \("[^"]*"\);\n\s*values \(")([^,]*), ([^,]*), ', r"\1\3, \2, ",
                         text, count=1), "ecsm_waveform \\(4\\) has times that do not follow a (rise|fall) edge"),
])
def test_garbled_waveform_fails_naming_the_arc(tmp_path, table, corner, typ_header, garble, words):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    path.write_text(garble(path.read_text()))
    with pytest.raises(library.CheckError, match=f"sg13g2_xor2_1 [AB] .*: .*{words}"):
        library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)


def test_waveform_interpolation_off_the_grid_and_in_the_last_interval():
    slews, loads = [10 * PS, 40 * PS, 100 * PS], [1 * FF, 5 * FF, 20 * FF]
    volts = np.array([0.06, 0.6, 1.14])
    # every corner of every interval differs, and each level has its own surface
    def surface(level, i, j):
        return (10 + 7 * i + 3 * j + 1.3 * i * j + 0.4 * j * j + 20 * level) * PS
    waveforms = [(volts, np.array([surface(level, i, j) for level in range(3)])) for i in range(3) for j in range(3)]
    entry = {"cell": "c", "pin": "A", "edge": "rise", "slews": slews, "loads": loads, "waveforms": waveforms}
    for slew, load, i, j in ((25 * PS, 2 * FF, 0, 0), (85 * PS, 17 * FF, 1, 1)):
        tx = (slew - slews[i]) / (slews[i + 1] - slews[i])
        ty = (load - loads[j]) / (loads[j + 1] - loads[j])
        _, found = library.waveform_at(entry, slew, load)
        for level in range(3):
            expected = ((1 - tx) * (1 - ty) * surface(level, i, j) + tx * (1 - ty) * surface(level, i + 1, j)
                        + (1 - tx) * ty * surface(level, i, j + 1) + tx * ty * surface(level, i + 1, j + 1))
            assert found[level] == pytest.approx(expected, rel=1e-12, abs=0), (slew, load, level)


def test_waveforms_with_unequal_voltages_fail_interpolation():
    first = (np.array([0.06, 0.6]), np.array([1 * PS, 2 * PS]))
    second = (np.array([0.06, 0.66]), np.array([1 * PS, 2 * PS]))
    entry = {"cell": "c", "pin": "A", "edge": "rise", "slews": [1 * PS, 2 * PS], "loads": [1 * FF],
             "waveforms": [first, second]}
    with pytest.raises(library.CheckError, match="differ in their voltages"):
        library.waveform_at(entry, 1.5 * PS, 1 * FF)


def test_driven_table_without_waveforms_needs_its_row(tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    text = re.sub(r"\n {10}ecsm_waveform \(\d+\) \{\n[^}]*\n {10}\}", "", path.read_text())
    assert "ecsm_waveform" not in text
    path.write_text(text)
    entries = library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
    assert entries and all(entry["waveforms"] is None for entry in entries)
    names = library.unlisted_waveforms(cell, path, corner.name, [])
    assert len(names) == len(entries) and "sg13g2_xor2_1/A-X/B0/rise" in names
    rows = [(number, f"opal-drift:left-out-ecsm:{name}/{corner.name}", "playback: by hand")
            for number, name in enumerate(names, 1)]
    assert library.unlisted_waveforms(cell, path, corner.name, rows) == []
    # a row of another corner, or one that leaves the whole group out, does not excuse the waveforms
    other = [(1, f"opal-drift:left-out-ecsm:{names[0]}/ss_1p08V_125C", "playback: by hand"),
             (2, f"opal-drift:left-out:{names[0]}/{corner.name}", "playback: by hand")]
    assert library.unlisted_waveforms(cell, path, corner.name, rows[1:] + other) == [names[0]]




# playback leaves out only the waveforms of a group that misses

def played(group, ratio):
    from opaldrift import playback
    reference = 100 * PS
    return playback.Result(group, "combinational", "rise", "fixture load, last slew interval", 2092.6 * PS, 3.749 * FF,
                           "B=0", reference, reference + ratio * 5 * PS, 200 * PS, 200 * PS)


def table_text(path, name, kind):
    """The text of one table group of a written xor2 file, found by its group's when and edge."""
    for block in path.read_text().split("      timing () {")[1:]:
        if name in block:
            match = re.search(rf"\n        {kind} \(.*?\n        \}}", block, flags=re.S)
            return match[0] if match else None
    raise AssertionError(f"no group with {name}")


@pytest.mark.parametrize("order", [1, -1])
def test_group_that_misses_playback_keeps_its_tables_and_loses_its_waveforms(monkeypatch, tmp_path, table, corner,
                                                                             typ_header, order):
    from opaldrift import build, playback
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    before = path.read_text()
    missing, passing = "sg13g2_xor2_1/A-X/B0/rise", "sg13g2_xor2_1/B-X/A1/rise"
    results = [played(missing, 1.2), played(passing, 0.9)][::order]
    monkeypatch.setattr(playback, "play_cell", lambda *args: (results, [], []))
    setup = type("Setup", (), {"corner": corner, "header": typ_header})()
    stripped = set()
    capacitances = {pin: CAPACITANCE for pin in cell.inputs}
    rows = build.play_back(None, setup, cell, path, tables, capacitances, 5.4432, None, corner.name,
                           "opal-drift characterize", stripped)

    assert stripped == {missing}
    assert list(rows) == [missing]
    assert rows[missing].startswith(f"opal-drift:left-out-ecsm:{missing}/{corner.name}  playback: receiver delay "
                                    f"1.20 times its bound")
    entries = {library.view_of(cell, entry, path).name: entry
               for entry in library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)}
    assert len(entries) == len(tables)
    assert entries[missing]["waveforms"] is None
    assert entries[passing]["waveforms"] is not None
    # the tables of both groups are written as before, and only the missing group's waveforms go
    for kind in ("cell_rise", "cell_fall"):
        assert table_text(path, 'when : "!B"', kind) is not None
    old = before.split("      timing () {")
    new = path.read_text().split("      timing () {")
    assert len(old) == len(new)
    changed = [number for number, (a, b) in enumerate(zip(old, new)) if a != b]
    assert len(changed) == 1 and 'when : "!B"' in new[changed[0]] and 'related_pin : "A"' in new[changed[0]]
    assert "ecsm_waveform" not in new[changed[0]].split("fall_transition")[0].split("rise_transition")[1]
    assert re.sub(r"\n {10}ecsm_waveform \(\d+\) \{\n[^}]*\n {10}\}", "", old[changed[0]].split("fall_transition")[0]) \
        == new[changed[0]].split("fall_transition")[0]
    assert library.unlisted_waveforms(cell, path, corner.name, [(1, rows[missing].split()[0], "x")]) == []


def test_playback_within_its_bound_rewrites_nothing(monkeypatch, tmp_path, table, corner, typ_header):
    from opaldrift import build, playback
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    before = path.read_text()
    results = [played("sg13g2_xor2_1/A-X/B0/rise", 1.0), played("sg13g2_xor2_1/B-X/A1/rise", 0.3)]
    monkeypatch.setattr(playback, "play_cell", lambda *args: (results, [], []))
    setup = type("Setup", (), {"corner": corner, "header": typ_header})()
    stripped = set()
    rows = build.play_back(None, setup, cell, path, tables, {pin: CAPACITANCE for pin in cell.inputs}, 5.4432,
                           None, corner.name, "opal-drift characterize", stripped)
    assert rows == {} and stripped == set()
    assert path.read_text() == before


# playback and the timed paths of a written file together

def written_groups(cell, path, header):
    return {library.view_of(cell, entry, path).name: entry
            for entry in library.read_tables(path, header.time_scale, header.cap_scale)}


def judging_stand_ins(monkeypatch, cell, header, ratios, errors):
    """play_cell and time_cell that judge what the file holds when they are called: each group written with
    waveforms plays back at its ratio of the bound (0.5 unless named), and each group written at all is
    timed at its error in percent (1 unless named). Returns the groups each call saw."""
    from opaldrift import paths, playback
    seen = {"played": [], "timed": []}

    def play_cell(runner, setup, cell, path, budget=None, progress=None):
        names = sorted(name for name, entry in written_groups(cell, path, header).items()
                       if entry["waveforms"] is not None)
        seen["played"].append(names)
        return [played(name, ratios.get(name, 0.5)) for name in names], [], []

    def time_cell(runner, setup, cell, path, folder, slew=None):
        names = sorted(written_groups(cell, path, header))
        seen["timed"].append(names)
        return [paths.PathResult(name, "fixture", "combinational", name.rsplit("/", 1)[1], 100 * PS,
                                 (100 + errors.get(name, 1.0)) * PS, 100 * PS, 0.0, 0.0, 0.0, 0.0)
                for name in names], []

    monkeypatch.setattr(playback, "play_cell", play_cell)
    monkeypatch.setattr(paths, "time_cell", time_cell)
    return seen


def judge(tmp_path, cell, path, tables, corner, header):
    from opaldrift import build
    setup = type("Setup", (), {"corner": corner, "header": header})()
    return build.judge_written(None, None, None, setup, cell, path, tables,
                               {pin: CAPACITANCE for pin in cell.inputs}, 5.4432, corner.name,
                               "opal-drift characterize", tmp_path / "paths")


def test_judged_file_loses_the_waveforms_of_one_group_and_the_whole_of_another(monkeypatch, tmp_path, table, corner,
                                                                               typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    before = written_groups(cell, path, typ_header)
    played_out, timed_out = "sg13g2_xor2_1/A-X/B0/rise", "sg13g2_xor2_1/B-X/A1/fall"
    # playback 1.2 times its bound, and OpenSTA 10.5 % fast
    seen = judging_stand_ins(monkeypatch, cell, typ_header, {played_out: 1.2}, {timed_out: -10.5})

    kept, rows, seconds = judge(tmp_path, cell, path, tables, corner, typ_header)

    # the rise edge of the state goes with its fall, so that the default group times the state on both
    other = "sg13g2_xor2_1/B-X/A1/rise"
    assert [table.arc.name for table in kept] == [table.arc.name for table in tables
                                                  if table.arc.name not in (timed_out, other)]
    assert len(rows) == 3
    assert rows[0].startswith(f"opal-drift:left-out:{timed_out}/{corner.name}  timed path: OpenSTA's arrival -10.50%")
    assert rows[1].startswith(f"opal-drift:left-out:{other}/{corner.name}  other edge: the fall edge of its state")
    assert rows[2].startswith(f"opal-drift:left-out-ecsm:{played_out}/{corner.name}  playback: receiver delay 1.20 "
                              f"times its bound")
    assert len(seconds) == 2 and all(value >= 0 for value in seconds)

    after = written_groups(cell, path, typ_header)
    assert set(after) == set(before) - {timed_out, other}
    assert after[played_out]["waveforms"] is None
    for name, entry in after.items():
        np.testing.assert_array_equal(entry["delay"], before[name]["delay"])
        np.testing.assert_array_equal(entry["slew"], before[name]["slew"])
        if name != played_out:
            assert entry["waveforms"] is not None, name
    pending = [(number, row.split(None, 1)[0], row.split(None, 1)[1]) for number, row in enumerate(rows, 1)]
    assert library.unlisted_groups(cell, path, corner.name, pending) == []
    assert library.unlisted_waveforms(cell, path, corner.name, pending) == []

    # playback runs again once the timed paths have left a group out, and then sees neither group's waveforms
    assert len(seen["played"]) == 2
    assert played_out in seen["played"][0] and timed_out in seen["played"][0]
    assert played_out not in seen["played"][1] and timed_out not in seen["played"][1]
    assert [timed_out in names for names in seen["timed"]] == [True, False, False]
    assert [other in names for names in seen["timed"]] == [True, False, False]


def test_group_that_misses_both_stands_once_as_left_out(monkeypatch, tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    name = "sg13g2_xor2_1/A-X/B0/rise"
    judging_stand_ins(monkeypatch, cell, typ_header, {name: 1.2}, {name: 10.5})

    kept, rows, _ = judge(tmp_path, cell, path, tables, corner, typ_header)

    other = "sg13g2_xor2_1/A-X/B0/fall"
    assert name not in [table.arc.name for table in kept] and other not in [table.arc.name for table in kept]
    assert len(rows) == 2 and rows[0].startswith(f"opal-drift:left-out:{name}/{corner.name}  timed path: OpenSTA's "
                                                 f"arrival +10.50%")
    assert rows[1].startswith(f"opal-drift:left-out:{other}/{corner.name}  other edge:")
    assert name not in written_groups(cell, path, typ_header)
    pending = [(number, row.split(None, 1)[0], "timed path") for number, row in enumerate(rows, 1)]
    assert library.unlisted_groups(cell, path, corner.name, pending) == []
    assert library.unlisted_waveforms(cell, path, corner.name, pending) == []


def test_judged_file_that_passes_is_written_once(monkeypatch, tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    text = path.read_text()
    # 1.0 of the playback bound and 9.99 % either way stay in
    seen = judging_stand_ins(monkeypatch, cell, typ_header, {"sg13g2_xor2_1/A-X/B0/rise": 1.0},
                             {"sg13g2_xor2_1/B-X/A1/fall": -9.99, "sg13g2_xor2_1/B-X/A1/rise": 9.99})

    kept, rows, _ = judge(tmp_path, cell, path, tables, corner, typ_header)

    assert kept == tables and rows == []
    assert path.read_text() == text
    assert len(seen["played"]) == 1 and len(seen["timed"]) == 1


# the unseen points leave out a group whose tables miss, and only the waveforms of one whose crossings miss

def unseen_run(entry, point, crossing_shift=0.0, delay_shift=0.0):
    """The run at an unseen point as the written tables and waveform give it, interpolated, with the 20 %
    crossing moved by crossing_shift and the delay by delay_shift."""
    volts, times = library.waveform_at(entry, *point)
    crossings = {share: time for share, time in zip(decks.ECSM_LEVELS, times)}
    crossings[20] += crossing_shift
    delay = measure.bilinear(entry["slews"], entry["loads"], entry["delay"], *point) + delay_shift
    slew = measure.bilinear(entry["slews"], entry["loads"], entry["slew"], *point)
    return measure.Point(delay, slew, crossings)


def judge_at_unseen(monkeypatch, cell, path, tables, corner, typ_header, judged):
    from opaldrift import build
    monkeypatch.setattr(unseen, "unseen_runs", lambda *args: judged)
    setup = type("Setup", (), {"corner": corner, "header": typ_header, "vdd": corner.vdd,
                               "swing": lambda self, cell, pin: corner.vdd})()
    return build.judge_unseen(None, setup, cell, path, tables, {pin: CAPACITANCE for pin in cell.inputs}, 5.4432, None,
                              corner.name, "opal-drift characterize")


def written_entries(cell, path, typ_header):
    return {library.view_of(cell, entry, path).name: entry
            for entry in library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)}


@pytest.mark.parametrize("order", [1, -1])
def test_group_whose_unseen_crossings_miss_loses_only_its_waveforms(monkeypatch, tmp_path, table, corner, typ_header,
                                                                    order):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    entries = written_entries(cell, path, typ_header)
    missing, passing = "sg13g2_xor2_1/A-X/B0/rise", "sg13g2_xor2_1/B-X/A1/rise"
    point = ((SLEWS[1] + SLEWS[2]) / 2, (LOADS[0] + LOADS[1]) / 2)
    # these slews lie below 40 ps, so the bound is 2 ps: 2.1 ps misses and 1.9 ps does not
    assert unseen_run(entries[missing], point).slew < 40 * PS and unseen_run(entries[passing], point).slew < 40 * PS
    judged = [(library.view_of(cell, entries[missing], path), [point], entries[missing],
               {point: unseen_run(entries[missing], point, 2.1 * PS)}),
              (library.view_of(cell, entries[passing], path), [point], entries[passing],
               {point: unseen_run(entries[passing], point, 1.9 * PS)})]
    before = path.read_text()
    kept, rows, worst = judge_at_unseen(monkeypatch, cell, path, tables, corner, typ_header, judged[::order])
    assert kept == tables
    assert worst[1] == missing and worst[0] == pytest.approx(2.1 / 2.0)
    assert len(rows) == 1 and rows[0].startswith(
        f"opal-drift:left-out-ecsm:{missing}/{corner.name}  unseen crossings: the 20 % crossing "
        f"{2.1e-12 / 2e-12:.2f} times its bound")
    after = written_entries(cell, path, typ_header)
    assert after[missing]["waveforms"] is None and after[passing]["waveforms"] is not None
    assert set(after) == set(entries)
    for name in entries:
        np.testing.assert_array_equal(after[name]["delay"], entries[name]["delay"])
        np.testing.assert_array_equal(after[name]["slew"], entries[name]["slew"])
    assert path.read_text() != before


@pytest.mark.parametrize("order", [1, -1])
def test_group_whose_unseen_delay_misses_is_left_out_whole(monkeypatch, tmp_path, table, corner, typ_header, order):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    entries = written_entries(cell, path, typ_header)
    missing, passing = "sg13g2_xor2_1/A-X/B0/rise", "sg13g2_xor2_1/B-X/A1/rise"
    point = ((SLEWS[1] + SLEWS[2]) / 2, (LOADS[0] + LOADS[1]) / 2)
    # these delays lie below 40 ps, so the bound is 2 ps: 2.1 ps misses and 1.9 ps does not
    assert unseen_run(entries[missing], point).delay < 40 * PS and unseen_run(entries[passing], point).delay < 40 * PS
    judged = [(library.view_of(cell, entries[missing], path), [point], entries[missing],
               {point: unseen_run(entries[missing], point, delay_shift=2.1 * PS)}),
              (library.view_of(cell, entries[passing], path), [point], entries[passing],
               {point: unseen_run(entries[passing], point, delay_shift=1.9 * PS)})]
    kept, rows, _ = judge_at_unseen(monkeypatch, cell, path, tables, corner, typ_header, judged[::order])
    other = "sg13g2_xor2_1/A-X/B0/fall"
    assert [table.arc.name for table in kept] == [table.arc.name for table in tables
                                                  if table.arc.name not in (missing, other)]
    assert len(rows) == 2 and rows[0].startswith(
        f"opal-drift:left-out:{missing}/{corner.name}  unseen points: the delay {2.1e-12 / 2e-12:.2f} times its bound")
    assert rows[1].startswith(f"opal-drift:left-out:{other}/{corner.name}  other edge: the rise edge of its state")
    after = written_entries(cell, path, typ_header)
    assert missing not in after and other not in after
    assert passing in after and after[passing]["waveforms"] is not None
    assert library.unlisted_groups(cell, path, corner.name, [(number, row.split()[0], "x")
                                                             for number, row in enumerate(rows, 1)]) == []


def test_crossings_within_their_bound_rewrite_nothing(monkeypatch, tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    [entry] = [entry for entry in library.read_tables(path, typ_header.time_scale, typ_header.cap_scale)
               if library.view_of(cell, entry, path).name == "sg13g2_xor2_1/A-X/B0/rise"]
    point = (SLEWS[2] * 0.9, LOADS[2] * 0.9)
    run = unseen_run(entry, point)
    # the floor: 5 % of this slew is below 2 ps, so 1.9 ps off stays inside the 2 ps floor
    assert 0.05 * run.slew < 2 * PS
    run.crossings[95] += 1.9 * PS
    before = path.read_text()
    kept, rows, worst = judge_at_unseen(monkeypatch, cell, path, tables, corner, typ_header,
                              [(library.view_of(cell, entry, path), [point], entry, {point: run})])
    assert kept == tables and rows == [] and worst[0] == pytest.approx(0.95)
    assert path.read_text() == before


def test_waveform_count_reads_a_file_whose_delay_and_slew_indices_differ(tmp_path, table, corner, typ_header):
    from opaldrift import build
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    assert build.waveform_tables(path) == len(tables)
    text = path.read_text()
    start = text.index("cell_rise (")
    index = re.search(r'index_2 \("([^"]*)"\)', text[start:])
    moved = index[1].replace("0.0234", "0.0235", 1)
    assert moved != index[1]
    path.write_text(text[:start] + text[start:].replace(index[1], moved, 1))
    with pytest.raises(library.CheckError, match="different indices"):
        library.read_tables(path, 1.0, 1.0)
    assert build.waveform_tables(path) == len(tables)


# pending rows that the written file contradicts

def test_stale_rows_are_found_and_true_rows_pass(tmp_path, table, corner, typ_header):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    kept, stripped = "sg13g2_xor2_1/A-X/B0/rise", "sg13g2_xor2_1/B-X/A1/rise"
    gone, other = "sg13g2_xor2_1/A-X/B1/fall", "sg13g2_xor2_1/A-X/B1/rise"
    liberty.write_cell_library(path, cell, corner, typ_header, [t for t in tables if t.arc.name not in (gone, other)],
                               {pin: CAPACITANCE for pin in cell.inputs}, 5.4432, without_waveforms={stripped})
    name = corner.name
    true_rows = [(1, f"opal-drift:left-out:{gone}/{name}", "x"), (2, f"opal-drift:left-out-ecsm:{stripped}/{name}", "x"),
                 (3, f"opal-drift:left-out:{kept}/ss_1p08V_125C", "another corner"),
                 (4, f"opal-drift:left-out:sg13g2_inv_1/A-Y/none/rise/{name}", "another cell")]
    assert library.stale_rows(cell, path, name, true_rows) == []
    stale = [(5, f"opal-drift:left-out:{kept}/{name}", "x"), (6, f"opal-drift:left-out-ecsm:{kept}/{name}", "x"),
             (7, f"opal-drift:left-out-ecsm:{gone}/{name}", "x")]
    found = library.stale_rows(cell, path, name, true_rows + stale)
    assert [number for number, _, _ in found] == [5, 6, 7]
    assert "holds this group" in found[0][2] and "holds this group's waveforms" in found[1][2]
    assert "lacks this group" in found[2][2]


def test_summed_points_by_hand():
    entry = {"slews": [1e-11, 2e-11], "loads": [3e-15, 4e-15]}
    found = unseen.summed_points(entry, 0.5e-15)
    assert [slew for slew, _ in found] == [1e-11, 1e-11, 2e-11, 2e-11]
    assert [load for _, load in found] == pytest.approx([3.5e-15, 4.5e-15, 3.5e-15, 4.5e-15], rel=1e-12, abs=0)


def test_a_group_left_out_at_the_unseen_points_takes_its_waveform_row_and_runs_the_steps_again(
        monkeypatch, tmp_path, table, corner, typ_header):
    from opaldrift import build
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    group = "sg13g2_xor2_1/A-X/B0/rise"
    ecsm = f"opal-drift:left-out-ecsm:{group}/{corner.name}  playback: by a stand-in"
    whole = f"opal-drift:left-out:{group}/{corner.name}  unseen points: by a stand-in"
    passes = {"written": 0, "unseen": 0}

    def written(*args):
        passes["written"] += 1
        return args[6], [ecsm] if passes["written"] == 1 else [], (1.0, 2.0)

    def judged(*args):
        passes["unseen"] += 1
        tables_now = args[4]
        if passes["unseen"] == 1:
            return [t for t in tables_now if t.arc.name != group], [whole], None
        return tables_now, [], None

    monkeypatch.setattr(build, "judge_written", written)
    monkeypatch.setattr(build, "judge_unseen", judged)
    kept, rows, seconds = build.judge_cell(None, None, None, None, None, None, cell, path, tables, {}, 5.4432,
                                          corner.name, "opal-drift characterize", tmp_path)
    assert passes == {"written": 2, "unseen": 2}
    assert rows == [whole]
    assert group not in {t.arc.name for t in kept} and len(kept) == len(tables) - 1
    assert seconds[:2] == [2.0, 4.0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_written_pin_without_a_capacitance_fails_naming_it(tmp_path, table, corner, typ_header, edge):
    cell, tables, path = xor_library(tmp_path, table, corner, typ_header)
    assert library.pin_capacitances(path)["B"]["rise"] == pytest.approx(CAPACITANCE["rise"] / 1e-12, rel=1e-5)
    text = path.read_text()
    start = text.index("    pin (B) {")
    end = text.index("\n", text.index(f"{edge}_capacitance", start))
    path.write_text(text[:text.index(f"      {edge}_capacitance", start)] + text[end + 1:])
    with pytest.raises(library.CheckError, match=f"pin B has no {edge}_capacitance"):
        library.pin_capacitances(path)


# a when group is written with both edges or not at all

@pytest.mark.parametrize("gone, kept", [("rise", "fall"), ("fall", "rise")])
def test_writer_refuses_a_when_group_with_one_edge(tmp_path, table, corner, typ_header, gone, kept):
    cell = table["sg13g2_xor2_1"]
    tables = [t for t in fake_tables_with_defaults(cell, 1.0) if t.arc.name != f"sg13g2_xor2_1/A-X/B1/{gone}"]
    with pytest.raises(liberty.LibertyError, match=f"sg13g2_xor2_1/A-X/B1/{kept}: its when group has no {gone} edge"):
        write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)


def test_writer_takes_a_default_group_or_a_lone_group_with_one_edge(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_xor2_1"]
    tables = [t for t in fake_tables_with_defaults(cell, 1.0) if t.arc.name != "sg13g2_xor2_1/A-X/default/rise"]
    assert liberty.half_groups(cell, tables) == []
    write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, tables)
    inverter = table["sg13g2_inv_1"]
    tables = [t for t in fake_tables(inverter, 1.0) if t.arc.output_edge == "fall"]
    assert liberty.half_groups(inverter, tables) == []
    write(tmp_path / "sg13g2_inv_1.lib", inverter, corner, typ_header, tables)


@pytest.mark.parametrize("gone, other", [("sg13g2_xor2_1/B-X/A0/rise", "sg13g2_xor2_1/B-X/A0/fall"),
                                         ("sg13g2_xor2_1/B-X/A0/fall", "sg13g2_xor2_1/B-X/A0/rise")])
def test_the_other_edge_of_a_state_goes_with_a_row(table, corner, gone, other):
    from opaldrift import build
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    kept, rows = build.whole_groups(cell, [t for t in tables if t.arc.name != gone], corner.name)
    assert [t.arc.name for t in kept] == [t.arc.name for t in tables if t.arc.name not in (gone, other)]
    edge = gone.rsplit("/", 1)[1]
    assert rows == [f"opal-drift:left-out:{other}/{corner.name}  other edge: the {edge} edge of its state is left "
                    f"out, so the state is left to the pin's default group on both edges"]
    assert build.whole_groups(cell, tables, corner.name) == (tables, [])


def test_a_state_without_its_group_is_covered_by_the_whole_default_group(tmp_path, table, corner, typ_header):
    cell = table["sg13g2_xor2_1"]
    tables = fake_tables_with_defaults(cell, 1.0)
    state = ("sg13g2_xor2_1/A-X/B1/rise", "sg13g2_xor2_1/A-X/B1/fall")
    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header, [t for t in tables if t.arc.name not in state])
    assert library.uncovered_states(cell, path) == []
    write(path, cell, corner, typ_header, tables)
    assert library.uncovered_states(cell, path) == []


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_state_without_its_group_and_a_default_without_the_edge_is_uncovered(tmp_path, table, corner, typ_header,
                                                                                edge):
    cell = table["sg13g2_xor2_1"]
    gone = {"sg13g2_xor2_1/A-X/B1/rise", "sg13g2_xor2_1/A-X/B1/fall", f"sg13g2_xor2_1/A-X/default/{edge}"}
    path = write(tmp_path / "sg13g2_xor2_1.lib", cell, corner, typ_header,
                 [t for t in fake_tables_with_defaults(cell, 1.0) if t.arc.name not in gone])
    assert library.uncovered_states(cell, path) == [f"sg13g2_xor2_1/A-X/B1/{edge}"]


def test_a_when_group_with_one_edge_in_a_file_is_uncovered(tmp_path, table, corner, typ_header):
    cell, _, path = xor_library(tmp_path, table, corner, typ_header)
    text = path.read_text()
    blocks = text.split("      timing () {")
    [number] = [index for index, block in enumerate(blocks)
                if 'related_pin : "A"' in block.split("\n      }\n")[0] and 'when : "B"' in block]
    blocks[number] = re.sub(r"\n {8}cell_rise \(.*?\n {8}\}(?=\n)|\n {8}rise_transition \(.*?\n {8}\}(?=\n)", "",
                            blocks[number], flags=re.S)
    path.write_text("      timing () {".join(blocks))
    assert "sg13g2_xor2_1/A-X/B1/rise" not in {library.view_of(cell, entry, path).name
                                               for entry in library.read_tables(path, 1.0, 1.0)}
    assert library.uncovered_states(cell, path) == ["sg13g2_xor2_1/A-X/B1/rise"]
