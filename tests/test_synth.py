import numpy as np
import pytest

from opaldrift import cells, kit, liberty, refine, synth
from tables import linear_crossings

PS = 1e-12
FF = 1e-15
SLEWS = [18.6 * PS, 96.6 * PS, 250 * PS]
LOADS = [1 * FF, 23.4 * FF, 61.2 * FF]
CAPACITANCE = {"rise": 2 * FF, "fall": 2.2 * FF}


def written(folder, names, typ_header):
    table = cells.load_cells()
    corner = kit.get_corner("tt_1p20V_25C")
    areas = kit.cell_areas(names)
    paths = []
    for name in names:
        cell = table[name]
        arcs = cells.all_arcs(cell)
        tables = []
        for view in arcs + cells.default_groups(arcs):
            delay = np.array([[20 + 0.3 * i + 2 * j for j in range(3)] for i in range(3)]) * PS * areas[name] / 5
            slew = np.array([[10 + 0.2 * i + 3 * j for j in range(3)] for i in range(3)]) * PS
            tables.append(refine.ArcTable(view, list(SLEWS), list(LOADS), delay, slew,
                                          crossings=linear_crossings(delay, slew, view.output_edge)))
        capacitances = {pin: CAPACITANCE for pin in cell.inputs}
        if cell.three_state:
            capacitances[cell.output] = CAPACITANCE
        path = folder / f"{name}.lib"
        liberty.write_cell_library(path, cell, corner, typ_header, tables, capacitances, areas[name])
        paths.append(path)
    return paths


BUILT = [name for name, cell in cells.load_cells().items() if cell.built and cell.library == "sg13g2_stdcell"]


def test_adder_maps_onto_the_written_cells_only(kit_environment, tmp_path, typ_header):
    paths = written(tmp_path / "lib", BUILT, typ_header)
    counts = synth.map_design(paths, tmp_path / "map")
    assert counts and set(counts) <= set(BUILT)
    assert all(count > 0 for count in counts.values())
    assert (tmp_path / "map" / "yosys.log").exists()


def test_merged_library_keeps_every_cell_and_one_template_a_shape(kit_environment, tmp_path, typ_header):
    paths = written(tmp_path / "lib", ["sg13g2_inv_1", "sg13g2_xor2_1"], typ_header)
    text, names = synth.merge_libraries(paths, "merged")
    assert names == ["sg13g2_inv_1", "sg13g2_xor2_1"]
    assert text.count("lu_table_template (delay_template_3x3)") == 1
    assert text.count("cell (sg13g2_") == 2


def test_library_without_an_inverter_fails_to_map(kit_environment, tmp_path, typ_header):
    # the same cells map once the inverter is added, so the failure is the inverter's absence
    paths = written(tmp_path / "lib", ["sg13g2_buf_8", "sg13g2_xor2_1", "sg13g2_nand2_1", "sg13g2_inv_1"], typ_header)
    counts = synth.map_design(paths, tmp_path / "with")
    assert "sg13g2_inv_1" in counts

    with pytest.raises(synth.SynthError, match="yosys exited .* mapping adder4 .*ABC") as caught:
        synth.map_design(paths[:3], tmp_path / "without")
    assert str(tmp_path / "without" / "yosys.log") in str(caught.value)


def test_unequal_headers_fail(kit_environment, tmp_path, typ_header):
    paths = written(tmp_path / "lib", ["sg13g2_inv_1", "sg13g2_nand2_1"], typ_header)
    text = paths[1].read_text()
    paths[1].write_text(text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(synth.SynthError, match="header differs"):
        synth.merge_libraries(paths, "merged")


def test_missing_garbled_or_doubled_file_fails(kit_environment, tmp_path, typ_header):
    paths = written(tmp_path / "lib", ["sg13g2_inv_1", "sg13g2_nand2_1"], typ_header)
    with pytest.raises(synth.SynthError, match="no such Liberty"):
        synth.merge_libraries([paths[0], tmp_path / "sg13g2_mux2_1.lib"], "merged")
    with pytest.raises(synth.SynthError, match="no written Liberty"):
        synth.merge_libraries([], "merged")
    with pytest.raises(synth.SynthError, match="more than one file"):
        synth.merge_libraries([paths[0], paths[0]], "merged")
    paths[1].write_text(paths[1].read_text()[:400])
    with pytest.raises(synth.SynthError, match="cannot parse"):
        synth.merge_libraries(paths, "merged")


def fake_yosys(stat):
    def run(command, cwd, capture_output, text):
        if stat is not None:
            (cwd / "stat.json").write_text(stat)
        return type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})()
    return run


@pytest.mark.parametrize("stat, words", [
    ('{"modules": {"\\\\adder4": {"num_cells_by_type": {"$_AND_": 2, "sg13g2_inv_1": 1}}}}', "not in the written library: $_AND_"),
    ('{"modules": {"\\\\adder4": {"num_cells_by_type": {}}}}', "no cell"),
    ('{"modules": {"\\\\adder4": {', "no cell counts"),
    (None, "no cell counts"),
])
def test_unmapped_or_missing_counts_fail(kit_environment, tmp_path, typ_header, monkeypatch, stat, words):
    paths = written(tmp_path / "lib", ["sg13g2_inv_1", "sg13g2_nand2_1"], typ_header)
    monkeypatch.setattr(synth.subprocess, "run", fake_yosys(stat))
    with pytest.raises(synth.SynthError) as caught:
        synth.map_design(paths, tmp_path / "map")
    assert words in str(caught.value)
