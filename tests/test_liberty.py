import numpy as np
import pytest
from liberty.parser import parse_liberty

from opaldrift import cells, checks, kit, liberty, measure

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
        tables.append(measure.ArcTable(arc, list(SLEWS), list(LOADS), delay * scale * PS + offset,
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
