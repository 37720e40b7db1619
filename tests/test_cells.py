import itertools
from pathlib import Path

import pytest

from opaldrift import cells

CASES = Path(__file__).parent / "cases"

EXPECTED = {
    "sg13g2_inv_1": lambda p: not p["A"],
    "sg13g2_nand2_1": lambda p: not (p["A"] and p["B"]),
    "sg13g2_buf_8": lambda p: p["A"],
    "sg13g2_xor2_1": lambda p: p["A"] != p["B"],
    "sg13g2_mux2_1": lambda p: p["A1"] if p["S"] else p["A0"],
    "sg13g2_a221oi_1": lambda p: not ((p["A1"] and p["A2"]) or (p["B1"] and p["B2"]) or p["C1"]),
    "sg13g2_nand3b_1": lambda p: not ((not p["A_N"]) and p["B"] and p["C"]),
    "sg13g2_ebufn_2": lambda p: p["A"],
    "sg13g2_IOPadOut4mA": lambda p: p["c2p"],
    "sg13g2_IOPadIn": lambda p: p["pad"],
}

# the same functions written with juxtaposition for AND and the postfix ' for NOT
JUXTAPOSED = {
    "sg13g2_inv_1": "A'",
    "sg13g2_nand2_1": "(A B)'",
    "sg13g2_xor2_1": "A B' + A' B",
    "sg13g2_mux2_1": "A0 S' + A1 S",
    "sg13g2_a221oi_1": "(A1 A2 + B1 B2 + C1)'",
    "sg13g2_nand3b_1": "(A_N' B C)'",
}


@pytest.fixture(scope="module")
def table():
    return cells.load_cells()


def levels_of(names):
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def test_cell_table_functions(table):
    assert set(table) == set(EXPECTED)
    for name, cell in table.items():
        function = cells.Function(cell.function)
        if cell.three_state:
            assert set(function.pins) < set(cell.inputs)
        else:
            assert function.pins == sorted(cell.inputs)
        for levels in levels_of(cell.inputs):
            assert function(levels) == int(EXPECTED[name](levels)), (name, levels)


@pytest.mark.parametrize("name", sorted(JUXTAPOSED))
def test_juxtaposition_and_postfix_not(table, name):
    function = cells.Function(JUXTAPOSED[name])
    for levels in levels_of(table[name].inputs):
        assert function(levels) == int(EXPECTED[name](levels)), levels


# liberty binds ^ tighter than & (inversion, then XOR, then AND, then OR)
@pytest.mark.parametrize("text", ["A&B^C", "A B^C"])
def test_xor_binds_tighter_than_and(text):
    function = cells.Function(text)
    for levels in levels_of("ABC"):
        assert function(levels) == levels["A"] & (levels["B"] ^ levels["C"]), levels


def test_and_binds_tighter_than_or():
    function = cells.Function("A|B&C")
    for levels in levels_of("ABC"):
        assert function(levels) == levels["A"] | (levels["B"] & levels["C"]), levels


@pytest.mark.parametrize("text", ["A&", "(A&B", "A)", "A$B", "!(A|)", "A&|B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(cells.CellError):
        cells.Function(text)


# side states

def test_a221oi_c1_has_nine_states(table):
    states = cells.side_states(table["sg13g2_a221oi_1"], "C1")
    assert len(states) == 9
    assert {sense for _, sense in states} == {"negative_unate"}
    for side, _ in states:
        levels = dict(side)
        assert set(levels) == {"A1", "A2", "B1", "B2"}
        assert not (levels["A1"] and levels["A2"])
        assert not (levels["B1"] and levels["B2"])


def test_nand3b_senses(table):
    cell = table["sg13g2_nand3b_1"]
    assert cells.side_states(cell, "A_N") == [((("B", 1), ("C", 1)), "positive_unate")]
    assert cells.side_states(cell, "B") == [((("A_N", 0), ("C", 1)), "negative_unate")]
    assert cells.side_states(cell, "C") == [((("A_N", 0), ("B", 1)), "negative_unate")]


def test_nand2_one_state_per_pin(table):
    cell = table["sg13g2_nand2_1"]
    assert cells.side_states(cell, "A") == [((("B", 1),), "negative_unate")]
    assert cells.side_states(cell, "B") == [((("A", 1),), "negative_unate")]


# broken cell tables

@pytest.mark.parametrize("case, words", [
    ("cells_function_unknown_pin.toml", ["sg13g2_nand2_1", "C"]),
    ("cells_missing_port.toml", ["sg13g2_nand2_1", "B", "pin order"]),
    ("cells_garbled_function.toml", ["sg13g2_nand2_1", "!(A&)"]),
    ("cells_ebufn_no_three_state.toml", ["sg13g2_ebufn_2", "TE_B", "three_state"]),
    ("cells_ebufn_garbled_three_state.toml", ["sg13g2_ebufn_2", "three_state", "EN"]),
])
def test_broken_cell_table(case, words):
    path = CASES / case
    with pytest.raises(cells.CellError) as caught:
        cells.load_cells(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message


# side states from a truth table

def outputs_of(cell, rule):
    return {levels: int(rule(dict(zip(cell.inputs, levels)))) for levels in itertools.product((0, 1), repeat=len(cell.inputs))}


def test_states_follow_the_given_outputs(table):
    cell = table["sg13g2_nand3b_1"]
    inverted = outputs_of(cell, lambda p: not EXPECTED["sg13g2_nand3b_1"](p))
    assert cells.side_states(cell, "A_N", inverted) == [((("B", 1), ("C", 1)), "negative_unate")]
    assert cells.side_states(cell, "B", inverted) == [((("A_N", 0), ("C", 1)), "positive_unate")]


def test_missing_output_level_fails(table):
    cell = table["sg13g2_xor2_1"]
    outputs = outputs_of(cell, EXPECTED["sg13g2_xor2_1"])
    del outputs[(1, 0)]
    with pytest.raises(cells.CellError, match="sg13g2_xor2_1"):
        cells.side_states(cell, "A", outputs)


@pytest.mark.parametrize("name, groups", [
    ("sg13g2_xor2_1", {"A": 2, "B": 2}),
    ("sg13g2_mux2_1", {"A0": 2, "A1": 2, "S": 2}),
    ("sg13g2_a221oi_1", {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}),
    ("sg13g2_nand3b_1", {"A_N": 1, "B": 1, "C": 1}),
])
def test_when_groups_per_pin(table, name, groups):
    arcs = cells.combinational_arcs(table[name])
    for pin, count in groups.items():
        states = {arc.side for arc in arcs if arc.pin == pin}
        assert len(states) == count, pin
    assert sum(groups.values()) == len({(arc.pin, arc.side) for arc in arcs})


def test_default_group_senses(table):
    defaults = {(group.cell, group.pin, group.output_edge): group
                for name in ("sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_a221oi_1", "sg13g2_nand3b_1")
                for group in cells.default_groups(cells.combinational_arcs(table[name]))}
    assert defaults[("sg13g2_xor2_1", "A", "fall")].sense == "non_unate"
    assert defaults[("sg13g2_mux2_1", "S", "rise")].sense == "non_unate"
    assert defaults[("sg13g2_mux2_1", "A0", "rise")].sense == "positive_unate"
    assert defaults[("sg13g2_a221oi_1", "C1", "fall")].sense == "negative_unate"
    assert len(defaults[("sg13g2_a221oi_1", "C1", "fall")].states) == 9
    assert not any(cell == "sg13g2_nand3b_1" for cell, _, _ in defaults)
    assert len([key for key in defaults if key[0] == "sg13g2_a221oi_1"]) == 10


def test_when_and_sdf_cond_strings(table):
    arcs = cells.combinational_arcs(table["sg13g2_a221oi_1"])
    arc = next(arc for arc in arcs if arc.pin == "A1" and dict(arc.side) == {"A2": 1, "B1": 0, "B2": 1, "C1": 0})
    assert arc.when == "A2&!B1&B2&!C1"
    assert arc.sdf_cond == "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && C1 == 1'b0)"


# three-state arcs come from the three_state expression

def test_ebufn_data_pin_is_sensitised_only_while_enabled(table):
    cell = table["sg13g2_ebufn_2"]
    assert cells.side_states(cell, "A") == [((("TE_B", 0),), "positive_unate")]
    assert cells.side_states(cell, "TE_B") == []
    assert [(arc.pin, arc.side, arc.output_edge) for arc in cells.combinational_arcs(cell)] == [
        ("A", (("TE_B", 0),), "rise"), ("A", (("TE_B", 0),), "fall")]


def test_ebufn_enable_and_disable_arcs(table):
    arcs = {(arc.timing_type, arc.output_edge): arc for arc in cells.three_state_arcs(table["sg13g2_ebufn_2"])}
    assert set(arcs) == {(kind, edge) for kind in ("three_state_enable", "three_state_disable")
                         for edge in ("rise", "fall")}
    for (kind, edge), arc in arcs.items():
        assert arc.pin == "TE_B"
        assert arc.when == ("A" if dict(arc.side)["A"] else "!A")
        if kind == "three_state_enable":
            assert (arc.input_edge, arc.sense) == ("fall", "negative_unate")
            assert arc.side == (("A", 1 if edge == "rise" else 0),)
        else:
            # the output released from 0 moves up (0Z is Liberty's cell_rise), from 1 down
            assert (arc.input_edge, arc.sense) == ("rise", "positive_unate")
            assert arc.side == (("A", 0 if edge == "rise" else 1),)
    assert not cells.default_groups(list(arcs.values()))


def test_three_state_senses_ignore_the_simulated_output_edges(table):
    cell = table["sg13g2_ebufn_2"]
    inverted = {vector: None if level is None else 1 - level for vector, level in cells.truth_levels(cell).items()}
    arcs = {(arc.timing_type, arc.output_edge): arc for arc in cells.three_state_arcs(cell, inverted)}
    assert arcs[("three_state_enable", "rise")].side == (("A", 0),)
    assert {arc.sense for (kind, _), arc in arcs.items() if kind == "three_state_enable"} == {"negative_unate"}
    assert {arc.sense for (kind, _), arc in arcs.items() if kind == "three_state_disable"} == {"positive_unate"}


def test_released_vectors_have_no_level(table):
    cell = table["sg13g2_ebufn_2"]
    levels = cells.truth_levels(cell)
    assert levels == {(0, 0): 0, (1, 0): 1, (0, 1): None, (1, 1): None}


# the load index of a three-state output includes the pin, so the deck's capacitor is the difference

def test_deck_load_is_the_index_less_the_pin(table):
    from opaldrift import decks, kit
    cell = table["sg13g2_ebufn_2"]
    setup = decks.Setup(kit.get_corner("tt_1p20V_25C"), None, {cell.name: "cells.sp"})
    arc = next(arc for arc in cells.all_arcs(cell) if arc.output_edge == "fall")
    with pytest.raises(decks.DeckError, match="capacitance of Z must be known"):
        decks.external_loads(setup, cell, arc, [(18.6e-12, 8.4e-15)])
    setup.pin_loads[cell.name] = {"rise": 4.4e-15, "fall": 4.9e-15}
    assert decks.external_loads(setup, cell, arc, [(18.6e-12, 8.4e-15)]) == [pytest.approx(3.5e-15, rel=1e-12, abs=0)]
    with pytest.raises(decks.DeckError, match="below"):
        decks.external_loads(setup, cell, arc, [(18.6e-12, 4.8e-15)])
    assert decks.external_loads(setup, cell, arc, [(18.6e-12, 4.9e-15)]) == [0.0]
