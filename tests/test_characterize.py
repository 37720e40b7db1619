import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from opaldrift import cells, kit, library, measure
from opaldrift.runs import make_setup
from opaldrift.spice import Runner
from opaldrift.cli import main

CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
CELL = "sg13g2_inv_1"
# the cell of the library written here
WRITTEN = "sg13g2_buf_8"

# off-grid lookup point in seconds and farads, away from the interval centres
STA_SLEW = 0.21e-9
STA_LOAD = 0.13e-12
STA_SHARE = 0.001

ARC_LINE = re.compile(r"^A ([\^v]) -> X ([\^v])$", re.M)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def characterize(build, *extra, cell=CELL):
    return main(["characterize", "--cells", cell, "--build", str(build), "--jobs", "2", *extra])


def error_line(text):
    lines = [line for line in text.splitlines() if line.startswith("opal-drift: ")]
    assert len(lines) == 1, text[-3000:]
    return lines[0]


@pytest.fixture(scope="module")
def written_library(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    assert characterize(build, cell=WRITTEN) == 0
    written = build / "lib" / CORNER
    summary = json.loads((written / "characterize.json").read_text())

    # keep a copy, because a run that fails in this build removes the cell's file
    kept = tmp_path_factory.mktemp("kept") / f"{WRITTEN}.lib"
    shutil.copyfile(written / f"{WRITTEN}.lib", kept)
    return {"build": build, "points": summary["table_points"], "liberty": kept}


# failed measure

def test_failed_measure_exits_1(kit_environment, tmp_path, capsys):
    netlist = CASES / "inv_slow.sp"
    assert characterize(tmp_path, "--netlist", str(netlist)) == 1

    message = error_line(capsys.readouterr().err)
    assert f"{CELL}/A-Y" in message
    assert not (tmp_path / "lib" / CORNER / f"{CELL}.lib").exists()


# count ceiling

def test_ceiling_below_count_fails_naming_cell(written_library, capsys):
    build = written_library["build"]
    assert characterize(build, "--ceiling", str(written_library["points"] - 1), cell=WRITTEN) == 1

    message = error_line(capsys.readouterr().err)
    assert WRITTEN in message
    assert "ceiling" in message and "characterisation" in message
    assert not (build / "lib" / CORNER / f"{WRITTEN}.lib").exists()


def test_ceiling_equal_to_count_passes(written_library):
    build = written_library["build"]
    assert characterize(build, "--ceiling", str(written_library["points"]), cell=WRITTEN) == 0

    # every deck comes from the cache, yet its points still count
    summary = json.loads((build / "lib" / CORNER / "characterize.json").read_text())
    assert summary["table_points"] == written_library["points"]
    assert summary["simulated_decks"] == 0
    assert (build / "lib" / CORNER / f"{WRITTEN}.lib").exists()


# runs side by side in one build folder, and the cache across cell selections

SIDE_BY_SIDE = ("sg13g2_inv_1", "sg13g2_nand2_1")


def table_building(names, folder):
    """The cell table with only the named cells built."""
    blocks = (cells.ROOT / "config" / "cells.toml").read_text().split("\n[cell.")
    kept = [blocks[0]]
    for block in blocks[1:]:
        name = block.split("]", 1)[0]
        kept.append(block if name in names else block.replace("built = true", "built = false"))
    path = folder / "cells.toml"
    path.write_text("\n[cell.".join(kept))
    assert [cell.name for cell in cells.load_cells(path).values() if cell.built] == list(names)
    return path


@pytest.fixture(scope="module")
def side_by_side(kit_environment, tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    from opaldrift.build import characterize as run
    build = tmp_path_factory.mktemp("shared")
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(run, CORNER, build=build, cell_names=[name], jobs=2, out=build / name)
                   for name in SIDE_BY_SIDE]
        summaries = [future.result() for future in futures]
    return build, summaries


def test_runs_side_by_side_finish_and_their_decks_still_run(side_by_side):
    build, summaries = side_by_side
    for name, summary in zip(SIDE_BY_SIDE, summaries):
        assert list(summary["cells"]) == [name]
        assert summary["simulated_decks"] > 0 and summary["cached_decks"] == 0
        assert (build / name / f"{name}.lib").exists()

    folders = sorted(path.parent for path in (build / "runs").glob("*/deck.sp"))
    assert len(folders) == sum(summary["simulated_decks"] for summary in summaries)
    again = {}
    for folder in folders:
        text = (folder / "deck.sp").read_text()
        include = re.search(r"^\.include (\S+)$", text, re.M)[1]
        assert (folder / include).resolve().parent == (build / "stage").resolve()
        assert kit.file_digest(folder / include) in text
        title = text.splitlines()[0]
        if "truth table" in title or title not in again:
            again[title] = folder
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    for folder in again.values():
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                 capture_output=True, text=True)
        assert process.returncode == 0 and "opal deck end" in process.stdout, folder


def test_full_run_and_cells_run_take_every_deck_from_the_cache(side_by_side, tmp_path):
    build, summaries = side_by_side
    table = table_building(SIDE_BY_SIDE, tmp_path)
    from opaldrift.build import characterize as run
    full = run(CORNER, build=build, jobs=2, out=tmp_path / "full", cell_table=table)
    assert sorted(full["cells"]) == sorted(SIDE_BY_SIDE)
    assert full["simulated_decks"] == 0
    assert full["cached_decks"] == sum(summary["simulated_decks"] for summary in summaries)
    assert full["time_points"] == sum(summary["time_points"] for summary in summaries)

    single = run(CORNER, build=build, cell_names=[CELL], jobs=2, out=tmp_path / "single")
    assert single["simulated_decks"] == 0
    assert single["cached_decks"] == summaries[0]["simulated_decks"]


# opensta lookup

def parse_dcalc(text):
    """Delay and slew of each output edge; every line must be there exactly once."""
    headers = list(ARC_LINE.finditer(text))
    assert len(headers) == 2, text
    found = {}
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        block = text[header.end():end]
        input_edge, output_edge = header[1], header[2]
        # a buffer's output follows its input's edge
        assert input_edge == output_edge, header[0]
        delays = re.findall(rf"^Delay = {NUMBER}$", block, re.M)
        slews = re.findall(rf"^Slew = {NUMBER}$", block, re.M)
        assert len(delays) == 1 and len(slews) == 1, block
        found["rise" if output_edge == "^" else "fall"] = (float(delays[0]), float(slews[0]))
    assert set(found) == {"rise", "fall"}, text
    return found


def test_opensta_lookup_matches_bilinear(written_library, tmp_path):
    header = kit.read_header(kit.shipped_liberty(kit.get_corner(CORNER)))
    entries = library.read_tables(written_library["liberty"], header.time_scale, header.cap_scale)
    assert sorted(entry["edge"] for entry in entries) == ["fall", "rise"]

    environment = dict(
        os.environ,
        OPAL_LIBERTY=str(written_library["liberty"]),
        OPAL_VERILOG=str(CASES / "buf_8_top.v"),
        OPAL_SLEW=f"{STA_SLEW / header.time_scale:.6g}",
        OPAL_LOAD=f"{STA_LOAD / header.cap_scale:.6g}",
    )
    process = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(CASES / "buf_8_dcalc.tcl")],
        cwd=tmp_path, env=environment, capture_output=True, text=True,
    )
    assert process.returncode == 0, process.stdout + process.stderr
    assert f"Cell: {WRITTEN}" in process.stdout
    reported = parse_dcalc(process.stdout)

    for entry in entries:
        slews, loads = entry["slews"], entry["loads"]
        assert STA_SLEW not in slews and STA_LOAD not in loads
        assert slews[1] < STA_SLEW < slews[-2]
        assert loads[1] < STA_LOAD < loads[-2]

        delay, slew = reported[entry["edge"]]
        expected_delay = measure.bilinear(slews, loads, entry["delay"], STA_SLEW, STA_LOAD)
        expected_slew = measure.bilinear(slews, loads, entry["slew"], STA_SLEW, STA_LOAD)
        assert delay * header.time_scale == pytest.approx(expected_delay, rel=STA_SHARE, abs=0), entry["edge"]
        assert slew * header.time_scale == pytest.approx(expected_slew, rel=STA_SHARE, abs=0), entry["edge"]


# truth table before any arc

def test_wrong_function_fails_the_truth_check_before_any_arc(kit_environment, tmp_path, capsys):
    case = CASES / "cells_a221oi_wrong_function.toml"
    assert main(["characterize", "--cells", "sg13g2_a221oi_1", "--build", str(tmp_path), "--jobs", "2",
                 "--cell-table", str(case)]) == 1

    message = error_line(capsys.readouterr().err)
    assert "sg13g2_a221oi_1" in message and "the function" in message
    summary = json.loads((tmp_path / "lib" / CORNER / "characterize.json").read_text())
    assert summary["simulated_decks"] == 1
    assert summary["table_points"] == 0
    assert not (tmp_path / "lib" / CORNER / "sg13g2_a221oi_1.lib").exists()


def test_nand3b_senses_come_from_the_simulated_truth_table(kit_environment, tmp_path):
    setup, (cell,) = make_setup(CORNER, tmp_path, ["sg13g2_nand3b_1"])
    outputs = measure.check_truth(Runner(tmp_path, jobs=1, quiet=True), setup, cell)
    assert len(outputs) == 8 and outputs[(0, 1, 1)] == 0 and sum(outputs.values()) == 7

    senses = {(arc.pin, arc.output_edge): (arc.sense, arc.input_edge) for arc in cells.combinational_arcs(cell, outputs)}
    assert senses[("A_N", "rise")] == ("positive_unate", "rise")
    assert senses[("A_N", "fall")] == ("positive_unate", "fall")
    assert senses[("B", "rise")] == ("negative_unate", "fall")
    assert senses[("C", "fall")] == ("negative_unate", "rise")

    # the truth check makes the simulated table equal the function's, so an inverted table shows that
    # the senses follow the table they are given
    inverted = {vector: 1 - level for vector, level in outputs.items()}
    flipped = {(arc.pin, arc.output_edge): (arc.sense, arc.input_edge) for arc in cells.combinational_arcs(cell, inverted)}
    assert flipped[("A_N", "rise")] == ("negative_unate", "fall")
    assert flipped[("B", "rise")] == ("positive_unate", "rise")
    assert flipped[("C", "fall")] == ("positive_unate", "fall")


# limits of the truth check

class TruthRunner:
    def __init__(self, volts):
        self.volts = volts

    def run_all(self, decks, label="decks"):
        markers = [("vector", index, f"out {value!r}") for index, value in enumerate(self.volts)]
        return [{"values": {}, "markers": markers, "counts": {"time_points": 0, "iterations": 0}}]


class TruthSetup:
    vdd = 1.2

    def swing(self, cell, pin):
        return self.vdd


# a level is read within 10 % of its rail on either side, so an output on another supply fails
@pytest.mark.parametrize("high, low, passes", [
    (1.0801, 0.1199, True), (1.0799, 0.1199, False), (1.0801, 0.1201, False),
    (1.3199, -0.1199, True), (1.3201, 0.0, False), (1.2, -0.1201, False), (3.3, 0.0, False),
])
def test_truth_check_rail_windows_just_inside_and_just_past(monkeypatch, high, low, passes):
    monkeypatch.setattr(measure.decks, "render_truth", lambda setup, cell, vectors: "")
    cell = cells.load_cells()[CELL]
    assert [expected for _, expected in cells.truth_vectors(cell)] == [1, 0]
    runner = TruthRunner([high, low])
    if passes:
        assert measure.check_truth(runner, TruthSetup(), cell) == {(0,): 1, (1,): 0}
    else:
        with pytest.raises(measure.MeasureError, match="not within 10% of a rail"):
            measure.check_truth(runner, TruthSetup(), cell)


@pytest.mark.parametrize("released, passes", [(0.7199, True), (0.4801, True), (0.7201, False), (0.4799, False)])
def test_truth_check_mid_rail_window_just_inside_and_just_past(monkeypatch, released, passes):
    monkeypatch.setattr(measure.decks, "render_truth", lambda setup, cell, vectors: "")
    cell = cells.load_cells()["sg13g2_ebufn_2"]
    volts = [{None: released, 0: 0.0, 1: 1.2}[expected] for _, expected in cells.truth_vectors(cell)]
    runner = TruthRunner(volts)
    if passes:
        found = measure.check_truth(runner, TruthSetup(), cell)
        assert sorted(found.values(), key=str) == sorted([0, 1, None, None], key=str)
    else:
        with pytest.raises(measure.MeasureError, match="not within 10% of a rail"):
            measure.check_truth(runner, TruthSetup(), cell)
