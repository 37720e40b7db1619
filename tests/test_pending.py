import types
from pathlib import Path

import pytest

from opaldrift import build, cells, checks, kit, library

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

GATES = [
    "sg13g2:arcs:sg13g2_inv_1/A-Y/none/rise/tt_1p20V_25C",
    "sg13g2:reference",
    "opal-drift:unseen",
    "opal-drift:playback:x",
    "opal-drift:timed-paths",
]


def test_gate_rows_found():
    rows = library.pending_rows(CASES / "pending_mixed")
    assert [key for _, key, _ in rows] == GATES + [
        "sg13g2:liberty:sg13g2_xor2_1/tt_1p20V_25C/present",
        "opal-drift:ecsm",
        "opal-drift:sensitivity",
    ]
    assert rows[1] == (3, "sg13g2:reference", "median slew error 31 percent")
    assert [key for _, key in checks.gate_rows(rows)] == GATES
    assert [number for number, _ in checks.gate_rows(rows)] == [2, 3, 4, 5, 6]


def test_row_without_reason():
    path = CASES / "pending_no_reason"
    with pytest.raises(library.CheckError, match=":2:"):
        library.pending_rows(path)


def test_missing_pending_list(tmp_path):
    with pytest.raises(library.CheckError, match=str(tmp_path)):
        library.pending_rows(tmp_path / "pending")


def test_committed_pending_has_no_gate_row():
    rows = library.pending_rows(ROOT / "signoff" / "pending")
    assert checks.gate_rows(rows) == []


# a measured miss is left out by name, and its row must not read as a gate
def test_missed_arc_row_is_not_a_gate_row(tmp_path, monkeypatch, capsys):
    cell = cells.load_cells()["sg13g2_inv_1"]
    arc = cells.combinational_arcs(cell)[0]
    corner = kit.get_corner("tt_1p20V_25C")
    grid = ((0.02, 0.1), (0.001, 0.06))
    header = types.SimpleNamespace(grids={cell.name: {"rise": grid, "fall": grid}})
    setup = types.SimpleNamespace(corner=corner, header=header)
    monkeypatch.setattr(build, "make_setup", lambda *args, **kwargs: (setup, [cell]))
    disable = [arc for arc in cells.three_state_arcs(cells.load_cells()["sg13g2_ebufn_2"]) if arc.released][0]
    monkeypatch.setattr(build, "characterize_cell", lambda *args: ([], {arc: 1.7}, [disable], {}))
    monkeypatch.setattr(kit, "cell_areas", lambda names, kit="ihp-sg13g2", library="sg13g2_stdcell": {name: 5.4432 for name in names})

    build.characterize("tt_1p20V_25C", build=tmp_path / "build", cell_names=[cell.name])

    printed = [line.removeprefix("pending: ") for line in capsys.readouterr().out.splitlines()
               if line.startswith("pending: ")]
    assert any(arc.name in line for line in printed)
    assert any(disable.name in line and "no transition" in line for line in printed)
    pending = tmp_path / "pending"
    pending.write_text("\n".join(printed) + "\n")
    rows = library.pending_rows(pending)
    assert len(rows) == len(printed)
    assert checks.gate_rows(rows) == []


# one signoff arcs item may stand open on a 'tool:' row, which opal-drift convention judges
@pytest.mark.parametrize("key, reason, gate", [
    ("sg13g2:arcs:sg13g2_ebufn_2/tt_1p20V_25C/slew/A-Z/fall", "tool: load index without the pin", False),
    ("sg13g2:arcs:sg13g2_ebufn_2/tt_1p20V_25C/slew/A-Z/fall", "load index without the pin", True),
    ("sg13g2:arcs:sg13g2_ebufn_2/tt_1p20V_25C/*", "tool: load index without the pin", True),
    ("sg13g2:arcs", "tool: load index without the pin", True),
    ("sg13g2:reference", "tool: load index without the pin", True),
])
def test_tool_row_on_one_arcs_item(key, reason, gate):
    assert bool(checks.gate_rows([(1, key, reason)])) is gate
