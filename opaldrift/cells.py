import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CellError(Exception):
    pass


# liberty function strings

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()*+'])|(\S))")


def _tokens(text):
    tokens = []
    for name, operator, junk in TOKEN.findall(text):
        if junk:
            raise CellError(f"cannot parse function {text!r} at {junk!r}")
        tokens.append(name or operator)
    return tokens


class Function:
    """A Liberty function string, evaluated on a dict of pin levels."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise CellError(f"cannot parse function {text!r}: unexpected {self._tokens[self._position]!r}")
        self.pins = sorted(self._names(self._tree))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CellError(f"cannot parse function {self.text!r}: it ends early")
        self._position += 1
        return token

    # precedence from low to high: or, and, xor, inversion

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
                node = ("and", node, self._xor())
            elif token is not None and (token == "(" or token == "!" or token[0].isalpha() or token[0] == "_"):
                # juxtaposition is AND in Liberty
                node = ("and", node, self._xor())
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        token = self._take()
        if token == "!":
            node = ("not", self._unary())
        elif token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"cannot parse function {self.text!r}: missing ')'")
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise CellError(f"cannot parse function {self.text!r}: unexpected {token!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "pin":
            return {node[1]}
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, levels):
        return self._evaluate(self._tree, levels)

    def _evaluate(self, node, levels):
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise CellError(f"function {self.text!r} needs pin {node[1]}")
            return 1 if levels[node[1]] else 0
        if kind == "not":
            return 1 - self._evaluate(node[1], levels)
        left = self._evaluate(node[1], levels)
        right = self._evaluate(node[2], levels)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


# cells and arcs

@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    inputs: tuple
    output: str
    function: str
    three_state: str | None = None
    built: bool = False
    library: str = "sg13g2_stdcell"
    # the power and ground pin of each signal pin whose swing is not VDD to VSS
    supplies: tuple = ()
    # load indices added below the kit's grid of the output, in the library's capacitance unit
    added_loads: tuple = ()

    def supply_of(self, pin):
        """The power and ground pin whose swing a signal pin takes."""
        return dict(self.supplies).get(pin, ("VDD", "VSS"))

    @property
    def supply_pins(self):
        """The cell's power and ground pins, powers first, in the order its signal pins name them."""
        pairs = [self.supply_of(pin) for pin in self.inputs + (self.output,)]
        return tuple(dict.fromkeys([power for power, _ in pairs] + [ground for _, ground in pairs]))

    def evaluate(self, levels):
        return Function(self.function)(levels)

    def released(self, levels):
        """True where the three_state expression holds, so the output is not driven."""
        return bool(self.three_state) and Function(self.three_state)(levels) == 1


@dataclass(frozen=True)
class Arc:
    """One related pin, one side state and one output edge of a cell."""

    cell: str
    pin: str
    output: str
    side: tuple
    output_edge: str
    input_edge: str
    timing_type: str = "combinational"

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def sdf_cond(self):
        return "(" + " && ".join(f"{name} == 1'b{level}" for name, level in self.side) + ")"

    @property
    def sense(self):
        # a three-state arc takes its sense from the edge of the enable pin, which the
        # three_state expression chose, because its output edge only follows the data
        if self.timing_type == "three_state_enable":
            return "negative_unate" if self.input_edge == "fall" else "positive_unate"
        if self.timing_type == "three_state_disable":
            return "positive_unate" if self.input_edge == "rise" else "negative_unate"
        return "positive_unate" if self.output_edge == self.input_edge else "negative_unate"

    @property
    def released(self):
        return self.timing_type == "three_state_disable"

    @property
    def starts_released(self):
        return self.timing_type == "three_state_enable"

    @property
    def states(self):
        return (self,)

    @property
    def side_text(self):
        return "_".join(f"{name}{level}" for name, level in self.side) or "none"

    @property
    def name(self):
        kind = {"three_state_enable": "enable/", "three_state_disable": "disable/"}.get(self.timing_type, "")
        return f"{self.cell}/{self.pin}-{self.output}/{kind}{self.side_text}/{self.output_edge}"


@dataclass(frozen=True)
class DefaultGroup:
    """The group with no when of a pin that has several side states, on one output edge."""

    cell: str
    pin: str
    output: str
    output_edge: str
    states: tuple
    timing_type: str = "combinational"
    side = ()
    when = ""
    released = False

    @property
    def sense(self):
        senses = {arc.sense for arc in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def name(self):
        return f"{self.cell}/{self.pin}-{self.output}/default/{self.output_edge}"


def default_groups(arcs):
    """A default group for each pin and output edge that has more than one side state among arcs."""
    found = {}
    for arc in arcs:
        if arc.timing_type == "combinational":
            found.setdefault((arc.pin, arc.output_edge), []).append(arc)
    return [DefaultGroup(states[0].cell, pin, states[0].output, edge, tuple(states))
            for (pin, edge), states in found.items() if len(states) > 1]


def load_cells(path=None):
    path = Path(path) if path else ROOT / "config" / "cells.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: no such cell table")
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}")
    cells = {}
    for name, entry in table.get("cell", {}).items():
        for key in ("pins", "inputs", "output", "function"):
            if key not in entry:
                raise CellError(f"{path}: cell {name} has no {key}")
        try:
            function = Function(entry["function"])
        except CellError as error:
            raise CellError(f"{path}: cell {name}: {error}")
        unknown = set(function.pins) - set(entry["inputs"])
        if unknown:
            raise CellError(f"{path}: function of {name} names {', '.join(sorted(unknown))}, not among its inputs")
        three_state = entry.get("three_state")
        if three_state is not None:
            try:
                enable = Function(three_state)
            except CellError as error:
                raise CellError(f"{path}: cell {name}: three_state: {error}")
            unknown = set(enable.pins) - set(entry["inputs"])
            if unknown:
                raise CellError(f"{path}: three_state of {name} names {', '.join(sorted(unknown))}, "
                                f"not among its inputs")
        named = set(function.pins) | (set(enable.pins) if three_state is not None else set())
        unused = [pin for pin in entry["inputs"] if pin not in named]
        if unused:
            raise CellError(f"{path}: input {', '.join(unused)} of {name} is named by neither its function "
                            f"nor a three_state expression")
        supplies = entry.get("supplies", {})
        if not isinstance(supplies, dict):
            raise CellError(f"{path}: supplies of {name} is {supplies!r}, not a table of signal pins")
        signals = list(entry["inputs"]) + [entry["output"]]
        for pin, pair in supplies.items():
            if pin not in signals:
                raise CellError(f"{path}: supplies of {name} names {pin}, which is not a signal pin")
            if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(item, str) for item in pair):
                raise CellError(f"{path}: supplies of {name} gives {pin} {pair!r}, not a power and a ground pin")
        named_supplies = [item for pin in signals for item in supplies.get(pin, ("VDD", "VSS"))]
        for pin in signals + named_supplies:
            if pin not in entry["pins"]:
                raise CellError(f"{path}: pin {pin} of {name} is not in its subcircuit pin order")
        added = entry.get("added_loads", [])
        if (not isinstance(added, list)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                           for value in added)
                or len(set(added)) != len(added)):
            raise CellError(f"{path}: added_loads of {name} is {added!r}, not a list of distinct positive loads")
        cells[name] = Cell(
            name=name,
            pins=tuple(entry["pins"]),
            inputs=tuple(entry["inputs"]),
            output=entry["output"],
            function=entry["function"],
            three_state=three_state,
            built=bool(entry.get("built", False)),
            library=entry.get("library", "sg13g2_stdcell"),
            supplies=tuple((pin, tuple(pair)) for pin, pair in supplies.items()),
            added_loads=tuple(float(value) for value in added),
        )
    if not cells:
        raise CellError(f"{path}: no cells")
    return cells


def side_states(cell, pin, outputs=None):
    """Levels of the other inputs at which the output follows pin (Boolean difference), with the sense.

    outputs maps each input vector (levels in the order of cell.inputs) to the output level, or None
    where the output is released; by default it is the cell's function, and characterisation passes
    the simulated truth table. A state in which either vector releases the output is not sensitising.
    """
    if outputs is None:
        outputs = truth_levels(cell)
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        vectors = [tuple({**state, pin: value}[name] for name in cell.inputs) for value in (0, 1)]
        missing = [vector for vector in vectors if vector not in outputs]
        if missing:
            raise CellError(f"{cell.name}: no output level for inputs {dict(zip(cell.inputs, missing[0]))}")
        low, high = (outputs[vector] for vector in vectors)
        if low is None or high is None:
            continue
        if low != high:
            states.append((tuple(zip(others, levels)), "positive_unate" if high > low else "negative_unate"))
    return states


def combinational_arcs(cell, outputs=None):
    """Every arc of the cell's combinational pins, both output edges for each side state."""
    arcs = []
    enable_pins = Function(cell.three_state).pins if cell.three_state else []
    for pin in cell.inputs:
        states = side_states(cell, pin, outputs)
        if not states and pin in enable_pins:
            continue
        if not states:
            raise CellError(f"{cell.name}: output does not depend on {pin}")
        for side, sense in states:
            for output_edge in ("rise", "fall"):
                if sense == "positive_unate":
                    input_edge = output_edge
                else:
                    input_edge = "fall" if output_edge == "rise" else "rise"
                arcs.append(Arc(cell.name, pin, cell.output, side, output_edge, input_edge))
    return arcs


def three_state_arcs(cell, outputs=None):
    """Enable and disable arcs of every pin of the three_state expression.

    Side states and senses come from the expression, never from simulated edges, because the output
    function does not depend on an enable pin. The edge of the pin that makes the expression true
    disables the output and the other edge enables it. Each side state gives one output edge of each
    type and is written as its own when group, so an output edge may come from one side state only.
    """
    if not cell.three_state:
        return []
    if outputs is None:
        outputs = truth_levels(cell)
    condition = Function(cell.three_state)
    arcs = []
    for pin in condition.pins:
        others = [name for name in cell.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            at_low, at_high = (condition({**state, pin: value}) for value in (0, 1))
            if at_low == at_high:
                continue
            driving = {**state, pin: 1 if at_low else 0}
            level = outputs.get(tuple(driving[name] for name in cell.inputs))
            if level is None:
                raise CellError(f"{cell.name}: no driven output level for inputs {driving}")
            released_by = "rise" if at_high else "fall"
            driven_by = "fall" if at_high else "rise"
            side = tuple(state.items())
            arcs.append(Arc(cell.name, pin, cell.output, side, "rise" if level else "fall", driven_by,
                            "three_state_enable"))
            arcs.append(Arc(cell.name, pin, cell.output, side, "fall" if level else "rise", released_by,
                            "three_state_disable"))
    seen = set()
    for arc in arcs:
        key = (arc.pin, arc.timing_type, arc.output_edge)
        if key in seen:
            raise CellError(f"{cell.name}: {arc.pin} has several side states for one {arc.output_edge} edge of "
                            f"its {arc.timing_type} group, which needs when groups that are not built")
        seen.add(key)
    return arcs


def all_arcs(cell, outputs=None):
    return combinational_arcs(cell, outputs) + three_state_arcs(cell, outputs)


def truth_vectors(cell):
    """Every input vector with its output level by the function, or None where the output is released."""
    vectors = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, levels))
        vectors.append((state, None if cell.released(state) else cell.evaluate(state)))
    return vectors


def truth_levels(cell):
    return {tuple(state[name] for name in cell.inputs): level for state, level in truth_vectors(cell)}
