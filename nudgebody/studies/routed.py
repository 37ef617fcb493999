"""Readers of the routed block: its gate-level netlist, its SPEF and the logic levels of its nets."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class RoutedError(ValueError):
    pass


# NETLIST
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # pin: net


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: dict = field(default_factory=dict)

    def sinks(self, net):
        """(instance, pin) of every instance pin on net."""
        return [(instance.name, pin) for instance in self.instances.values()
                for pin, wired in instance.pins.items() if wired == net]


def plain(name):
    """A Verilog or SPEF name without its escapes: \\a[0].b and a\\[0\\]\\.b are both a[0].b."""
    return name.strip().lstrip("\\").replace("\\", "")


IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*(?:\s*\[\s*\d+\s*\])?"
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)")
INSTANCE = re.compile(rf"^([A-Za-z_]\w*)\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PORT = re.compile(r"^(input|output)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_]\w*)$")


def read_netlist(path, top):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RoutedError(f"{path}: {error.strerror}") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise RoutedError(f"{path}: no module {top}")
    netlist = Netlist(top, [], [])
    statements = found.group(1).split(";")
    for statement in statements[1:]:
        statement = " ".join(statement.split())
        if not statement or statement.startswith("wire "):
            continue
        port = PORT.match(statement)
        if port:
            kind, high, low, name = port.groups()
            bits = [name] if high is None else [f"{name}[{bit}]" for bit in range(int(low), int(high) + 1)]
            (netlist.inputs if kind == "input" else netlist.outputs).extend(bits)
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise RoutedError(f"{path}: cannot read '{statement[:80]}'")
        cell, name, body = instance.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body):
            if net:
                pins[pin] = plain(re.sub(r"\s+", "", net) if not net.startswith("\\") else net)
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise RoutedError(f"{path}: cannot read the connections of {plain(name)}")
        netlist.instances[plain(name)] = Instance(plain(name), cell, pins)
    if not netlist.instances:
        raise RoutedError(f"{path}: module {top} holds no instance")
    return netlist


# SPEF
@dataclass
class Net:
    name: str
    total_pf: float
    pins: list                                          # nodes that are ports or instance pins
    caps: list = field(default_factory=list)            # (node, pF), coupling taken to ground
    resistors: list = field(default_factory=list)       # (node, node, ohm)


UNITS = {"*T_UNIT": "1 NS", "*C_UNIT": "1 PF", "*R_UNIT": "1 OHM"}


def read_spef(path):
    """{net: Net}, with every node named instance:pin, port or net:index after the name map."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RoutedError(f"{path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*SPEF"):
        raise RoutedError(f"{path}: not a SPEF file (no *SPEF header)")
    names = {}
    for line in lines:
        words = line.split(None, 1)
        if words and words[0] in UNITS and " ".join(words[1].split()) != UNITS[words[0]]:
            raise RoutedError(f"{path}: {words[0]} is {words[1]}, where {UNITS[words[0]]} is read")
    for key in UNITS:
        if not any(line.startswith(key) for line in lines):
            raise RoutedError(f"{path}: no {key}")

    def node(token, count):
        if token.startswith("*"):
            index, _, rest = token[1:].partition(":")
            if index not in names:
                raise RoutedError(f"{path}:{count}: {token} is not in the name map")
            return names[index] + (f":{rest}" if rest else "")
        return plain(token)

    nets = {}
    net = None
    section = None
    for count, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("*NAME_MAP", "*PORTS"):
            section = words[0]
            continue
        if section == "*NAME_MAP" and words[0].startswith("*") and len(words) == 2 and words[0][1:].isdigit():
            names[words[0][1:]] = plain(words[1])
            continue
        if section == "*PORTS" and len(words) == 2 and words[1] in ("I", "O", "B"):
            continue
        if words[0] == "*D_NET":
            if len(words) != 3:
                raise RoutedError(f"{path}:{count}: cannot read '{line}'")
            try:
                net = Net(node(words[1], count), float(words[2]), [])
            except ValueError:
                raise RoutedError(f"{path}:{count}: '{words[2]}' is not a capacitance") from None
            section = "net"
            continue
        if words[0] in ("*CONN", "*CAP", "*RES") and net is not None:
            section = words[0]
            continue
        if words[0] == "*END" and net is not None:
            if net.name in nets:
                raise RoutedError(f"{path}:{count}: net {net.name} is given twice")
            nets[net.name] = net
            net, section = None, None
            continue
        if net is None:
            if words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END"):
                section = None
                continue
            raise RoutedError(f"{path}:{count}: cannot read '{line}'")
        if section == "net":
            raise RoutedError(f"{path}:{count}: cannot read '{line}'")
        try:
            if section == "*CONN":
                if words[0] not in ("*P", "*I") or len(words) < 3:
                    raise ValueError
                net.pins.append(node(words[1], count))
            elif section == "*CAP":
                if len(words) == 3:
                    net.caps.append((node(words[1], count), float(words[2])))
                elif len(words) == 4:
                    net.caps.append(((node(words[1], count), node(words[2], count)), float(words[3])))
                else:
                    raise ValueError
            elif section == "*RES":
                if len(words) != 4:
                    raise ValueError
                net.resistors.append((node(words[1], count), node(words[2], count), float(words[3])))
        except RoutedError:
            raise
        except ValueError:
            raise RoutedError(f"{path}:{count}: cannot read '{line}'") from None
    if net is not None:
        raise RoutedError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise RoutedError(f"{path}: SPEF holds no *D_NET")
    for net in nets.values():
        net.caps = [_grounded(path, net, node, value) for node, value in net.caps]
        total = sum(value for _, value in net.caps)
        if abs(total - net.total_pf) > 1e-3 * max(net.total_pf, 1e-6) + 1e-9:
            raise RoutedError(f"{path}: the capacitors of net {net.name} add up to {total:.6g} pF, "
                              f"where its *D_NET gives {net.total_pf:.6g} pF")
    return nets


def own_node(net, node):
    return node in net.pins or node.startswith(f"{net.name}:") or node == net.name


def _grounded(path, net, node, value):
    """A coupling capacitor is taken to ground at the node of this net, as OpenSTA takes it."""
    if isinstance(node, tuple):
        first, second = node
        node = first if own_node(net, first) else second
    if not own_node(net, node):
        raise RoutedError(f"{path}: a capacitor of net {net.name} has no node on it ({node})")
    return node, value


# LOGIC LEVELS
def levels(netlist, cells, ports, stored):
    """The level of every net that the ports and the stored latch values set: ports {port: 0 or 1},
    stored {latch output net: 0 or 1}, cells {cell name: characterise.cells.Cell}."""
    known = dict(ports)
    missing = [port for port in netlist.inputs if port not in known]
    if missing:
        raise RoutedError(f"no level for the input ports {', '.join(missing[:4])}")
    pending = []
    for instance in netlist.instances.values():
        if instance.cell not in cells:
            if instance.pins:
                raise RoutedError(f"instance {instance.name}: no cell {instance.cell}")
            continue
        cell = cells[instance.cell]
        if cell.kind == "latch":
            for output in cell.outputs:
                net = instance.pins.get(output)
                if net is not None:
                    known[net] = stored.get(net, 0)
        elif instance.pins:
            pending.append((instance, cell))
    while pending:
        waiting = []
        for instance, cell in pending:
            inputs = {pin: known.get(instance.pins.get(pin)) for pin in cell.inputs}
            if any(value is None for pin, value in inputs.items() if pin in instance.pins):
                waiting.append((instance, cell))
                continue
            inputs = {pin: value for pin, value in inputs.items() if value is not None}
            for output in cell.outputs:
                net = instance.pins.get(output)
                if net is None:
                    continue
                if cell.kind == "icg":
                    known[net] = int(all(inputs.values()))
                else:
                    known[net] = cell.evaluate(output, inputs)
        if len(waiting) == len(pending):
            raise RoutedError(f"the levels of {len(waiting)} instances are not set, first {waiting[0][0].name} "
                              f"(a loop through combinational cells or an undriven net)")
        pending = waiting
    return known
