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
