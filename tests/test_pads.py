import copy
import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from opaldrift import cells, decks, kit, liberty, library, measure, refine, runs, spice
from test_simulation import templates

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p2V_3p3V_25C"
OUTPUT_PAD = "sg13g2_IOPadOut4mA"
INPUT_PAD = "sg13g2_IOPadIn"
PADS = (OUTPUT_PAD, INPUT_PAD)
NO_TRANSIT = "dantenna_notransit"
PS = 1e-12

# swings of the io corner
CORE_SWING = 1.2
PAD_SWING = 3.3

# hand-built ramps, whose input crosses 50 % at 60 ps and whose output crosses 10, 50 and 90 % at 250,
# 450 and 650 ps
INPUT_RAMP = (10 * PS, 110 * PS)
OUTPUT_RAMP = (200 * PS, 700 * PS)
HAND_DELAY = 390 * PS
HAND_SLEW = 400 * PS
SWING_POINT = (0.1e-9, 1e-12)

# fine-step second calculation of the input pad
FINE_POINT = (0.24e-9, 0.048e-12)
PRODUCT_TRAN = "tran $&step $&run_end 0 $&step"
FINE_TRAN = "tran 1p $&run_end 0 1p"
FINE_SHARE = 0.2

# The fall run ends after p2c has crossed 10 %, at 0.553 ns, because the kit's diode stalls it at 0.711 ns.
FALL_STOP = "0.6n"
DIODE_BOUND = 1e-12



@pytest.fixture(scope="module")
def corner(kit_environment):
    return kit.get_corner(CORNER)


@pytest.fixture(scope="module")
def pads(corner, tmp_path_factory):
    build = tmp_path_factory.mktemp("pads")
    setup, chosen = runs.make_setup(CORNER, build, list(PADS))
    runner = spice.Runner(build, jobs=2, quiet=True)
    return setup, {cell.name: cell for cell in chosen}, runner


@pytest.fixture(scope="module")
def io_header(corner):
    return kit.read_header(kit.shipped_liberty(corner), list(PADS))


def arc_of(cell, edge):
    [arc] = [arc for arc in cells.combinational_arcs(cell) if arc.output_edge == edge]
    return arc


def ngspice(folder, text):
    """Exit code and log of one batch run of text in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    kit.copy_spiceinit(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent), OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    return process.returncode, process.stdout + process.stderr


def clean_run(folder, text):
    code, log = ngspice(folder, text)
    assert code == 0, log[-3000:]
    return spice.parse_output(log, folder.name)[0]


def pad_deck(template, setup, cell, **values):
    corner = setup.corner
    return templates.get_template(template).render(
        corner_lib=setup.corner_lib, section=corner.section, sections=corner.sections, temp=corner.temp,
        vdd=corner.vdd, options=setup.options, **values,
    )


# staging

@pytest.mark.parametrize("name", PADS)
def test_staged_pad_holds_every_subcircuit_it_calls(pads, name):
    setup, table, _ = pads
    staged = setup.netlist(table[name])
    source = kit.read_subcircuits(kit.kit_path("io_netlist"))
    called = kit.called_subcircuits(name, source)
    blocks = kit.read_subcircuits(staged)
    assert list(blocks) == called + [NO_TRANSIT]
    assert staged.read_text().splitlines()[0] == f".global {kit.BODY_NODE}"

    for block in called:
        kit_lines, staged_lines = source[block].splitlines(), blocks[block].splitlines()
        assert len(kit_lines) == len(staged_lines)
        for kit_line, staged_line in zip(kit_lines, staged_lines):
            assert staged_line.split() == [NO_TRANSIT if word == "dantenna" else word for word in kit_line.split()]

    calls = [line.split() for line in staged.read_text().splitlines() if line[:1].lower() == "x"]
    assert not [words for words in calls if "dantenna" in words]
    assert [words for words in calls if NO_TRANSIT in words]
    assert blocks[NO_TRANSIT] == kit.no_transit_diode("dantenna")


def model_parameters(card):
    return {name.lower(): float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", card)}


def test_no_transit_copy_differs_from_the_kit_diode_in_transit_time_only(kit_environment):
    kit_cards = {line.split()[1].lower(): line for line in kit.kit_path("diodes").read_text().splitlines()
                 if line.lower().startswith(".model")}
    copied = kit.no_transit_diode("dantenna")
    cards = [line for line in copied.splitlines() if line.lower().startswith(".model")]
    assert sorted(card.split()[1] for card in cards) == ["darea_notransit", "dperim_notransit"]
    for card in cards:
        original = model_parameters(kit_cards[card.split()[1].removesuffix("_notransit").lower()])
        assert original["tt"] == pytest.approx(700e-9, rel=0.01)
        assert model_parameters(card) == {**original, "tt": 0.0}
    assert re.search(r"^D3 1 2 dcorner ", copied, re.M)


def test_pad_body_must_be_tied_for_an_operating_point(pads, tmp_path):
    setup, table, _ = pads
    cell = table[INPUT_PAD]
    tie = f"vbody {kit.BODY_NODE} iovss 0"
    supplies = decks.supply_lines(setup.corner, cell)
    assert tie in supplies

    floating = pad_deck("pad_body_op.sp.j2", setup, cell, netlist=setup.netlist(cell),
                        supplies=[line for line in supplies if line != tie])
    _, log = ngspice(tmp_path / "floating", floating)
    assert re.search(r"singular matrix:\s+check node sub!", log)
    with pytest.raises(spice.SpiceError, match="operating point could not be simulated"):
        spice.parse_output(log, "floating")

    tied = pad_deck("pad_body_op.sp.j2", setup, cell, netlist=setup.netlist(cell), supplies=supplies)
    code, log = ngspice(tmp_path / "tied", tied)
    assert code == 0 and "singular" not in log, log[-3000:]
    values, _, _ = spice.parse_output(log, "tied")
    assert abs(values["p2c"]) < 0.1 * CORE_SWING


# thresholds on two swings

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_pad_deck_takes_each_pin_on_its_own_swing(pads, edge):
    setup, table, _ = pads
    arc = arc_of(table[OUTPUT_PAD], edge)
    text, _, _ = decks.render_arc(setup, table[OUTPUT_PAD], arc, [SWING_POINT])
    lines = text.splitlines()

    assert re.findall(r"meas tran p0_tin when v\(in\)=(\S+) ", text) == ["0.6"]
    ramp = [float(word) for word in re.search(r"alter @vin\[pwl\] = \[ (.*) \]", text)[1].split()]
    assert ramp[1::2] == ([0.0, 0.0, CORE_SWING] if edge == "rise" else [CORE_SWING, CORE_SWING, 0.0])

    levels = {int(tag): float(volts) for tag, volts in re.findall(r"meas tran p0_t(\d+) when v\(out\)=(\S+) ", text)}
    assert {10, 50, 90} <= set(levels)
    for share, volts in levels.items():
        assert volts == pytest.approx(PAD_SWING * share / 100, rel=1e-6)
    assert "viovdd iovdd 0 3.3" in lines and f"vbody {kit.BODY_NODE} iovss 0" in lines


def pwl(start, end, low, high, edge):
    first, last = (low, high) if edge == "rise" else (high, low)
    return f"0 {first} {start!r} {first} {end!r} {last}"


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_between_two_swings_matches_the_hand_calculation(pads, tmp_path, edge):
    setup, table, _ = pads
    arc = arc_of(table[OUTPUT_PAD], edge)
    text, _, levels = decks.render_arc(setup, table[OUTPUT_PAD], arc, [SWING_POINT])
    measures = re.findall(r"^\s*(meas tran p0_t\w+ when v\((?:in|out)\)=.*)$", text, re.M)
    assert len(measures) == len(levels) + 1

    deck = templates.get_template("pad_two_swings.sp.j2").render(
        input=pwl(*INPUT_RAMP, 0, CORE_SWING, edge), output=pwl(*OUTPUT_RAMP, 0, PAD_SWING, edge),
        measures=measures, stop="800p",
    )
    values = clean_run(tmp_path, deck)
    point = measure._point_from(values, 0, levels, arc, setup.header)
    assert point is not None, f"crossings missing from {sorted(values)}"
    assert point.delay == pytest.approx(HAND_DELAY, abs=0.01 * PS)
    assert point.slew == pytest.approx(HAND_SLEW, abs=0.01 * PS)


# fine-step second calculation

class FineStepRunner(spice.Runner):
    """Runs every arc deck with a largest step of 1 ps in place of its own."""

    def run(self, name, text):
        assert text.count(PRODUCT_TRAN) == 1
        return super().run(name, text.replace(PRODUCT_TRAN, FINE_TRAN))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_pad_point_matches_a_fine_step(pads, edge):
    setup, table, runner = pads
    cell = table[INPUT_PAD]
    arc = arc_of(cell, edge)
    product = measure.simulate(runner, setup, cell, [(arc, [FINE_POINT])])[arc][FINE_POINT]
    fine_runner = FineStepRunner(runner.build, jobs=1, quiet=True)
    fine = measure.simulate(fine_runner, setup, cell, [(arc, [FINE_POINT])])[arc][FINE_POINT]

    input_middle = decks.EDGE_START + decks.ramp_time(setup.header, arc.input_edge, FINE_POINT[0]) / 2
    assert fine_runner.fresh["time_points"] >= 0.95 * (input_middle + max(fine.crossings.values())) / PS

    for quantity in ("delay", "slew"):
        ratio = measure.error_ratio(getattr(product, quantity), getattr(fine, quantity))
        assert ratio <= FINE_SHARE, (f"{quantity} {getattr(product, quantity) / PS:.3f} ps, fine step "
                                     f"{getattr(fine, quantity) / PS:.3f} ps, {ratio:.3f} of the bound")


# pad index

def test_output_pad_index_is_read_from_the_kit_io_header(io_header):
    assert (io_header.time_scale, io_header.cap_scale) == (1e-9, 1e-12)
    for edge in ("rise", "fall"):
        slews, loads = io_header.grids[OUTPUT_PAD][edge]
        assert slews == (0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5)
        assert loads == (1.0, 2.0, 3.0, 4.0, 7.0, 10.0)


def test_added_p2c_load_lies_below_the_kit_grid_and_a_core_input(pads, io_header):
    setup, _, _ = pads
    inverter = ROOT / "results" / "baseline" / "tt_1p20V_25C" / "sg13g2_inv_1.lib"
    _, inverter_scale = library.written_scales(inverter)
    for edge in ("rise", "fall"):
        kit_slews, kit_loads = io_header.grids[INPUT_PAD][edge]
        slews, loads = setup.header.grids[INPUT_PAD][edge]
        assert kit_loads[0] == 0.024
        assert (slews, loads) == (kit_slews, (0.002,) + kit_loads)
        assert loads[0] * setup.header.cap_scale <= library.pin_capacitance(inverter, "A", edge) * inverter_scale


@pytest.mark.parametrize("added", [(0.024,), (0.002, 0.03)])
def test_added_load_at_or_above_the_first_index_is_refused(pads, io_header, added):
    _, table, _ = pads
    header = copy.deepcopy(io_header)
    cell = dataclasses.replace(table[INPUT_PAD], added_loads=added)
    with pytest.raises(kit.HeaderError) as caught:
        kit.add_loads(header, cell)
    assert str(header.path) in str(caught.value) and INPUT_PAD in str(caught.value)
    assert "0.024" in str(caught.value)
    assert header.grids == io_header.grids


def test_missing_io_header_attribute_names_file_and_attribute():
    path = CASES / "pad_header_no_slew_upper.lib"
    with pytest.raises(kit.HeaderError) as caught:
        kit.read_header(path, [INPUT_PAD])
    assert str(path) in str(caught.value)
    assert "slew_upper_threshold_pct_fall" in str(caught.value)


# antenna diode without transit time

def test_no_transit_diode_moves_the_input_pad_fall_by_under_a_picosecond(pads, tmp_path):
    setup, table, _ = pads
    cell = table[INPUT_PAD]
    source = kit.read_subcircuits(kit.kit_path("io_netlist"))
    kit_pad = tmp_path / "kit_pad.sp"
    kit_pad.write_text(f".global {kit.BODY_NODE}\n"
                       + "".join(source[name] for name in kit.called_subcircuits(INPUT_PAD, source)))
    assert re.search(r"\sdantenna\s", kit_pad.read_text())

    delays = {}
    for name, netlist in (("kit", kit_pad), ("copy", setup.netlist(cell))):
        text = pad_deck("pad_in_fall.sp.j2", setup, cell, netlist=netlist,
                        supplies=decks.supply_lines(setup.corner, cell), stop=FALL_STOP, pad_high=PAD_SWING,
                        p2c_mid=0.5 * CORE_SWING, p2c_low=0.1 * CORE_SWING)
        values = clean_run(tmp_path / name, text)
        assert values["t10"] > values["t50"]
        delays[name] = values["t50"]
    assert abs(delays["kit"] - delays["copy"]) <= DIODE_BOUND, (
        f"{delays['kit'] / PS:.4f} against {delays['copy'] / PS:.4f} ps")


def test_kit_antenna_diode_stalls_where_the_copy_runs(kit_environment, tmp_path):
    diode = tmp_path / "dantenna_notransit.sp"
    diode.write_text(kit.no_transit_diode("dantenna"))
    deck = templates.get_template("pad_dantenna.sp.j2")

    logs, ends = {}, {}
    for name in ("dantenna", NO_TRANSIT):
        code, logs[name] = ngspice(tmp_path / name, deck.render(copy=diode, diode=name, options=decks.DEFAULT_OPTIONS))
        assert code == 0, logs[name][-3000:]
        ends[name] = spice.parse_output(logs[name], name)[0]["tend"]

    assert re.search(r'Timestep too small.*trouble with node "d\.xd\.d1#internal"', logs["dantenna"])
    assert ends["dantenna"] == pytest.approx(1.357e-9, rel=0.01)
    assert "Timestep too small" not in logs[NO_TRANSIT]
    assert ends[NO_TRANSIT] == pytest.approx(4e-9)


# slew thresholds of the io header

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_of_the_last_slew_index_spans_it_between_ten_and_ninety_percent(io_header, edge):
    slews, _ = io_header.grids[OUTPUT_PAD][edge]
    slew = slews[-1] * io_header.time_scale
    share = decks.ramp_share(io_header, edge)
    assert share == pytest.approx(0.8)
    assert decks.ramp_time(io_header, edge, slew) == pytest.approx(3.125e-9, rel=1e-12)

    start, end = (0.0, CORE_SWING) if edge == "rise" else (CORE_SWING, 0.0)
    numbers = [float(word) for word in decks.ramp(slew, share, start, end).split()]
    (_, _), (time_0, volts_0), (time_1, volts_1) = zip(numbers[0::2], numbers[1::2])

    def crossing(fraction):
        level = start + fraction * (end - start)
        return time_0 + (level - volts_0) * (time_1 - time_0) / (volts_1 - volts_0)

    assert crossing(0.9) - crossing(0.1) == pytest.approx(2.5e-9, rel=1e-12)


def pad_table(arc, span_share):
    """A 2 by 2 table of straight output edges whose span_share of the swing takes the slew."""
    delay = np.array([[310.0, 352.5], [338.25, 391.0]]) * PS
    slew = np.array([[480.0, 905.5], [512.75, 940.0]]) * PS
    sign = 1 if arc.output_edge == "rise" else -1
    crossings = [[{share: delay[i, j] + sign * (share - 50) / span_share * slew[i, j] for share in decks.ECSM_LEVELS}
                  for j in range(2)] for i in range(2)]
    return refine.ArcTable(arc, [0.02e-9, 0.1e-9], [1e-12, 2e-12], delay, slew, crossings=crossings)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pad_waveform_spans_its_slew_between_ten_and_ninety_percent(pads, io_header, edge):
    _, table, _ = pads
    arc = arc_of(table[OUTPUT_PAD], edge)
    waveforms = liberty.ecsm_waveforms(pad_table(arc, 80), io_header, PAD_SWING)
    assert len(waveforms) == 4
    assert waveforms[0][0] == "0.165, 0.33, 0.66, 0.99, 1.32, 1.65, 1.98, 2.31, 2.64, 2.97, 3.135"

    with pytest.raises(liberty.LibertyError, match=f"{arc.name}: waveform's 10 to 90 % span .* differs from the slew"):
        liberty.ecsm_waveforms(pad_table(arc, 60), io_header, PAD_SWING)


# bad cell and corner keys

@pytest.mark.parametrize("case, words", [
    ("pad_cells_supply_not_signal.toml", "names iovdd, which is not a signal pin"),
    ("pad_cells_supply_not_strings.toml", "not a power and a ground pin"),
    ("pad_cells_supply_one_pin.toml", "not a power and a ground pin"),
    ("pad_cells_added_load_zero.toml", "not a list of distinct positive loads"),
    ("pad_cells_supplies_not_table.toml", "supplies"),
    ("pad_cells_added_load_repeated.toml", "added_loads"),
    ("pad_cells_added_load_boolean.toml", "added_loads"),
])
def test_bad_pad_cell_table_names_file_and_cell(case, words):
    path = CASES / case
    with pytest.raises(cells.CellError) as caught:
        cells.load_cells(path)
    assert str(path) in str(caught.value) and INPUT_PAD in str(caught.value)
    assert words in str(caught.value)


def test_io_corner_without_vddio_fails():
    path = CASES / "pad_corners_no_vddio.toml"
    with pytest.raises(kit.KitError) as caught:
        kit.load_corners(path)
    assert str(path) in str(caught.value) and CORNER in str(caught.value) and "vddio" in str(caught.value)


def test_io_corner_of_an_unknown_mos_section_lists_the_known_ones():
    corner = kit.load_corners(CASES / "pad_corners_skewed_io.toml")["sf_1p2V_3p3V_25C"]
    with pytest.raises(kit.KitError) as caught:
        corner.sections
    assert "mos_sf" in str(caught.value)
    for known in kit.IO_SECTIONS:
        assert known in str(caught.value)


@pytest.mark.parametrize("corner_name, pin", [(CORNER, "avdd"), ("tt_1p20V_25C", "iovdd")])
def test_supply_of_an_unknown_pin_fails(kit_environment, corner_name, pin):
    with pytest.raises(kit.KitError) as caught:
        kit.get_corner(corner_name).supply(pin)
    assert corner_name in str(caught.value) and pin in str(caught.value)


# kit median of the pads

def kit_entry(delay, slew, slews=(0.1e-9, 0.5e-9, 1e-9), loads=(0.002e-12, 0.01e-12, 0.1e-12)):
    return {"pin": "pad", "edge": "rise", "slews": list(slews), "loads": list(loads),
            "delay": np.array(delay, dtype=float), "slew": np.array(slew, dtype=float)}


def test_kit_tables_take_a_missing_index_from_the_template():
    found = library.kit_tables(CASES / "pad_kit_small.lib", INPUT_PAD, 1e-9, 1e-12)
    slews, loads, values = found[("pad", "rise", "delay")]
    assert slews == pytest.approx([0.1e-9, 1e-9]) and loads == pytest.approx([0.01e-12, 0.1e-12])
    assert values[1, 0] == pytest.approx(0.3e-9)
    assert found[("pad", "rise", "slew")][2][0, 1] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3, x"'), "cannot read values"),
    (lambda text: text.replace('"0.1, 0.2", "0.3, 0.4"', '"0.1, 0.2", "0.3"'), "3 values for a 2 by 2 index"),
    (lambda text: text.replace("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"), "has no cell sg13g2_IOPadIn"),
    (lambda text: text.replace('    index_1 ("0.1, 1");\n    index_2 ("0.01, 0.1");\n  }', "  }", 1), "has no index_1"),
])
def test_garbled_kit_table_fails_naming_the_file(tmp_path, change, words):
    path = tmp_path / "kit.lib"
    path.write_text(change((CASES / "pad_kit_small.lib").read_text()))
    with pytest.raises(library.CheckError) as caught:
        library.kit_tables(path, INPUT_PAD, 1e-9, 1e-12)
    assert str(path) in str(caught.value) and words in str(caught.value)


def test_kit_errors_compare_only_the_kit_grid_points_and_the_median_is_the_hand_one():
    shipped = library.kit_tables(CASES / "pad_kit_small.lib", INPUT_PAD, 1e-9, 1e-12)
    # the written grid holds the kit's and adds a slew and a load whose values must not be compared
    written = kit_entry(delay=[[9, 0.11e-9, 0.2e-9], [9, 9, 9], [9, 0.3e-9, 0.3e-9]],
                        slew=[[9, 0.5e-9, 0.6e-9], [9, 9, 9], [9, 0.7e-9, 0.8e-9]])
    errors = library.kit_errors([written], shipped)
    assert len(errors) == 8
    # shares in percent: delay 10, 0, 0, 25 and slew 0, 0, 0, 0, so the median is 0 and the largest 25
    shares = sorted(abs(w - k) / k * 100 for _, _, _, w, k in errors)
    assert shares == pytest.approx([0, 0, 0, 0, 0, 0, 10, 25])
    assert library.median_error(errors) == pytest.approx(0.0)
    delays = [error for error in errors if error[0][2] == "delay"]
    assert library.median_error(delays) == pytest.approx(5.0)
    # an odd count in both orders of its two larger shares
    odd = [delays[0], delays[3], errors[-1]]
    assert library.median_error(odd) == pytest.approx(10.0)
    assert library.median_error(odd[::-1]) == pytest.approx(10.0)


def small_pad_library(delay, slew):
    """A written input pad of one rise group on the small kit case's 2 by 2 grid."""
    rows = lambda values: ", ".join(f'"{a:.6g}, {b:.6g}"' for a, b in values)
    table = lambda name, values: (f"        {name} (delay_template_2x2) {{\n"
                                  f'          index_1 ("0.1, 1");\n          index_2 ("0.01, 0.1");\n'
                                  f"          values ({rows(values)});\n        }}\n")
    return ('library (written) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n'
            f"  cell ({INPUT_PAD}) {{\n    pin (p2c) {{\n      direction : output;\n      timing () {{\n"
            '        related_pin : "pad";\n' + table("cell_rise", delay) + table("rise_transition", slew)
            + "      }\n    }\n  }\n}\n")


@pytest.mark.parametrize("factor, passes", [(1.249, True), (1.251, False)])
def test_kit_median_just_inside_and_just_past_its_bound(tmp_path, monkeypatch, factor, passes):
    from opaldrift import checks
    # every written value is the kit's times the factor, so the median error is the factor less one
    written = tmp_path / f"{INPUT_PAD}.lib"
    written.write_text(small_pad_library([(0.1 * factor, 0.2 * factor), (0.3 * factor, 0.4 * factor)],
                                         [(0.5 * factor, 0.6 * factor), (0.7 * factor, 0.8 * factor)]))
    monkeypatch.setattr(kit, "shipped_liberty", lambda corner: CASES / "pad_kit_small.lib")
    median, count, by_cell = checks.kit_median([(cells.load_cells()[INPUT_PAD], written)], kit.get_corner(CORNER))
    assert count == 8
    assert median == pytest.approx((factor - 1) * 100, rel=1e-3)
    assert by_cell == {INPUT_PAD: pytest.approx(median)}
    assert (median <= checks.KIT_MEDIAN_PCT) == passes


def test_written_table_without_a_kit_table_fails():
    shipped = library.kit_tables(CASES / "pad_kit_small.lib", INPUT_PAD, 1e-9, 1e-12)
    entry = kit_entry(delay=[[0.1e-9] * 3] * 3, slew=[[0.1e-9] * 3] * 3)
    entry["edge"] = "fall"
    with pytest.raises(library.CheckError, match="no delay table of pad fall"):
        library.kit_errors([entry], shipped)


def test_written_grid_off_the_kit_grid_fails():
    shipped = library.kit_tables(CASES / "pad_kit_small.lib", INPUT_PAD, 1e-9, 1e-12)
    entry = kit_entry(delay=[[0.1e-9] * 2] * 2, slew=[[0.1e-9] * 2] * 2, slews=(0.2e-9, 2e-9), loads=(0.02e-12, 0.2e-12))
    with pytest.raises(library.CheckError, match="nothing can be compared"):
        library.kit_errors([entry], shipped)


def test_pad_parts_not_built_are_no_gate_rows_but_a_pad_playback_miss_is():
    from opaldrift import checks
    rows = [(1, "opal-drift:playback:pads", "not built"), (2, "opal-drift:timed-paths:pads", "not built"),
            (3, "opal-drift:playback:sg13g2_IOPadIn", "missed"), (4, "sg13g2_io:reference", "missed")]
    assert checks.gate_rows(rows) == [(3, "opal-drift:playback:sg13g2_IOPadIn"), (4, "sg13g2_io:reference")]


def test_a_pad_part_not_built_needs_its_pending_row():
    from opaldrift import checks
    both = [(1, "opal-drift:playback:pads", "not built"), (2, "opal-drift:timed-paths:pads", "not built")]
    assert checks.missing_pad_parts(both) == []
    assert checks.missing_pad_parts(both[1:]) == ["opal-drift:playback:pads"]
    assert checks.missing_pad_parts([]) == list(checks.PAD_PARTS)
