import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from opaldrift import adder, cells, kit, library, measure, paths, runs, spice, synth
from test_simulation import crossing, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "tt_1p20V_25C"
BASELINE = ROOT / "results" / "baseline" / CORNER


# the adder's netlist from Yosys's JSON

def pair(order=1):
    module = json.loads((CASES / "two_cells.json").read_text())["modules"]["pair"]
    for data in module["cells"].values():
        data["connections"] = dict(list(data["connections"].items())[::order])
    module["cells"] = dict(list(module["cells"].items())[::order])
    return module


@pytest.mark.parametrize("order", [1, -1])
def test_netlist_takes_the_kit_pin_order_and_ties_the_supplies(order):
    text = adder.spice_netlist(pair(order), cells.load_cells())
    # nand2 is Y A B VDD VSS in the kit, inv_1 Y A VDD VSS
    assert text.splitlines() == ["x0 n4 a b vdd vss sg13g2_nand2_1", "x1 y n4 vdd vss sg13g2_inv_1"]


def test_constant_input_is_tied_to_its_rail():
    module = pair()
    module["cells"]["first"]["connections"]["B"] = ["1"]
    assert adder.spice_netlist(module, cells.load_cells()).splitlines()[0] == "x0 n4 a vdd vdd vss sg13g2_nand2_1"


@pytest.mark.parametrize("change, words", [
    (lambda module: module["cells"]["first"].update(type="sg13g2_nokit_1"), "not in the cell table"),
    (lambda module: module["cells"]["first"]["connections"].pop("B"), "pin B of sg13g2_nand2_1"),
    (lambda module: module["cells"]["first"]["connections"].update(Q=[7]), "has no pin Q"),
    (lambda module: module["ports"]["y"].update(bits=[2]), "one net"),
])
def test_garbled_module_fails(change, words):
    module = pair()
    change(module)
    with pytest.raises(adder.AdderError, match=words):
        adder.spice_netlist(module, cells.load_cells())


def test_expected_outputs_by_hand():
    # 15 + 1 carries out of every bit; bypass wins when select is high; the flag is low when a2 & b2
    assert adder.expected(15, 1, 0, 0, 0) == {"sum": 0, "cout": 1, "flag_n": 1}
    assert adder.expected(3, 5, 0, 9, 1) == {"sum": 9, "cout": 0, "flag_n": 1}
    assert adder.expected(4, 4, 0, 0, 0) == {"sum": 8, "cout": 0, "flag_n": 0}
    assert adder.expected(0, 0, 1, 0, 0) == {"sum": 1, "cout": 0, "flag_n": 0}


@pytest.fixture(scope="module")
def mapped(kit_environment, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    files = sorted(BASELINE.glob("*.lib"))
    synth.map_design(files, folder)
    module = json.loads((folder / "mapped.json").read_text())["modules"][adder.TOP]
    setup, _ = runs.make_setup(CORNER, folder / "build")
    runner = spice.Runner(folder / "build", jobs=2, quiet=True)
    return setup, runner, module, folder, files


def test_mapped_adder_passes_its_truth_check(mapped):
    setup, runner, module, _, _ = mapped
    assert adder.truth_check(runner, setup, module, cells.load_cells()) == len(adder.VECTORS)


def test_swapped_output_and_input_fail_the_truth_check(mapped):
    setup, runner, module, _, _ = mapped
    broken = json.loads(json.dumps(module))
    name, data = next((name, data) for name, data in sorted(broken["cells"].items())
                      if data["type"] == "sg13g2_xor2_1")
    connections = data["connections"]
    connections["A"], connections["X"] = connections["X"], connections["A"]
    with pytest.raises(adder.AdderError, match="where the Verilog gives"):
        adder.truth_check(runner, setup, broken, cells.load_cells())


class PrintedRunner:
    """A stand-in for ngspice's truth run that prints the Verilog's levels at every vector, one of them moved."""

    def __init__(self, module, vdd, vector, node, volts):
        self.module, self.vdd, self.moved = module, vdd, (vector, node, volts)

    def run_all(self, decks, label=""):
        markers = []
        for index, vector in enumerate(adder.VECTORS):
            want = adder.expected(*vector)
            printed = []
            for node, port, bit in adder.output_nodes(self.module):
                level = want[port] if bit is None else (want[port] >> bit) & 1
                printed.append(self.moved[2] if (index, node) == self.moved[:2] else level * self.vdd)
            markers.append(("vector", index, " ".join(f"{value:.6g}" for value in printed)))
        return [{"markers": markers, "values": {}, "counts": {}}]


@pytest.mark.parametrize("level, volts, passes", [(0, 0.119, True), (0, 0.121, False), (1, 1.081, True),
                                                  (1, 1.079, False)])
def test_truth_window_just_inside_and_past(mapped, level, volts, passes):
    setup, _, module, _, _ = mapped
    assert setup.vdd == 1.2
    # vector 5 is a=12 b=12 cin=1: sum 9, cout 1 and flag_n 0
    want = adder.expected(*adder.VECTORS[5])
    node = [node for node, port, bit in adder.output_nodes(module)
            if (want[port] if bit is None else (want[port] >> bit) & 1) == level][0]
    runner = PrintedRunner(module, setup.vdd, 5, node, volts)
    if passes:
        assert adder.truth_check(runner, setup, module, cells.load_cells()) == len(adder.VECTORS)
    else:
        with pytest.raises(adder.AdderError, match=f"{node} at {volts:.3f} V for a=12 b=12 cin=1 bypass=0 select=0, "
                                                   f"where the Verilog gives {level}"):
            adder.truth_check(runner, setup, module, cells.load_cells())


def test_carry_path_against_fixed_step_runs(mapped, tmp_path):
    """cin to cout of the mapped adder in propagate mode, from the product's deck and from a fixed-step run
    of the same netlist for each cin edge. The two edges differ by more than 3 %, so a swapped edge shows."""
    setup, runner, module, _, _ = mapped
    table = cells.load_cells()
    found = adder.carry_path(runner, setup, module, table)
    corner, vdd = setup.corner, setup.vdd
    # a straight ramp whose 20 to 80 % time is the path's 100 ps slew takes 100 / 0.6 ps rail to rail
    start, full = 20e-12, adder.PATH_SLEW / 0.6
    held = {node: level * vdd for node, level in adder.port_levels(module, {**adder.PROPAGATE, "cin": 0}).items()
            if node != "cin"}
    by_hand = {}
    for edge, (first, last) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
        pwl = [(0.0, first), (start, first), (start + full, last)]
        run_deck(tmp_path / edge, "adder_reference.sp.j2", section=corner.section, netlist=kit.kit_path("netlist"),
                 temp=corner.temp, vdd=vdd, pwl=" ".join(f"{time!r} {volts!r}" for time, volts in pwl), held=held,
                 load=adder.PATH_LOAD, netlist_text=adder.spice_netlist(module, table), step=1e-12, stop=0.8e-9)
        wave = np.loadtxt(tmp_path / edge / "wave.txt", skiprows=1)
        times, source, end = wave[:, 0], wave[:, 1], wave[:, 2]
        by_hand[edge] = crossing(times, end, vdd / 2, edge) - crossing(times, source, vdd / 2, edge)
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(by_hand[edge], rel=0.01), (edge, found, by_hand)
    assert abs(by_hand["rise"] - by_hand["fall"]) > 0.03 * by_hand["rise"]


def test_opensta_writing_no_sdf_fails(monkeypatch, tmp_path):
    reports = "".join(f"opal path {index} begin\nNo paths found.\nopal path {index} end\n" for index in range(2))
    monkeypatch.setattr(paths, "run_script", lambda folder, name, script: reports)
    with pytest.raises(adder.AdderError, match=f"{re.escape(str(tmp_path))}: OpenSTA wrote no adder4.sdf"):
        adder.run_sta(tmp_path, [BASELINE / "sg13g2_nand2_1.lib"], tmp_path / "mapped.v", adder.PATH_SLEW,
                      adder.PATH_LOAD, 1e-9, 1e-12)


@pytest.mark.parametrize("text, words", [
    (None, "mapped.json: no mapped adder"),
    ('{"modules": {"adder4": ', "mapped.json: no module adder4"),
    ('{"modules": {"pair": {}}}', "mapped.json: no module adder4"),
    ("[]", "mapped.json: no module adder4"),
])
def test_missing_or_garbled_mapping_fails_naming_it(tmp_path, text, words):
    if text is not None:
        (tmp_path / "mapped.json").write_text(text)
    with pytest.raises(adder.AdderError, match=words):
        adder.time_adder(None, None, [], tmp_path, table={})


def without_timing(path):
    """The file with every timing group cut, as a cell whose every group was left out would be written."""
    text = path.read_text()
    path.write_text(re.sub(r"\n      timing \(\) \{.*?\n      \}(?=\n)", "", text, flags=re.S))


def adder_files(folder, files, cut=None, drop=None):
    """Copies of the library's files, one cut to no timing group and one left away."""
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for path in files:
        if path.stem == drop:
            continue
        copy = folder / path.name
        copy.write_text(path.read_text())
        if path.stem == cut:
            without_timing(copy)
            assert "timing ()" not in copy.read_text()
        found.append((cells.load_cells()[path.stem], copy))
    return found


def test_carry_path_through_a_cell_without_its_groups_fails_naming_it(mapped):
    setup, runner, module, folder, files = mapped
    kinds = {data["type"] for data in module["cells"].values()}
    assert "sg13g2_nand2_1" in kinds
    written = adder_files(folder / "cut", files, cut="sg13g2_nand2_1")
    with pytest.raises(adder.AdderError, match=r"finds no rise carry path of adder4; .*sg13g2_nand2_1 lacks "
                                               r"sg13g2_nand2_1/A-Y/B1/rise"):
        adder.time_adder(runner, setup, written, folder)


def test_carry_path_with_a_mapped_cell_removed_fails(mapped):
    setup, runner, module, folder, files = mapped
    written = adder_files(folder / "dropped", files, drop="sg13g2_nand2_1")
    with pytest.raises(library.CheckError, match="sg13g2_nand2_1"):
        adder.time_adder(runner, setup, written, folder)


def test_sdf_is_written_and_read_back(mapped):
    setup, runner, module, folder, files = mapped
    timed = adder.run_sta(folder / "sta", files, folder / "mapped.v", adder.PATH_SLEW, adder.PATH_LOAD,
                          setup.header.time_scale, setup.header.cap_scale)
    sdf = (folder / "sta" / "adder4.sdf").read_text()
    assert "(DELAYFILE" in sdf and "IOPATH" in sdf
    assert set(timed) == {"rise", "fall"}


# the verdict

def result(name, spice_ps, sta_ps, kind="fixture"):
    return paths.PathResult(name, kind, "combinational", "rise", spice_ps * 1e-12, sta_ps * 1e-12, math.nan,
                            0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_in_both_orders(order):
    found = [result("a", 100, 104), result("b", 100, 91), result("c", 100, 107)][::order]
    assert paths.worst(found).name == "b"


def carry(rise_ps=100, fall_ps=100):
    return [result("adder4/cin-cout/rise", 100, rise_ps, "adder"), result("adder4/cin-cout/fall", 100, fall_ps, "adder")]


@pytest.mark.parametrize("sta_ps, passes", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_ten_percent_bound_of_the_arrival(capsys, sta_ps, passes):
    assert paths.print_gate([result("a", 100, 100), result("b", 100, sta_ps)] + carry(), []) == passes
    assert paths.print_gate([result("a", 100, 100)] + carry(100, sta_ps), []) == passes


def test_no_timed_path_fails(capsys):
    assert not paths.print_gate([], [("sg13g2_inv_1/A-Y/none/rise", ["sg13g2_inv_1/A-Y/none/rise"])])


def test_no_fixture_chain_fails_though_the_adder_passes(capsys):
    assert not paths.print_gate(carry(), [("sg13g2_inv_1/A-Y/none/rise", ["sg13g2_inv_1/A-Y/none/rise"])])
    assert "FAIL  timed paths (fixture): 0 timed" in capsys.readouterr().out


@pytest.mark.parametrize("kept", [[], ["rise"], ["fall"]])
def test_adder_with_an_edge_missing_fails(capsys, kept):
    found = [item for item in carry() if item.name.rsplit("/", 1)[1] in kept]
    assert not paths.print_gate([result("a", 100, 100)] + found, [])
    assert f"FAIL  timed paths (adder): {len(kept)} timed" in capsys.readouterr().out


def test_adder_that_cannot_be_timed_fails(capsys):
    failure = "adder: OpenSTA finds no rise carry path of adder4; sg13g2_nand2_1 lacks sg13g2_nand2_1/A-Y/B1/rise"
    assert not paths.print_gate([result("a", 100, 100)] + carry(), [], [failure])
    assert f"FAIL  timed paths: {failure}" in capsys.readouterr().out


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no report of path 1"):
        paths.split_reports("opal path 0 begin\nx\nopal path 0 end\n", 2, tmp_path)
    with pytest.raises(paths.PathError, match="0 data arrival times"):
        paths.read_report("No paths found.\n", "cut0", "X", "here")
    with pytest.raises(paths.PathError, match="no row of cut0/X"):
        paths.read_report("   0.1   data arrival time\n", "cut0", "X", "here")


# fixture chains timed both ways

@pytest.fixture(scope="module")
def buffer_chains(kit_environment, tmp_path_factory):
    build = tmp_path_factory.mktemp("chains")
    setup, (cell,) = runs.make_setup(CORNER, build, ["sg13g2_buf_8"])
    runner = spice.Runner(build, jobs=2, quiet=True)
    found, skipped = paths.time_cell(runner, setup, cell, BASELINE / "sg13g2_buf_8.lib", build / "sta")
    return setup, found, skipped


def test_buffer_chains_within_the_bound(buffer_chains):
    _, found, skipped = buffer_chains
    assert skipped == []
    assert sorted(result.edge for result in found) == ["fall", "rise"]
    assert all(abs(result.error) <= paths.PATH_PCT / 100 for result in found)


def test_arrival_against_a_hand_sum_of_the_written_tables(buffer_chains):
    """Three buffer stages read from the written tables by hand, each stage's slew feeding the next.

    The rise and fall tables of sg13g2_buf_8 differ by 10 % along this path, so a swapped edge shows.
    """
    setup, found, _ = buffer_chains
    header = setup.header
    entries = {entry["edge"]: entry for entry in library.read_tables(BASELINE / "sg13g2_buf_8.lib",
                                                                     header.time_scale, header.cap_scale)}
    text = (BASELINE / "sg13g2_buf_8.lib").read_text()
    pin = {edge: float(re.search(rf"{edge}_capacitance : ([0-9.e-]+);", text)[1]) * header.cap_scale
           for edge in ("rise", "fall")}
    for result in found:
        edge = result.edge
        entry = entries[edge]
        slew, arrival = paths.FIXTURE_SLEW, 0.0
        for _ in range(3):
            arrival += measure.bilinear(entry["slews"], entry["loads"], entry["delay"], slew, pin[edge])
            slew = measure.bilinear(entry["slews"], entry["loads"], entry["slew"], slew, pin[edge])
        assert result.sta == pytest.approx(arrival, rel=0.002), edge
        assert result.walked == pytest.approx(arrival, rel=1e-9), edge
        other = entries["fall" if edge == "rise" else "rise"]
        swapped = sum(measure.bilinear(other["slews"], other["loads"], other["delay"], paths.FIXTURE_SLEW, pin[edge])
                      for _ in range(3))
        assert abs(swapped - arrival) > 0.02 * arrival


def xor_copy(tmp_path, factor):
    """The written sg13g2_xor2_1 with every table of its A default groups scaled."""
    text = (BASELINE / "sg13g2_xor2_1.lib").read_text()
    blocks = text.split("      timing () {")
    for number, block in enumerate(blocks[1:], 1):
        body = block.split("\n      }\n", 1)[0]
        if 'related_pin : "A"' in body and "when :" not in body:
            blocks[number] = re.sub(
                r'^(\s*)"([0-9., e+-]+)"', lambda match: match[1] + '"' + ", ".join(
                    f"{float(value) * factor:.6g}" for value in match[2].split(",")) + '"', block, flags=re.M)
    path = tmp_path / "sg13g2_xor2_1.lib"
    path.write_text("      timing () {".join(blocks))
    return path


def test_slower_default_group_leaves_the_timed_chain_alone(kit_environment, tmp_path):
    setup, (cell,) = runs.make_setup(CORNER, tmp_path / "build", ["sg13g2_xor2_1"])
    runner = spice.Runner(tmp_path / "build", jobs=2, quiet=True)
    copy = xor_copy(tmp_path, 2.0)
    assert copy.read_text() != (BASELINE / "sg13g2_xor2_1.lib").read_text()
    plain, _ = paths.time_cell(runner, setup, cell, BASELINE / "sg13g2_xor2_1.lib", tmp_path / "plain")
    slow, _ = paths.time_cell(runner, setup, cell, copy, tmp_path / "slow")
    for before, after in zip(plain, slow):
        assert before.name == after.name
        assert after.sta == pytest.approx(before.sta, rel=1e-6), before.name


# groups left out when their chain misses

class Table:
    def __init__(self, name):
        self.arc = type("Arc", (), {"name": name, "timing_type": "combinational", "when": ""})()


def test_group_whose_chain_misses_is_left_out_until_none_does(monkeypatch, tmp_path):
    from opaldrift import build, liberty
    # OpenSTA 10.01 % slow and 10.01 % fast both miss; 9.99 % either way does not
    passes = iter([
        [result("keep", 100, 109.99), result("drop", 100, 110.01), result("fast", 100, 89.99),
         result("near", 100, 90.01)],
        [result("keep", 100, 108.0), result("near", 100, 91.0)],
    ])
    monkeypatch.setattr(paths, "time_cell", lambda *args: (next(passes), []))
    written = []
    monkeypatch.setattr(liberty, "write_cell_library", lambda path, cell, corner, header, tables, *rest, **named:
                        written.append([table.arc.name for table in tables]))
    setup = type("Setup", (), {"corner": None, "header": None})()
    cell = type("Cell", (), {"name": "sg13g2_nokit_1"})()
    tables, rows = build.time_back(None, setup, cell, tmp_path / "x.lib",
                                   [Table("keep"), Table("drop"), Table("fast"), Table("near")],
                                   {}, 1.0, CORNER, "", tmp_path)
    assert [table.arc.name for table in tables] == ["keep", "near"]
    assert written == [["keep", "near"]]
    assert len(rows) == 2
    assert rows[0].startswith(f"opal-drift:left-out:drop/{CORNER}  timed path: OpenSTA's arrival +10.01%")
    assert rows[1].startswith(f"opal-drift:left-out:fast/{CORNER}  timed path: OpenSTA's arrival -10.01%")


# paths that are not timed

def left_out(*groups):
    return [(number, f"opal-drift:left-out:{group}/{CORNER}", "playback: by hand") for number, group in
            enumerate(groups, 1)]


def test_chain_not_timed_is_explained_by_its_left_out_groups():
    skipped = [("sg13g2_xor2_1/B-X/A1/rise", ["sg13g2_xor2_1/B-X/A1/fall", "sg13g2_xor2_1/B-X/A1/rise"])]
    assert paths.unexplained(skipped, CORNER, left_out("sg13g2_xor2_1/B-X/A1/fall", "sg13g2_xor2_1/B-X/A1/rise")) == []
    [row] = paths.unexplained(skipped, CORNER, left_out("sg13g2_xor2_1/B-X/A1/rise"))
    assert "sg13g2_xor2_1/B-X/A1/fall" in row and "sg13g2_xor2_1/B-X/A1/rise" not in row.split(":", 1)[1]


def test_adder_chains_are_not_explained_by_a_row():
    skipped = [("adder4/cin-cout/rise", ["sg13g2_nand2_1/A-Y/B1/rise"])]
    [row] = paths.unexplained(skipped, CORNER, [(1, f"opal-drift:untimed:adder4/cin-cout/{CORNER}", "by hand")])
    assert "sg13g2_nand2_1/A-Y/B1/rise" in row


# a pin whose side inputs are constant keeps an arc on both edges

HELD_STATES = [
    ("B1", {"A1": 0, "A2": 0, "B2": 1, "C1": 0}),
    ("C1", {"A1": 0, "A2": 1, "B1": 1, "B2": 0}),
    ("C1", {"A1": 1, "A2": 0, "B1": 0, "B2": 1}),
]


def held_pin_reports(folder, pin, levels):
    """OpenSTA's four reports of sg13g2_inv_1 -> sg13g2_a221oi_1 pin -> sg13g2_inv_1 on the committed files,
    every other input of the cell held by case analysis, by input edge and path delay."""
    ports = ", ".join(name.lower() for name in levels)
    connections = ", ".join([f".{pin}(x)"] + [f".{name}({name.lower()})" for name in levels] + [".Y(y)"])
    (folder / "held.v").write_text(
        f"module held (in, {ports}, out);\n  input in, {ports};\n  output out;\n  wire x, y;\n"
        f"  sg13g2_inv_1 drv (.A(in), .Y(x));\n  sg13g2_a221oi_1 cut ({connections});\n"
        f"  sg13g2_inv_1 rcv (.A(y), .Y(out));\nendmodule\n")
    lines = [f"read_liberty {BASELINE / name}.lib" for name in ("sg13g2_inv_1", "sg13g2_a221oi_1")]
    lines += ["read_verilog held.v", "link_design held", "set_input_transition 0.1 [get_ports in]",
              "set_load 0.005 [get_ports out]"]
    lines += [f"set_case_analysis {level} [get_ports {name.lower()}]" for name, level in levels.items()]
    cases = [(edge, delay) for edge in ("rise", "fall") for delay in ("max", "min")]
    for edge, delay in cases:
        lines += [f'puts "opal {edge} {delay} begin"',
                  f"report_checks -unconstrained -path_delay {delay} -{edge}_from [get_ports in] "
                  f"-to [get_ports out] -format full -fields input_pins -digits 6",
                  f'puts "opal {edge} {delay} end"']
    output = paths.run_script(folder, "held.tcl", "\n".join(lines) + "\n")
    return {case: re.search(rf"^opal {case[0]} {case[1]} begin$(.*?)^opal {case[0]} {case[1]} end$", output,
                            re.M | re.S)[1] for case in cases}


@pytest.mark.parametrize("pin, levels", HELD_STATES, ids=["B1", "C1-A2-B1", "C1-A1-B2"])
def test_held_side_inputs_leave_a_path_on_both_edges(tmp_path, pin, levels):
    reports = held_pin_reports(tmp_path, pin, levels)
    missing = [case for case, report in reports.items() if len(paths.ARRIVAL.findall(report)) != 1]
    assert not missing, f"{pin} with {levels}: no path for {missing}"
    for report in reports.values():
        assert f"cut/{pin} (sg13g2_a221oi_1)" in report


def without_state(tmp_path, name, pin, when):
    """A written file with the when group of one state cut, as a file that leaves the state out."""
    blocks = (BASELINE / f"{name}.lib").read_text().split("      timing () {")
    kept = [blocks[0]] + [block for block in blocks[1:] if not (
        f'related_pin : "{pin}"' in block.split("\n      }\n")[0] and f'when : "{when}"' in block)]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / f"{name}.lib"
    path.write_text("      timing () {".join(kept))
    return path


def test_a_state_left_out_is_timed_through_the_default_group_and_not_judged(kit_environment, tmp_path):
    """The chains of sg13g2_mux2_1 A0 with A1 high and S low through a file that lacks that state's group:
    OpenSTA with its own settings times them by A0's default groups, which a hand sum of those tables
    gives. The sum with every edge swapped differs by more than 2 %, so a swapped edge shows."""
    setup, (cell,) = runs.make_setup(CORNER, tmp_path / "build", ["sg13g2_mux2_1"])
    runner = spice.Runner(tmp_path / "build", jobs=2, quiet=True)
    path = without_state(tmp_path, "sg13g2_mux2_1", "A0", "A1&!S")
    found, skipped = paths.time_cell(runner, setup, cell, path, tmp_path / "sta")
    state = ["sg13g2_mux2_1/A0-X/A11_S0/fall", "sg13g2_mux2_1/A0-X/A11_S0/rise"]
    assert sorted(name for name, _ in skipped) == state
    defaults = {result.name: result for result in found if result.kind == "default"}
    assert sorted(defaults) == state
    assert len(found) == 12 and all(result.kind == "fixture" for result in found if result.name not in defaults)

    header = setup.header
    entries = {entry["edge"]: entry for entry in library.read_tables(path, header.time_scale, header.cap_scale)
               if entry["pin"] == "A0" and not entry["when"]}
    pins = library.pin_capacitances(path)

    def by_hand(edge):
        # A0 and X move alike with A1 high and S low, so every stage takes the chain's edge
        entry, slew, arrival = entries[edge], paths.FIXTURE_SLEW, 0.0
        load = pins["A0"][edge] * header.cap_scale
        for _ in range(3):
            arrival += measure.bilinear(entry["slews"], entry["loads"], entry["delay"], slew, load)
            slew = measure.bilinear(entry["slews"], entry["loads"], entry["slew"], slew, load)
        return arrival

    for name, result in defaults.items():
        edge = name.rsplit("/", 1)[1]
        arrival, swapped = by_hand(edge), by_hand("fall" if edge == "rise" else "rise")
        assert result.walked == pytest.approx(arrival, rel=1e-9), name
        assert result.sta == pytest.approx(arrival, rel=0.005), name
        assert abs(swapped - arrival) > 0.02 * arrival, name
    # the gate judges only the fixture chains, and prints the default ones apart
    assert paths.worst([result for result in found if result.kind == "fixture"]).name not in defaults


def test_rows_of_a_state_left_out_take_its_chain_through_the_default_group(monkeypatch, tmp_path):
    from opaldrift import build
    gone, other, kept = "sg13g2_nokit_1/A-Y/B1/rise", "sg13g2_nokit_1/A-Y/B1/fall", "sg13g2_nokit_1/A-Y/B0/rise"
    found = [result(kept, 100, 103), result(gone, 150, 240, "default"), result(other, 200, 180, "default")]
    monkeypatch.setattr(paths, "time_cell", lambda *args: (found, []))
    rows = [f"opal-drift:left-out:{gone}/{CORNER}  timed path: by a stand-in",
            f"opal-drift:left-out:{other}/{CORNER}  other edge: by a stand-in",
            f"opal-drift:left-out-ecsm:{kept}/{CORNER}  playback: by a stand-in"]
    amended = build.with_default_figures(None, None, None, tmp_path / "x.lib", rows, CORNER, tmp_path)
    assert amended[0] == rows[0] + ("; through the written file, which times the state by the pin's default group, "
                                    "OpenSTA's arrival +60.00% from ngspice's (240.00 against 150.00 ps)")
    assert amended[1].endswith("OpenSTA's arrival -10.00% from ngspice's (180.00 against 200.00 ps)")
    assert amended[2] == rows[2]


def test_a_chain_through_the_default_group_that_cannot_be_timed_fails(monkeypatch, tmp_path):
    from opaldrift import build

    def time_cell(*args):
        raise paths.PathError("by_default.log: 0 data arrival times in its report")

    monkeypatch.setattr(paths, "time_cell", time_cell)
    with pytest.raises(measure.MeasureError, match="through the default groups: by_default.log: 0 data arrival"):
        build.with_default_figures(None, None, None, tmp_path / "x.lib", [], CORNER, tmp_path)


# a three-state bus: as one sg13g2_ebufn_2 releases the net, the other drives it

BUS_SLEW = 0.1e-9
BUS_LOAD = 5e-15
BUS_EDGE_START = 50e-12


def longest_and_shortest(folder, name, lines, edge, source, end):
    """OpenSTA's longest and shortest arrival at port end for an edge of port source, in seconds, after the
    script lines that read the design and set its constraints."""
    for delay in ("max", "min"):
        lines = lines + [f'puts "opal {delay} begin"',
                         f"report_checks -unconstrained -path_delay {delay} -{edge}_from [get_ports {source}] "
                         f"-to [get_ports {end}] -format full -digits 6",
                         f'puts "opal {delay} end"']
    output = paths.run_script(folder, f"{name}.tcl", "\n".join(lines) + "\n")
    found = {}
    for delay in ("max", "min"):
        report = re.search(rf"^opal {delay} begin$(.*?)^opal {delay} end$", output, re.M | re.S)[1]
        arrivals = paths.ARRIVAL.findall(report)
        assert len(arrivals) == 1, f"{edge} {delay}: {len(arrivals)} paths"
        found[delay] = float(arrivals[0]) * 1e-9
    return found


def bus_spice(folder, corner, edge, wire, slew=BUS_SLEW, third=None):
    """ngspice's delay of the bus from in to out, 50 % to 50 %, from the operating point; out moves with in. third
    is the level of A of a third output on the net, released throughout, or None."""
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    run_deck(folder, "three_state_bus.sp.j2", section=corner.section, netlist=kit.kit_path("netlist"),
             temp=corner.temp, vdd=corner.vdd, start=start, end=end, edge_start=BUS_EDGE_START,
             edge_end=BUS_EDGE_START + slew / 0.6, wire=wire, load=BUS_LOAD,
             third=None if third is None else ("vdd" if third else "0"), step=0.5e-12,
             stop=BUS_EDGE_START + slew / 0.6 + 1.5e-9)
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    times, source, end_volts = wave[:, 0], wave[:, 1], wave[:, 2]
    return crossing(times, end_volts, corner.vdd / 2, edge) - crossing(times, source, corner.vdd / 2, edge)


def bus_sta(folder, edge, wire, slew=BUS_SLEW, third=None):
    """OpenSTA's longest and shortest arrival at out for an edge of in, on the committed files, in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    extra = "" if third is None else "  sg13g2_ebufn_2 u3 (.A(a3), .TE_B(te3), .Z(z));\n"
    (folder / "bus.v").write_text(
        "module bus (in, a1, a2, a3, te3, out);\n  input in, a1, a2, a3, te3;\n  output out;\n  wire z, teb;\n"
        "  sg13g2_ebufn_2 u1 (.A(a1), .TE_B(in), .Z(z));\n  sg13g2_inv_1 flip (.A(in), .Y(teb));\n"
        f"  sg13g2_ebufn_2 u2 (.A(a2), .TE_B(teb), .Z(z));\n{extra}  sg13g2_inv_1 receiver (.A(z), .Y(out));\n"
        "endmodule\n")
    lines = [f"read_liberty {BASELINE / name}.lib" for name in ("sg13g2_inv_1", "sg13g2_ebufn_2")]
    lines += ["read_verilog bus.v", "link_design bus", f"set_input_transition {slew * 1e9:g} [get_ports in]",
              f"set_load {BUS_LOAD * 1e12:g} [get_ports out]", f"set_load {wire * 1e12:g} [get_nets z]",
              "set_case_analysis 1 [get_ports a1]", "set_case_analysis 0 [get_ports a2]",
              f"set_case_analysis {third or 0} [get_ports a3]", "set_case_analysis 1 [get_ports te3]"]
    return longest_and_shortest(folder, "bus", lines, edge, "in", "out")


def bus_case(tmp_path, edge, wire, slew=BUS_SLEW, third=None):
    corner = kit.get_corner(CORNER)
    spice_delay = bus_spice(tmp_path / "spice", corner, edge, wire, slew, third)
    sta = bus_sta(tmp_path / "sta", edge, wire, slew, third)
    longest = (sta["max"] - spice_delay) / spice_delay
    shortest = (sta["min"] - spice_delay) / spice_delay
    print(f"bus, {wire * 1e15:g} fF on z, in {edge} at {slew * 1e12:g} ps, third output {third}: ngspice "
          f"{spice_delay * 1e12:.1f} ps, OpenSTA longest {sta['max'] * 1e12:.1f} ps ({longest * 100:+.1f} %), shortest "
          f"{sta['min'] * 1e12:.1f} ps ({shortest * 100:+.1f} %)")
    assert abs(longest) * 100 <= paths.PATH_PCT, f"longest {longest * 100:+.1f} %, shortest {shortest * 100:+.1f} %"


@pytest.mark.parametrize("wire", [5e-15, 50e-15], ids=["5fF", "50fF"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_three_state_bus_longest_path_within_ten_percent(kit_environment, tmp_path, edge, wire):
    bus_case(tmp_path, edge, wire)


HAND_OVER_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: a disable arc ends when the released driver's current has fallen to a tenth, and no "
           "table holds the time the net then takes to cross 50 % under a driver that is still turning on or "
           "that a third released output loads (design review R71)")


@pytest.mark.parametrize("edge, wire, slew, third", [
    ("rise", 5e-15, 1e-9, None), ("rise", 50e-15, 2.5e-9, None),
    pytest.param("fall", 5e-15, 1e-9, None, marks=HAND_OVER_MISS),
    pytest.param("fall", 5e-15, 2.5e-9, None, marks=HAND_OVER_MISS),
    pytest.param("fall", 50e-15, 2.5e-9, None, marks=HAND_OVER_MISS),
    pytest.param("fall", 5e-15, BUS_SLEW, 0, marks=HAND_OVER_MISS),
    pytest.param("fall", 5e-15, BUS_SLEW, 1, marks=HAND_OVER_MISS),
], ids=["rise-5fF-1ns", "rise-50fF-2.5ns", "fall-5fF-1ns", "fall-5fF-2.5ns", "fall-50fF-2.5ns", "fall-third-A-low",
        "fall-third-A-high"])
def test_three_state_bus_at_slow_inputs_and_with_a_third_output(kit_environment, tmp_path, edge, wire, slew, third):
    bus_case(tmp_path, edge, wire, slew, third)


# one-gate paths and long chains whose nets carry real receivers, not lumped capacitors

INV, NAND = ("sg13g2_inv_1", "A", {}), ("sg13g2_nand2_1", "A", {"B": 1})
GATE_SLEW_SHARE = 0.6


def gate_chain(stages, fanout, ends):
    """Instances of a chain of inverting cells from n0: each stage drives the next on its own pin, every net
    past the first carries fanout copies of its receiver, and the last net carries the end cells. Returns
    (name, cell, {pin: net}) for each instance and the last net."""
    table = cells.load_cells()
    found = []

    def place(name, stage, net_in, net_out):
        cell, pin, sides = stage
        nets = {pin: net_in, table[cell].output: net_out}
        # a side pin without a level is a free input of the chain
        nets.update({side: side.lower() if level is None else "hi" if level else "lo" for side, level in sides.items()})
        found.append((name, cell, nets))

    for index, stage in enumerate(stages):
        place(f"s{index}", stage, f"n{index}", f"n{index + 1}")
        if index:
            for copy in range(fanout - 1):
                place(f"f{index}_{copy}", stage, f"n{index}", f"f{index}_{copy}_y")
    for copy, stage in enumerate(ends):
        place(f"e{copy}", stage, f"n{len(stages)}", f"e{copy}_y")
    return found, f"n{len(stages)}"


def chain_spice(folder, corner, instances, last, end_cap, slew, edge, inverting, stop=2e-9):
    """ngspice's delay from n0 to the last net, 50 % to 50 %, from the operating point, at a fixed 0.5 ps step."""
    table = cells.load_cells()
    lines = []
    for name, cell, nets in instances:
        supplies = {"VDD": "vdd", "VSS": "vss"}
        lines.append(f"x{name} " + " ".join({**supplies, **nets}.get(pin, pin).replace("hi", "vdd").replace("lo", "vss")
                                            for pin in table[cell].pins) + f" {cell}")
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    run_deck(folder, "gate_chain.sp.j2", section=corner.section, netlist=kit.kit_path("netlist"), temp=corner.temp,
             vdd=corner.vdd, start=start, end=end, edge_start=BUS_EDGE_START,
             edge_end=BUS_EDGE_START + slew / GATE_SLEW_SHARE, instances=lines, last=last, end_cap=end_cap,
             step=0.5e-12, stop=stop)
    wave = np.loadtxt(folder / "wave.txt", skiprows=1)
    out_edge = edge if not inverting else ("fall" if edge == "rise" else "rise")
    return (crossing(wave[:, 0], wave[:, 2], corner.vdd / 2, out_edge)
            - crossing(wave[:, 0], wave[:, 1], corner.vdd / 2, edge))


def chain_sta(folder, instances, last, end_cap, slew, edge):
    """OpenSTA's longest and shortest arrival at the last net for an edge of n0, on the committed files; hi and lo
    are held by case analysis, and any other input is free."""
    folder.mkdir(parents=True, exist_ok=True)
    table = cells.load_cells()
    nets = sorted({net for _, _, pins in instances for net in pins.values()} - {"n0", "hi", "lo"})
    outputs = [net for net in nets if net == last or net.endswith("_y")]
    free = sorted({net for _, cell, pins in instances for pin, net in pins.items()
                   if pin != table[cell].output and net not in ("n0", "hi", "lo") and not net.startswith(("n", "f"))})
    wires = [net for net in nets if net not in outputs and net not in free]
    inputs = ["n0", "hi", "lo"] + free
    ports = inputs + outputs
    verilog = [f"module chain ({', '.join(ports)});", f"  input {', '.join(inputs)};",
               f"  output {', '.join(outputs)};"]
    if wires:
        verilog.append(f"  wire {', '.join(wires)};")
    verilog += [f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});"
                for name, cell, pins in instances] + ["endmodule", ""]
    (folder / "chain.v").write_text("\n".join(verilog))
    names = sorted({cell for _, cell, _ in instances})
    lines = [f"read_liberty {BASELINE / name}.lib" for name in names]
    lines += ["read_verilog chain.v", "link_design chain", f"set_input_transition {slew * 1e9:g} [get_ports n0]",
              "set_load 0 [all_outputs]", f"set_load {end_cap * 1e12:g} [get_ports {last}]"]
    lines += ["set_case_analysis 1 [get_ports hi]", "set_case_analysis 0 [get_ports lo]"]
    return longest_and_shortest(folder, "chain", lines, edge, "n0", last)


# stages, fan-out, cells on the last net, capacitor on the last net, input transition and run length
GATE_PATHS = {
    "inv_1-into-one-inv_1": ([INV], 1, [INV], 0.0, 0.1e-9, 0.5e-9),
    "inv_1-into-three-nand2_1": ([INV], 1, [NAND] * 3, 0.0, 0.3e-9, 1e-9),
    "eight-inv_1": ([INV] * 8, 1, [], 4e-15, 60e-12, 1e-9),
    "ten-inv_1-fanout-4": ([INV] * 10, 4, [INV] * 4, 0.0, 60e-12, 1.5e-9),
    "eight-nand2_1-fanout-3": ([NAND] * 8, 3, [NAND] * 3, 0.0, 100e-12, 1.5e-9),
}
ONE_GATE_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: the written input capacitance is the charge over the whole swing, so a driver's delay "
           "into one receiver reads 11 to 13 % slow; of three other capacitances tried, the best missed a long "
           "chain by 10.7 % (design review R70)")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name", [pytest.param(name, marks=ONE_GATE_MISS) if name.startswith("inv_1-into") else name
                                  for name in GATE_PATHS])
def test_gate_paths_through_real_receivers_within_ten_percent(kit_environment, tmp_path, name, edge):
    stages, fanout, ends, end_cap, slew, stop = GATE_PATHS[name]
    instances, last = gate_chain(stages, fanout, ends)
    corner = kit.get_corner(CORNER)
    spice_delay = chain_spice(tmp_path / "spice", corner, instances, last, end_cap, slew, edge, len(stages) % 2 == 1,
                              stop)
    sta = chain_sta(tmp_path / "sta", instances, last, end_cap, slew, edge)
    error = (sta["max"] - spice_delay) / spice_delay
    print(f"{name}, in {edge}: ngspice {spice_delay * 1e12:.2f} ps, OpenSTA {sta['max'] * 1e12:.2f} ps "
          f"({error * 100:+.1f} %)")
    assert abs(error) * 100 <= paths.PATH_PCT, f"{error * 100:+.1f} %"


C1_STATES = [{"A1": a1, "A2": a2, "B1": b1, "B2": b2} for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1) for b2 in (0, 1)
             if not (a1 and a2) and not (b1 and b2)]
C1_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss: through the written input capacitances the longest path through C1 with its side inputs "
           "free reads 11.8 % slow against the slowest state for a falling input (design review R70)")


@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=C1_MISS)])
def test_a221oi_c1_with_free_side_inputs_against_its_slowest_state(kit_environment, tmp_path, edge):
    corner = kit.get_corner(CORNER)
    assert len(C1_STATES) == 9
    slowest = 0.0
    for number, state in enumerate(C1_STATES):
        instances, last = gate_chain([INV, ("sg13g2_a221oi_1", "C1", state), INV], 1, [])
        slowest = max(slowest, chain_spice(tmp_path / f"spice{number}", corner, instances, last, 5e-15, 0.1e-9, edge,
                                           True, 0.6e-9))
    free = ("sg13g2_a221oi_1", "C1", {side: None for side in C1_STATES[0]})
    instances, last = gate_chain([INV, free, INV], 1, [])
    sta = chain_sta(tmp_path / "sta", instances, last, 5e-15, 0.1e-9, edge)["max"]
    error = (sta - slowest) / slowest
    print(f"C1 with free side inputs, in {edge}: slowest state in ngspice {slowest * 1e12:.2f} ps, OpenSTA longest "
          f"{sta * 1e12:.2f} ps ({error * 100:+.1f} %)")
    assert abs(error) * 100 <= paths.PATH_PCT, f"{error * 100:+.1f} %"
