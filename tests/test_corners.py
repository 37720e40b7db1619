from pathlib import Path

import pytest

from opaldrift import cells, kit, library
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
    corners = kit.load_corners()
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
