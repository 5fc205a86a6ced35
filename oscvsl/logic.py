"""Cell logic from the cell modules: functions, legal input states and timing arcs."""

import importlib
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from oscvsl.schematic import symbol_ports
from oscvsl.lef import symbol_directions

ROOT = Path(__file__).resolve().parents[1]
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class LogicError(ValueError):
    pass


# LIBERTY EXPRESSIONS
def parse(text):
    """Parses a Liberty function with ! & | ^ and parentheses into a nested tuple."""
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"function {text!r}: cannot read {text[position:]!r}")
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("const", constant == "1") if constant else ("op", operator))
        position = match.end()
    if not tokens:
        raise LogicError("empty function")

    def expect(i, what):
        if i >= len(tokens) or tokens[i] != ("op", what):
            raise LogicError(f"function {text!r}: expected {what!r}")
        return i + 1

    # precedence: | lowest, then ^, then &, then !
    def level(i, operators):
        if not operators:
            return unary(i)
        node, i = level(i, operators[1:])
        while i < len(tokens) and tokens[i] == ("op", operators[0]):
            right, i = level(i + 1, operators[1:])
            node = (operators[0], node, right)
        return node, i

    def unary(i):
        if i >= len(tokens):
            raise LogicError(f"function {text!r}: ends early")
        kind, value = tokens[i]
        if (kind, value) == ("op", "!"):
            node, i = unary(i + 1)
            return ("!", node), i
        if (kind, value) == ("op", "("):
            node, i = level(i + 1, "|^&")
            return node, expect(i, ")")
        if kind in ("name", "const"):
            return (kind, value), i + 1
        raise LogicError(f"function {text!r}: unexpected {value!r}")

    node, end = level(0, "|^&")
    if end != len(tokens):
        raise LogicError(f"function {text!r}: unexpected {tokens[end][1]!r}")
    return node


def names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(names(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "name":
        if node[1] not in values:
            raise LogicError(f"no value for {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "!":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[kind]


# CELL LOGIC
@dataclass(frozen=True)
class Arc:
    pin: str                  # input pin that moves
    partner: str | None       # its complement rail, which moves the other way
    output: str
    sense: str                # positive_unate or negative_unate
    side_states: tuple        # states of the other inputs, as dicts, that the when allows
    when: str


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    functions: dict
    pairs: dict = field(default_factory=dict)   # true rail: complement rail

    def __post_init__(self):
        missing = set(self.outputs) - set(self.functions)
        if missing:
            raise LogicError(f"{self.name}: outputs {sorted(missing)} have no function")
        self.trees = {output: parse(self.functions[output]) for output in self.outputs}
        for output, tree in self.trees.items():
            unknown = names(tree) - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: function of {output} reads {sorted(unknown)}, not inputs")
        for true, complement in self.pairs.items():
            if true not in self.inputs or complement not in self.inputs:
                raise LogicError(f"{self.name}: pair {true}/{complement} is not two inputs")

    @property
    def complements(self):
        both = dict(self.pairs)
        both.update({complement: true for true, complement in self.pairs.items()})
        return both

    @property
    def free_inputs(self):
        """Inputs that are set independently: single rails and the true rail of each pair."""
        return [pin for pin in self.inputs if pin not in self.pairs.values()]

    def states(self):
        """Every legal input state, complement rails following their true rails."""
        result = []
        for bits in itertools.product((False, True), repeat=len(self.free_inputs)):
            state = dict(zip(self.free_inputs, bits))
            for true, complement in self.pairs.items():
                state[complement] = not state[true]
            result.append({pin: state[pin] for pin in self.inputs})
        return result

    def output_values(self, state):
        return {output: evaluate(self.trees[output], state) for output in self.outputs}

    def arcs(self):
        """Every input-to-output arc, one a sense, with the side states in which it switches."""
        result = []
        for pin in self.inputs:
            partner = self.complements.get(pin)
            moving = {pin, partner} - {None}
            side_pins = [other for other in self.free_inputs if other not in moving]
            for output in self.outputs:
                senses = {}
                for state in self.states():
                    if state[pin]:
                        continue
                    after = dict(state)
                    for moved in moving:
                        after[moved] = not state[moved]
                    before_value = self.output_values(state)[output]
                    after_value = self.output_values(after)[output]
                    if before_value == after_value:
                        continue
                    sense = "positive_unate" if after_value else "negative_unate"
                    side = {other: state[other] for other in side_pins}
                    senses.setdefault(sense, []).append(side)
                for sense, sides in sorted(senses.items()):
                    result.append(Arc(pin, partner, output, sense, tuple(sides), when_text(sides, side_pins)))
        return result


def when_text(sides, side_pins):
    """A when condition on the true rails that holds in exactly these side states."""
    if not side_pins:
        return ""
    terms = []
    for side in sides:
        terms.append("&".join(pin if side[pin] else f"!{pin}" for pin in side_pins))
    if len(terms) == 2 ** len(side_pins):
        return ""
    return " | ".join(f"({term})" if len(terms) > 1 else term for term in terms)


def directions(cell, xschem=ROOT / "xschem"):
    sym = Path(xschem) / f"{cell}.sym"
    ports = symbol_ports(str(sym))
    found = symbol_directions(str(sym))
    return [(port, found[port]) for port in ports]


def cell_logic(cell, xschem=ROOT / "xschem"):
    """The logic of a cell module that has FUNCTIONS, or None for a cell with no logic."""
    module = importlib.import_module(f"oscvsl.cells.{cell}")
    functions = getattr(module, "FUNCTIONS", None)
    if functions is None:
        return None
    pins = directions(cell, xschem)
    inputs = [pin for pin, direction in pins if direction == "in"]
    outputs = [pin for pin, direction in pins if direction == "out"]
    return CellLogic(cell, inputs, outputs, dict(functions), dict(getattr(module, "PAIRS", {})))
