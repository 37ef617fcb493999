"""Reads a cell's hand-written SPICE subcircuit."""

import re
from dataclasses import dataclass, field

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def kind(self):
        if self.model == NMOS:
            return "n"
        if self.model == PMOS:
            return "p"
        raise SchematicError(f"{self.name}: model {self.model} is not a nudgebody device")

    def other(self, node):
        if node == self.drain:
            return self.source
        if node == self.source:
            return self.drain
        raise SchematicError(f"{self.name} has no source or drain on {node}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def _value(text, path, line):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u)?", text.lower())
    if not match:
        raise SchematicError(f"{path}:{line}: cannot read the value {text!r}")
    number = float(match.group(1))
    return number * 1e-6 if match.group(2) else number


def read(path, name=None):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise SchematicError(f"{path}: {error.strerror}") from None

    # JOIN CONTINUATIONS
    lines = []
    for number, text in enumerate(raw, 1):
        text = text.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))

    circuits = {}
    current = None
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise SchematicError(f"{path}:{number}: unexpected .subckt")
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
        elif keyword == ".ends":
            if not current:
                raise SchematicError(f"{path}:{number}: .ends without .subckt")
            circuits[current.name] = current
            current = None
        elif keyword.startswith("x") and current:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5 or "w" not in params or "l" not in params:
                raise SchematicError(f"{path}:{number}: expected 'X D G S B model w= l=', got {text!r}")
            device = Device(words[0], *nodes[:4], nodes[4],
                            _value(params["w"], path, number), _value(params["l"], path, number))
            device.kind
            if device.name in current.devices:
                raise SchematicError(f"{path}:{number}: {device.name} appears twice")
            current.devices[device.name] = device
        elif keyword in (".end", ".include", ".lib", ".param", ".option", ".options", ".global"):
            continue
        else:
            raise SchematicError(f"{path}:{number}: cannot read {text!r}")
    if current:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends")
    if not circuits:
        raise SchematicError(f"{path}: no .subckt")
    if name is None:
        if len(circuits) != 1:
            raise SchematicError(f"{path}: {len(circuits)} subcircuits, name one")
        return next(iter(circuits.values()))
    if name not in circuits:
        raise SchematicError(f"{path}: no .subckt {name}")
    return circuits[name]
