from pathlib import Path

import pytest

from opaldrift import cells, kit, library, measure
from test_simulation import BUFFER_STEP, BUFFER_STOP, FINE_SHARE, fine_edge

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "results" / "corners"
BUFFER = "sg13g2_buf_8"


def written_entries(corner, header):
    return library.read_tables(SAMPLES / corner / f"{BUFFER}.lib", header.time_scale, header.cap_scale)


@pytest.mark.parametrize("corner_name", ["sf_1p20V_25C", "fs_1p20V_25C"])
def test_skewed_corners_carry_the_typical_header(kit_environment, corner_name):
    typical = kit.read_header(kit.shipped_liberty(kit.get_corner("tt_1p20V_25C")), [BUFFER])
    written = SAMPLES / corner_name / f"{BUFFER}.lib"
    text = written.read_text()
    for key, value in typical.thresholds.items():
        assert f"  {key} : {value:g};" in text, key
    assert f'time_unit : "{typical.units["time_unit"]}"' in text
    entries = written_entries(corner_name, typical)
    assert entries
    for entry in entries:
        slews, loads = typical.grids[BUFFER][entry["edge"]]
        for value in slews:
            assert any(abs(value * typical.time_scale - written) < 1e-16 for written in entry["slews"]), value
        for value in loads:
            assert any(abs(value * typical.cap_scale - written) < 1e-19 for written in entry["loads"]), value


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slow_corner_delay_matches_fine_step(kit_environment, tmp_path, edge):
    corner = kit.get_corner("ss_1p08V_125C")
    header = kit.read_header(kit.shipped_liberty(corner), [BUFFER])
    cell = cells.load_cells()[BUFFER]
    arc = {arc.output_edge: arc for arc in cells.combinational_arcs(cell)}[edge]
    entry = [entry for entry in written_entries(corner.name, header) if entry["edge"] == edge][0]
    slew, load = entry["slews"][2], entry["loads"][3]
    reference = fine_edge(corner, tmp_path, cell, arc, slew, load, BUFFER_STEP, BUFFER_STOP)
    assert entry["delay"][2, 3] == pytest.approx(reference["delay"], rel=FINE_SHARE, abs=0)
    assert entry["slew"][2, 3] == pytest.approx(reference["slew"], rel=FINE_SHARE, abs=0)


def test_the_release_corners_are_those_not_left_out(tmp_path):
    import re
    corners = {name: corner for name, corner in kit.load_corners().items() if corner.library == "sg13g2_stdcell"}
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^RELEASE_CORNERS := (.*)$", text, re.M)[1].split()
    assert listed == [name for name, corner in corners.items() if not corner.left_out]
    assert re.search(r"^CORNERS := (.*)$", text, re.M)[1].split() == list(corners)


def test_a_corner_left_out_without_a_reason_fails(tmp_path):
    table = tmp_path / "corners.toml"
    table.write_text('[corner.tt_1p20V_25C]\nsection = "mos_tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                     'shipped = "typ_1p20V_25C"\nleft_out = " "\n')
    with pytest.raises(kit.KitError, match="left out with no reason"):
        kit.load_corners(table)


# signoff's own runs of enable rise items at a slow TE_B into a small load are off, and a fine-step run of the
# same circuit stands in for each: the item's slew and capacitor, A high, Z starting at 0 V, and the
# quantities that signoff's ngspice gave
SIGNOFF_OFF = [
    ("tt_1p20V_25C", ROOT / "results" / "baseline", 2196.3e-12, 5.4993e-15, {"delay": -21.76e-12, "slew": 311.2e-12}),
]


@pytest.mark.parametrize("corner_name, folder, slew, capacitor, signoff", SIGNOFF_OFF, ids=["tt"])
def test_slow_enable_rise_where_signoff_differs_matches_a_fine_step_run(kit_environment, tmp_path, corner_name, folder,
                                                                        slew, capacitor, signoff):
    from test_simulation import EDGE_START, RAMP_SHARE, crossing, three_state_reference
    corner = kit.get_corner(corner_name)
    cell = cells.load_cells()["sg13g2_ebufn_2"]
    header = kit.read_header(kit.shipped_liberty(corner), [cell.name])
    path = folder / corner.name / f"{cell.name}.lib"
    arc = [arc for arc in cells.three_state_arcs(cell)
           if arc.timing_type == "three_state_enable" and arc.output_edge == "rise"][0]
    [entry] = [entry for entry in library.read_tables(path, header.time_scale, header.cap_scale)
               if entry["type"] == "three_state_enable" and entry["edge"] == "rise"]
    own = library.written_pin_loads(path, cell)["rise"] * header.cap_scale
    table = {quantity: measure.bilinear(entry["slews"], entry["loads"], entry[quantity], slew, capacitor + own)
             for quantity in ("delay", "slew")}
    vdd = corner.vdd
    te = f"pwl(0 {vdd} {EDGE_START} {vdd} {EDGE_START + slew / RAMP_SHARE} 0)"
    wave = three_state_reference(corner, tmp_path, arc, capacitor, 0.2e-12, EDGE_START + slew / RAMP_SHARE + 0.5e-9,
                                 initial=0, te=te)
    times, volts_in, volts_out = wave[:, 0], wave[:, 1], wave[:, 2]
    time_in = crossing(times, volts_in, 0.5 * vdd, "fall")
    levels = {share: crossing(times, volts_out, share / 100 * vdd, "rise") - time_in for share in (20, 50, 80)}
    fine = {"delay": levels[50], "slew": levels[80] - levels[20]}
    for quantity in ("delay", "slew"):
        assert measure.error_ratio(table[quantity], fine[quantity]) < 0.2, quantity
    for quantity, value in signoff.items():
        assert measure.error_ratio(value, fine[quantity]) > 1, quantity
