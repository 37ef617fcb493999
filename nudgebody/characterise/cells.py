"""What the characteriser needs to know of a cell: ports, directions, functions and area."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..views import directions

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CellError(ValueError):
    pass


@dataclass
class Latch:
    """A Verilog latch, always @(*) if (ENABLE) target = data."""
    target: str
    enable: str
    enable_high: bool
    data: str


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)   # output: Liberty expression
    area: float = 0.0
    netlist: Path = None
    trees: dict = field(default_factory=dict)
    latches: list = field(default_factory=list)

    @property
    def kind(self):
        """combinational, latch (an output is the latch) or icg (an output gates the latch's enable pin)."""
        if not self.latches:
            return "combinational"
        if len(self.latches) != 1:
            raise CellError(f"{self.name}: one latch at most")
        latch = self.latches[0]
        if latch.target in self.outputs and latch.enable_high:
            return "latch"
        if (latch.target not in self.outputs and not latch.enable_high and len(self.outputs) == 1
                and self.trees.get(self.outputs[0]) == ("&", latch.enable, latch.target)):
            return "icg"
        raise CellError(f"{self.name}: a latch neither drives an output nor gates its enable pin")

    def evaluate(self, output, levels):
        return _value(self.trees[output], levels)

    def states(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))


# EXPRESSIONS
# Verilog binds ~ before &, & before ^ and ^ before |. Liberty binds ^ before &, so every
# operation is written out with its own parentheses.
BINDING = {"|": 1, "^": 2, "&": 3}


CONSTANT = re.compile(r"1'b[01]")


TOKEN = re.compile(rf"{CONSTANT.pattern}|\w+|[~!&|^()]")


def _tokens(text, where):
    tokens = re.findall(rf"{TOKEN.pattern}|\S", text)
    for token in tokens:
        if not TOKEN.fullmatch(token):
            raise CellError(f"{where}: cannot read {token!r} in {text!r}")
    return tokens


def _parse(tokens, where, level=0):
    def primary():
        if not tokens:
            raise CellError(f"{where}: expression ends early")
        token = tokens.pop(0)
        if token in "~!":
            return ("!", primary())
        if token == "(":
            tree = _parse(tokens, where)
            if not tokens or tokens.pop(0) != ")":
                raise CellError(f"{where}: unbalanced parentheses")
            return tree
        if CONSTANT.fullmatch(token):
            return int(token[-1])
        if not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise CellError(f"{where}: unexpected {token!r}")
        return token

    tree = primary()
    while tokens and tokens[0] in BINDING and BINDING[tokens[0]] > level:
        operator = tokens.pop(0)
        tree = (operator, tree, _parse(tokens, where, BINDING[operator]))
    return tree


def _liberty(tree):
    if isinstance(tree, (str, int)):
        return str(tree)
    if tree[0] == "!":
        return "!" + _liberty(tree[1])
    return f"({_liberty(tree[1])}{tree[0]}{_liberty(tree[2])})"


def _value(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return int(levels[tree])
    if tree[0] == "!":
        return 1 - _value(tree[1], levels)
    a, b = _value(tree[1], levels), _value(tree[2], levels)
    return {"&": a & b, "|": a | b, "^": a ^ b}[tree[0]]


LATCH = re.compile(r"always\s*@\s*\(\s*\*\s*\)\s*if\s*\(\s*([!~]?)\s*(\w+)\s*\)\s*(\w+)\s*=\s*(\w+)\s*;")


def _latches(verilog):
    text = Path(verilog).read_text()
    found = [Latch(target, enable, not negated, data) for negated, enable, target, data in LATCH.findall(text)]
    if len(found) != text.count("always"):
        raise CellError(f"{verilog}: an always block that is not a latch of the form always @(*) if (EN) q = d;")
    return found


def _functions(verilog):
    text = Path(verilog).read_text()
    found = {}
    for output, expression in re.findall(r"assign\s+(\w+)\s*=\s*([^;]+);", text):
        where = f"{verilog}: {output}"
        tokens = _tokens(expression, where)
        tree = _parse(tokens, where)
        if tokens:
            raise CellError(f"{where}: unexpected {tokens[0]!r}")
        found[output] = tree
    return found


def _ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CellError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CellError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def _area(lef):
    try:
        match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", Path(lef).read_text())
    except OSError as error:
        raise CellError(f"{lef}: {error.strerror}") from None
    if not match:
        raise CellError(f"{lef}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# the netlists of signoff extract, with the well junctions added to GLBB cells
NETLISTS = "build/annotated"


def load(root, name, netlists=NETLISTS):
    root = Path(root).resolve()
    folder = root / "cells" / name
    netlist = root / netlists / f"{name}.spice"
    ports = _ports(netlist, name)
    kinds = directions(folder / f"{name}.v")
    signals = [p for p in ports if p not in SUPPLIES]
    inputs = [p for p in signals if kinds.get(p) == "input"]
    outputs = [p for p in signals if kinds.get(p) == "output"]
    if len(inputs) + len(outputs) != len(signals):
        raise CellError(f"{folder / (name + '.v')}: a port of {name} has no input or output direction")
    trees = _functions(folder / f"{name}.v")
    latches = _latches(folder / f"{name}.v")
    targets = {latch.target for latch in latches}
    if set(trees) | (targets & set(outputs)) != set(outputs):
        raise CellError(f"{folder / (name + '.v')}: every output of {name} needs one assign or latch")
    functions = {output: _liberty(tree) for output, tree in trees.items()}
    cell = Cell(name, ports, inputs, outputs, functions, _area(folder / f"{name}.lef"), netlist, trees, latches)
    cell.kind
    return cell
