from pathlib import Path

import pytest

from opaldrift import cells, kit, refine

CASES = Path(__file__).parent / "cases"


def test_minimal_header_reads():
    header = kit.read_header(CASES / "header_minimal.lib", ["sg13g2_inv_1"])
    assert header.units["time_unit"] == "1ns"
    assert header.thresholds["slew_derate_from_library"] == 1.0
    assert header.grids["sg13g2_inv_1"]["rise"] == ((0.02, 0.1), (0.001, 0.06))


@pytest.mark.parametrize("case", ["header_garbled.lib", "header_garbled_value.lib"])
def test_garbled_header_names_file_and_attribute(case):
    path = CASES / case
    with pytest.raises(kit.HeaderError) as caught:
        kit.read_header(path)
    assert str(path) in str(caught.value)
    assert "slew_derate_from_library" in str(caught.value)


@pytest.mark.parametrize("case, attribute", [
    ("header_no_derate.lib", "slew_derate_from_library"),
    ("header_no_time_unit.lib", "time_unit"),
])
def test_missing_attribute_names_file_and_attribute(case, attribute):
    path = CASES / case
    with pytest.raises(kit.HeaderError) as caught:
        kit.read_header(path)
    assert str(path) in str(caught.value)
    assert attribute in str(caught.value)


def test_missing_liberty_names_file(tmp_path):
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(kit.HeaderError) as caught:
        kit.read_header(path)
    assert str(path) in str(caught.value)


def test_unknown_kit_lists_known_kits():
    with pytest.raises(kit.KitError) as caught:
        kit.kit_root("nokit")
    assert "nokit" in str(caught.value)
    assert "ihp-sg13g2" in str(caught.value)


def test_unknown_corner_lists_known_corners():
    known = kit.load_corners()
    assert len(known) == 9
    with pytest.raises(kit.KitError) as caught:
        kit.get_corner("nokit_1p20V_25C")
    for name in known:
        assert name in str(caught.value)


def test_unknown_corner_fails_before_anything_is_written(kit_environment, tmp_path, capsys):
    from opaldrift.cli import main
    assert main(["characterize", "--corner", "nokit_1p20V_25C", "--build", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert "unknown corner 'nokit_1p20V_25C'" in message and "ss_1p08V_125C" in message
    assert list(tmp_path.iterdir()) == []


def test_corner_without_a_shipped_header_lists_the_shipped_ones(kit_environment, tmp_path):
    table = tmp_path / "corners.toml"
    table.write_text('[corner.tt_1p20V_25C]\nsection = "mos_tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                     'shipped = "nokit_1p20V_25C"\n')
    corner = kit.load_corners(table)["tt_1p20V_25C"]
    with pytest.raises(kit.KitError) as caught:
        kit.shipped_liberty(corner)
    assert "nokit_1p20V_25C" in str(caught.value) and "typ_1p20V_25C" in str(caught.value)


def test_skewed_corners_take_the_typical_header(kit_environment):
    typical = kit.shipped_liberty(kit.get_corner("tt_1p20V_25C"))
    for name in ("sf_1p20V_25C", "fs_1p20V_25C"):
        assert kit.shipped_liberty(kit.get_corner(name)) == typical


def test_corner_ceilings_come_from_the_corner_table():
    assert kit.ceiling_of("tt_1p20V_25C", "playback_ceiling") == 2000
    assert kit.ceiling_of("tt_1p20V_25C", "playback_ceiling", 5) == 5
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.ceiling_of("nokit_1p20V_25C", "playback_ceiling")
    for key in ("ceiling", "unseen_ceiling"):
        with pytest.raises(kit.KitError, match=f"no corner ceiling '{key}'"):
            kit.ceiling_of("tt_1p20V_25C", key)


@pytest.mark.parametrize("key", ["ceiling", "unseen_ceiling"])
def test_corner_table_may_not_set_a_grid_ceiling(tmp_path, key):
    table = tmp_path / "corners.toml"
    table.write_text('[corner.tt_1p20V_25C]\nsection = "mos_tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                     f'shipped = "typ_1p20V_25C"\n{key} = 14000\n')
    with pytest.raises(kit.KitError, match=f"corner tt_1p20V_25C sets {key}"):
        kit.load_corners(table)


def test_default_ceilings_of_the_typical_corner_are_sums_over_its_cells(kit_environment):
    built = [cell for cell in cells.load_cells().values() if cell.built and cell.library == "sg13g2_stdcell"]
    header = kit.read_header(kit.shipped_liberty(kit.get_corner("tt_1p20V_25C")), [cell.name for cell in built])
    for cell in built:
        for edge in ("rise", "fall"):
            assert [len(axis) for axis in header.grids[cell.name][edge]] == [7, 7]
    arcs = sum(len(cells.all_arcs(cell)) for cell in built)

    assert refine.most_of_cells(refine.most_refined, header, built) == arcs * 29 * 29
    # a driven arc of a three-state output also has a gate point at its load index plus the output's own capacitance
    summed = sum(1 for cell in built if cell.three_state for arc in cells.all_arcs(cell) if not arc.released)
    assert summed == 4
    assert refine.most_of_cells(refine.most_unseen, header, built) == arcs * 3 * 15 * 15 + summed * 15 * 15


# shipped typ header

def test_shipped_units(typ_header):
    assert typ_header.units["time_unit"] == "1ns"
    assert typ_header.units["capacitive_load_unit"] == (1.0, "pf")
    assert typ_header.time_scale == 1e-9
    assert typ_header.cap_scale == 1e-12


def test_shipped_thresholds(typ_header):
    expected = {"input_threshold_pct": 50, "output_threshold_pct": 50,
                "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80}
    for key, value in expected.items():
        for edge in ("rise", "fall"):
            assert typ_header.thresholds[f"{key}_{edge}"] == value
    assert typ_header.thresholds["slew_derate_from_library"] == 1.0


def test_shipped_load_index_per_cell(typ_header):
    for edge in ("rise", "fall"):
        inv_slews, inv_loads = typ_header.grids["sg13g2_inv_1"][edge]
        buf_slews, buf_loads = typ_header.grids["sg13g2_buf_8"][edge]
        assert inv_loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
        assert buf_loads[0] == 0.001
        assert buf_loads[-1] == 2.4
        assert inv_slews == buf_slews
        assert inv_slews[-1] == 2.5074


# staging

def test_cell_is_staged_with_the_subcircuits_it_calls(kit_environment, tmp_path):
    from opaldrift import measure, runs, spice
    source = CASES / "buf_two_stages.sp"
    setup, (cell,) = runs.make_setup("tt_1p20V_25C", tmp_path, ["sg13g2_buf_8"], netlist=source)
    staged = setup.netlist(cell)
    assert staged.parent == tmp_path / "stage"
    names = [line.split()[1] for line in staged.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert names == ["sg13g2_buf_8", "opal_inverter_stage"]

    runner = spice.Runner(tmp_path, jobs=1, quiet=True)
    assert measure.check_truth(runner, setup, cell) == {(0,): 0, (1,): 1}


def test_staged_file_is_named_by_its_text_and_left_alone(kit_environment, tmp_path):
    from opaldrift import cells
    table = cells.load_cells()
    first = kit.stage_cell(table["sg13g2_inv_1"], tmp_path)
    written = first.stat().st_mtime_ns
    assert kit.stage_cell(table["sg13g2_inv_1"], tmp_path) == first
    assert first.stat().st_mtime_ns == written
    other = kit.stage_cell(table["sg13g2_buf_8"], tmp_path, source=CASES / "buf_two_stages.sp")
    kit_buffer = kit.stage_cell(table["sg13g2_buf_8"], tmp_path)
    assert len({first.name, other.name, kit_buffer.name}) == 3
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([first.name, other.name, kit_buffer.name])
