"""Body swing of the BBGs of the GLBB cells across the supply sweep."""

import argparse
import json
import math
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import junctions
from ..characterise import body
from ..characterise import cells as cell_info
from ..characterise import setup
from ..characterise.fixture import RAMP_SHARE, measured_ramp, netlist, node, stimulus
from ..junctions import JunctionError, write_text
from ..kit import KitError
from ..spice.session import Corner, Job, Session, SpiceError
from . import fo4

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "study" / "body_swing"
CELLS = ("nb_fa_glbb_1", "nb_aoi22_glbb_1")
PROCESSES = ("tt", "ss")
TEMP = 27.0
SUPPLY_MV = (200, 250, 300, 350, 400, 450, 500)
JUNCTION_MV = 500               # supply of the junction currents
LOAD_FF = 5.0                   # on every cell output

# COUNTS
PERIOD_FO4 = 80
PERIOD_STEPS = 200              # time step cap of a period run: the period over this many steps
TAIL_FO4 = 20                   # a period run goes on this long past the period, for the driver's own delay
FO4_TRIES = 2

# LIMITS
RAIL_SHARE = 0.10               # outputs of the truth table, share of the supply from their rail
CROSS_SHARE = 0.005             # loaded BBG against the whole cell, share of the supply
GUESS_BAND = 2.0                # an FO4 this far from its guess is measured again with itself as guess
JUNCTION_SHARE = 0.10           # simulated junction current against the hand value

# FO4 of the TT and SS chains at 0.3 V and the TT slope against supply, to size the FO4 windows
GUESS_NS = {"tt": 3260.0, "ss": 13700.0}
GUESS_PER_V = math.log(3260.0 / 182.0) / 0.2


class SwingError(ValueError):
    pass


def corner(process, supply_mv, temp=TEMP):
    return Corner(f"{process}_{int(temp):03d}C_0v{supply_mv // 10:02d}", process, supply_mv / 1000, temp)


def sweep(processes=PROCESSES, supplies_mv=SUPPLY_MV):
    return [corner(process, supply) for process in processes for supply in supplies_mv]


# BODY NETWORKS

@dataclass
class Device:
    name: str
    nodes: list                 # drain, gate, source, bulk
    rest: list                  # model and parameters

    def line(self, name, nodes):
        return " ".join([name] + nodes + self.rest)


@dataclass
class Network:
    """One body net with its BBG followers and every device whose bulk it is."""
    net: str
    driver: str
    followers: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    def terminals(self):
        """Nets other than the body net that touch the followers or the loads."""
        nets = {n for device in self.followers + self.loads for n in device.nodes}
        return sorted(nets - {self.net})


def devices(path, name):
    """Transistors of .subckt name in the netlist at path."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SwingError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise SwingError(f"{path}: {len(starts)} .subckt {name}, not one")
    found = []
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number]
        if re.match(r"\.ends\b", line, re.I):
            return found
        words = line.split()
        if not words or words[0][0] not in "Xx" or words[0].lower().startswith("xjunction_"):
            continue
        if len(words) < 6 or "=" in "".join(words[:6]) or "fet" not in words[5]:
            raise SwingError(f"{path}:{number + 1}: cannot read a transistor from {line!r}")
        found.append(Device(words[0], words[1:5], words[5:]))
    raise SwingError(f"{path}: .subckt {name} has no .ends")


def networks(path, name):
    """{body net: Network} of cell name, from the nets that carry junction capacitors in its netlist."""
    try:
        nets = body.body_nets(path)
    except body.BodyError as error:
        raise SwingError(str(error)) from None
    if not nets:
        raise SwingError(f"{path}: {name} has no junction capacitor, so no body net")
    found = {}
    transistors = devices(path, name)
    for net in nets:
        followers = [d for d in transistors if net in (d.nodes[0], d.nodes[2])]
        loads = [d for d in transistors if d.nodes[3] == net and d not in followers]
        gates = {d.nodes[1] for d in followers}
        if len(followers) != 2 or len(gates) != 1:
            raise SwingError(f"{path}: body net {net} has {len(followers)} followers on "
                             f"{len(gates)} gate nets, where a BBG is two followers on one gate")
        if not loads:
            raise SwingError(f"{path}: no transistor of {name} has its bulk on {net}")
        found[net] = Network(net, gates.pop(), followers, loads)
    return found


# PICKING LEVELS

def off_rail(level, expected, vdd):
    """True for a level farther than RAIL_SHARE of the supply from the rail of logic value expected."""
    return abs(level - expected * vdd) > RAIL_SHARE * vdd


def check_outputs(cell, levels, vdd, where):
    """Fails, as a cell that does not switch, when an output misses its truth table in any state."""
    for state, values in levels:
        for output in cell.outputs:
            expected = cell.evaluate(output, state)
            if off_rail(values[output], expected, vdd):
                raise SwingError(f"{where} {label(state)}: {output} at {values[output]:.4g} V, not within "
                                 f"{RAIL_SHARE:.0%} of the supply from {expected * vdd:g} V")


def side(level, vdd):
    return 1 if level >= vdd / 2 else 0


def worst(samples, where):
    """The high level (the least body level with the driver high) and the low level (the greatest
    with the driver low) of samples [(label, driver rail, body level)], each as (level, label)."""
    highs = [(level, label) for label, driver, level in samples if driver == 1]
    lows = [(level, label) for label, driver, level in samples if driver == 0]
    if not highs or not lows:
        raise SwingError(f"{where}: the driver is never {'high' if not highs else 'low'}")
    return min(highs, key=lambda pair: pair[0]), max(lows, key=lambda pair: pair[0])


def label(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


# WHOLE CELL

def probe(cell, net):
    if net in cell.ports:
        return f"v({node(cell, net)})"
    return body.probe(cell, net)


def dc_job(name, cell, state, vdd, nets):
    """Operating point with the inputs at state, the nets in nets measured as v_NET."""
    drives = {(cell.name, pin): [(0.0, state[pin])] for pin in cell.inputs}
    alters = stimulus([cell], drives, {}, LOAD_FF, vdd, name)
    return Job(name, analysis="op", measures=[(f"v_{n}", f"let {probe(cell, n)}") for n in nets], alters=alters)


def measured_nets(cell, found):
    """Nets of the whole cell's operating points: every output, body net, driver and terminal but the rails."""
    nets = {n for network in found.values() for n in [network.net, network.driver] + network.terminals()}
    return sorted((nets | set(cell.outputs)) - {"VPWR", "VGND"})


def dc_levels(session, cell, found, vdd):
    """[(state, {net: V})] of every input state."""
    nets = measured_nets(cell, found)
    states = list(cell.states())
    results = session.run([dc_job(f"dc{k}", cell, state, vdd, nets) for k, state in enumerate(states)])
    return [(state, {n: results[f"dc{k}"][f"v_{n}"] for n in nets}) for k, state in enumerate(states)]


def drivers(found, levels, vdd):
    """[{driver: logic value}] of levels, one entry a state, each driver taken against half the supply."""
    return [{network.driver: side(values[network.driver], vdd) for network in found.values()} for _, values in levels]


def weak_drivers(found, levels, rails, vdd):
    """[(state, driver, level)] of the drivers farther than RAIL_SHARE of the supply from their rail."""
    return [(label(state), network.driver, values[network.driver])
            for (state, values), sides in zip(levels, rails) for network in found.values()
            if off_rail(values[network.driver], sides[network.driver], vdd)]


def edges(cell, found, levels, rails):
    """Every single-input edge on which some driver switches: (before, pin, after, [body nets])."""
    index = {tuple(state[p] for p in cell.inputs): k for k, (state, _) in enumerate(levels)}
    taken = []
    for k, (state, _) in enumerate(levels):
        for pin in cell.inputs:
            after = dict(state, **{pin: 1 - state[pin]})
            other = index[tuple(after[p] for p in cell.inputs)]
            nets = [n for n, network in found.items() if rails[k][network.driver] != rails[other][network.driver]]
            if nets:
                taken.append((k, pin, other, nets))
    return taken


def period_job(name, cell, found, before, pin, nets, rises, vdd, ramp, period):
    """An edge of pin from the settled state before, and each body net in nets sampled one period
    after its driver crossed half the supply."""
    start = ramp
    drives = {(cell.name, p): [(0.0, before[p])] for p in cell.inputs if p != pin}
    drives[(cell.name, pin)] = [(0.0, before[pin])] + measured_ramp(start, ramp, before[pin], 1 - before[pin])
    alters = stimulus([cell], drives, {}, LOAD_FF, vdd, name)
    measures = []
    for net in nets:
        direction = "rise" if rises[net] else "fall"
        measures += [
            (f"crossed_{net}", f"tran {{key}} when {probe(cell, found[net].driver)}={vdd / 2:.6g} {direction}=1 "
                               f"td={start:.6g}"),
            (f"sampled_{net}", f"let crossed_{net} + {period:.6g}"),
            (f"v_{net}", f"tran {{key}} find {probe(cell, net)} at=$&sampled_{net}"),
        ]
    stop = start + ramp + period * (1 + TAIL_FO4 / PERIOD_FO4)
    analysis = f"tran {stop / 2000:.6g} {stop:.6g} 0 {period / PERIOD_STEPS:.6g}"
    return Job(name, analysis=analysis, measures=measures, alters=alters)


def period_levels(session, cell, found, levels, rails, vdd, ramp, period):
    """[(edge label, {body net: (driver rail after, level one period after the driver switched)})]."""
    jobs, taken = [], []
    for k, (before, pin, after, nets) in enumerate(edges(cell, found, levels, rails)):
        rises = {net: rails[after][found[net].driver] == 1 for net in nets}
        jobs.append(period_job(f"edge{k}", cell, found, levels[before][0], pin, nets, rises, vdd, ramp, period))
        direction = "rising" if levels[after][0][pin] else "falling"
        taken.append((f"{pin} {direction} from {label(levels[before][0])}", nets, rises))
    results = session.run(jobs)
    return [(name, {net: (int(rises[net]), results[f"edge{k}"][f"v_{net}"]) for net in nets})
            for k, (name, nets, rises) in enumerate(taken)]


# LOADED BBG

def deck_nodes(network, prefix):
    """Node of every net of a cross-check deck: the body free, VPWR and VGND on the rails, every
    other net on a source of its own."""
    mapped = {"VPWR": f"{prefix}_vpwr", "VGND": "0", network.net: f"{prefix}_body"}
    for n in network.terminals():
        mapped.setdefault(n, f"{prefix}_{n}".lower())
    return mapped


def pinned(network, prefix):
    nodes = deck_nodes(network, prefix)
    return {n: nodes[n] for n in network.terminals() if n not in ("VPWR", "VGND")}


def deck(network, prefix, loaded=True):
    """The BBG of one body net, with every transistor whose bulk is that net when loaded, all of
    them with their other nets pinned; each pinned net is a source v<node>. When loaded, the
    followers reach the body through the source v<prefix>_sense, whose current is the body network's."""
    nodes = deck_nodes(network, prefix)
    kept = network.followers + (network.loads if loaded else [])
    used = {n for device in kept for n in device.nodes}
    lines = [f"v{prefix}_vpwr {prefix}_vpwr 0 {{vdd}}"]
    lines += [f"v{node_name} {node_name} 0 0" for n, node_name in pinned(network, prefix).items() if n in used]
    follower_nodes = dict(nodes)
    if loaded:
        follower_nodes[network.net] = f"{prefix}_bbg"
        lines.append(f"v{prefix}_sense {prefix}_bbg {prefix}_body 0")
    lines += [device.line(f"x{prefix}_{device.name}", [follower_nodes[n] for n in device.nodes])
              for device in network.followers]
    if loaded:
        lines += [device.line(f"x{prefix}_{device.name}", [nodes[n] for n in device.nodes]) for device in network.loads]
    return lines


def prefixes(cell_name, net):
    return f"c_{cell_name}_{net}", f"b_{cell_name}_{net}"


def cross_netlist(cell, found):
    lines = []
    for net, network in found.items():
        loaded, bare = prefixes(cell.name, net)
        lines += deck(network, loaded) + deck(network, bare, loaded=False)
    return "\n".join(lines) + "\n"


def cross_job(name, cell, found, values):
    """Every deck of the cell with its pinned nets at the whole cell's levels values."""
    alters, measures = [], []
    for net, network in found.items():
        for prefix, loaded in zip(prefixes(cell.name, net), (True, False)):
            used = {n for device in network.followers + (network.loads if loaded else []) for n in device.nodes}
            for n, node_name in pinned(network, prefix).items():
                if n in used:
                    alters.append(f"alter @v{node_name}[dc] = {values[n]:.9g}")
            measures.append((f"v_{prefix}", f"let v({prefix}_body)"))
            if loaded:
                measures.append((f"i_{prefix}", f"let i(v{prefix}_sense)"))
    return Job(name, analysis="op", measures=measures, alters=alters)


def cross_levels(session, cell, found, levels):
    """[(state, {body net: (whole cell, loaded BBG, bare BBG, followers' current in A)})] of every input
    state."""
    results = session.run([cross_job(f"cross{k}", cell, found, values) for k, (_, values) in enumerate(levels)])
    taken = []
    for k, (state, values) in enumerate(levels):
        entry = {}
        for net in found:
            loaded, bare = prefixes(cell.name, net)
            found_here = results[f"cross{k}"]
            entry[net] = (values[net], found_here[f"v_{loaded}"], found_here[f"v_{bare}"], found_here[f"i_{loaded}"])
        taken.append((state, entry))
    return taken


def agrees(whole, loaded, vdd):
    return abs(loaded - whole) <= CROSS_SHARE * vdd


def check_cross(crossed, vdd, where):
    """Fails when the loaded BBG of any body net misses the whole cell's level in any state."""
    for state, entry in crossed:
        for net, (whole, loaded, _, _) in entry.items():
            if not agrees(whole, loaded, vdd):
                raise SwingError(f"{where} {net} at {label(state)}: the BBG loaded by its body network gives "
                                 f"{loaded:.4g} V against {whole:.4g} V in the whole cell, more than "
                                 f"{CROSS_SHARE:.1%} of {vdd:g} V apart")


def cross_summary(crossed):
    """{body net: (greatest loaded-to-whole difference in V, least and greatest bare-to-whole ratio,
    greatest followers' current in A)}."""
    summary = {}
    for _, entry in crossed:
        for net, (whole, loaded, bare, current) in entry.items():
            difference, low, high, largest = summary.get(net, (0.0, math.inf, -math.inf, 0.0))
            ratio = bare / whole if whole else math.inf
            summary[net] = (max(difference, abs(loaded - whole)), min(low, ratio), max(high, ratio),
                            max(largest, abs(current)))
    return summary


# WELL JUNCTIONS

def diode_instances(path):
    """{body net: [(kind, instance)]} of the junction diodes in the netlist at path."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SwingError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"(Xjunction_(island|well)_(\S+))\s", line)
        if match:
            found.setdefault(match.group(3), []).append((match.group(2), match.group(1)))
    if not found:
        raise SwingError(f"{path}: no junction diode")
    return found


def diode_current(cell, instance):
    # the diode inside the junction subcircuit of nudgebody.junctions is d1
    return f"@d.x{cell.name}.{instance}.d1[id]".lower()


def junction_job(name, cell, state, vdd, diodes):
    job = dc_job(name, cell, state, vdd, sorted(diodes))
    job.measures += [(f"i_{instance}", f"let {diode_current(cell, instance)}")
                     for entries in diodes.values() for _, instance in entries]
    return job


def junction_levels(session, cell, diodes, vdd):
    """[(state, {body net: (level, {kind: A from anode to cathode})})] with the diode form."""
    states = list(cell.states())
    results = session.run([junction_job(f"junction{k}", cell, state, vdd, diodes) for k, state in enumerate(states)])
    taken = []
    for k, state in enumerate(states):
        found = results[f"junction{k}"]
        taken.append((state, {net: (found[f"v_{net}"], {kind: found[f"i_{instance}"] for kind, instance in entries})
                              for net, entries in diodes.items()}))
    return taken


def hand_current(values, area, perimeter, reverse_v, temp):
    """Reverse current in A of a junction of area um2 and perimeter um from the card's js, jsw, n,
    eg, xti and tref."""
    kelvin, reference = temp + 273.15, values["tref"] + 273.15
    thermal = 8.617333e-5 * kelvin
    scale = (math.exp((kelvin / reference - 1) * values["eg"] / (values["n"] * thermal))
             * (kelvin / reference) ** (values["xti"] / values["n"]))
    saturation = (values["js"] * area + values["jsw"] * perimeter) * scale
    return saturation * (1 - math.exp(-reverse_v / (values["n"] * thermal)))


def card_currents(process):
    """{kind: values of js, jsw, n, eg, xti, tref} of the island and n-well cards."""
    parameters = junctions.Parameters(process)
    found = {}
    for kind, name in (("island", junctions.ISLAND_CARD), ("well", junctions.WELL_CARD)):
        card = junctions.read_card(name)
        missing = [key for key in ("js", "jsw", "n", "eg", "xti", "tref") if key not in card.values]
        if missing:
            raise SwingError(f"{card.path}: {name} has no {', '.join(missing)}")
        found[kind] = {key: parameters.evaluate(card.values[key], card.path)
                       for key in ("js", "jsw", "n", "eg", "xti", "tref")}
    return found


def junction_rows(taken, levels, wells, cards, vdd, temp):
    """{body net: {kind: (greatest current in A, hand value at that state, state)}, "shift": greatest
    level change from the capacitor form in V}."""
    whole = {label(state): values for state, values in levels}
    rows = {}
    for state, entry in taken:
        for net, (level, currents) in entry.items():
            row = rows.setdefault(net, {"shift": 0.0})
            row["shift"] = max(row["shift"], abs(level - whole[label(state)][net]))
            for kind, current in currents.items():
                if kind in row and abs(current) <= abs(row[kind][0]):
                    continue
                well = wells[net]
                area, perimeter, reverse = ((well.island_area, well.island_perimeter, vdd - level) if kind == "island"
                                            else (well.well_area, well.well_perimeter, level))
                row[kind] = (current, hand_current(cards[kind], area, perimeter, reverse, temp), label(state))
    return rows


def check_junctions(rows, where):
    """Fails when a simulated junction current lies more than JUNCTION_SHARE from its hand value."""
    for net, row in rows.items():
        for kind in ("island", "well"):
            if kind not in row:
                continue
            current, hand, state = row[kind]
            if not hand or abs(-current / hand - 1) > JUNCTION_SHARE:
                raise SwingError(f"{where} {net}: {kind} junction current {-current:.4g} A at {state} against "
                                 f"{hand:.4g} A by hand, more than {JUNCTION_SHARE:.0%} apart")


# ONE POINT

@dataclass
class Inputs:
    """What a point needs: cells, their networks and diode netlists, and the spice options."""
    root: Path
    work: Path
    options: str
    cells: dict                 # name: Cell
    networks: dict              # name: {body net: Network}
    diodes: dict                # name: (diode netlist, {body net: [(kind, instance)]}, {body net: BodyWells})


def fo4_ns(inputs, where, folder):
    guess = GUESS_NS[where.process] * math.exp(-(where.vdd - 0.3) * GUESS_PER_V)
    for _ in range(FO4_TRIES):
        found = fo4.measure(inputs.root, where, folder, guess, inputs.options)
        if guess / GUESS_BAND <= found["fo4_ns"] <= guess * GUESS_BAND:
            return found
        guess = found["fo4_ns"]
    raise SwingError(f"{where.name}: FO4 of {found['fo4_ns']:.4g} ns is still more than {GUESS_BAND:g} times "
                     f"from its guess after {FO4_TRIES} runs")


def cell_point(inputs, where, name, folder, ramp, period):
    cell, found = inputs.cells[name], inputs.networks[name]
    vdd = where.vdd
    with Session(folder / name, where, netlist([cell], LOAD_FF), inputs.options) as session:
        levels = dc_levels(session, cell, found, vdd)
        try:
            check_outputs(cell, levels, vdd, f"{name} at {where.name}")
        except SwingError as error:
            return {"switches": False, "reason": str(error),
                    "levels": [(label(state), values) for state, values in levels]}
        rails = drivers(found, levels, vdd)
        result = {"switches": True, "nets": {}, "weak_drivers": weak_drivers(found, levels, rails, vdd)}
        timed = period_levels(session, cell, found, levels, rails, vdd, ramp, period)
    with Session(folder / f"{name}_cross", where, cross_netlist(cell, found), inputs.options) as session:
        crossed = cross_levels(session, cell, found, levels)
    check_cross(crossed, vdd, f"{name} at {where.name}")
    summary = cross_summary(crossed)
    for net, network in found.items():
        where_net = f"{name} {net} at {where.name}"
        high, low = worst([(label(state), rails[k][network.driver], values[net])
                           for k, (state, values) in enumerate(levels)], where_net)
        after_high, after_low = worst([(edge, entry[net][0], entry[net][1]) for edge, entry in timed if net in entry],
                                      f"{where_net} after one period")
        bare = {label(state): entry[net][2] for state, entry in crossed}
        result["nets"][net] = {"driver": network.driver, "dc_high": high, "dc_low": low,
                               "period_high": after_high, "period_low": after_low,
                               "cross_v": summary[net][0], "bare_ratio": summary[net][1:3],
                               "network_current": summary[net][3],
                               "bare_swing": bare[high[1]] - bare[low[1]]}
    result["cross"] = [(label(state), entry) for state, entry in crossed]
    if round(vdd * 1000) == JUNCTION_MV:
        path, diodes, wells = inputs.diodes[name]
        diode_cell = replace(cell, netlist=path)
        with Session(folder / f"{name}_diodes", where, netlist([diode_cell], LOAD_FF), inputs.options) as session:
            taken = junction_levels(session, diode_cell, diodes, vdd)
        result["junctions"] = junction_rows(taken, levels, wells, card_currents(where.process), vdd, where.temp)
        check_junctions(result["junctions"], f"{name} at {where.name}")
    return result


def _cpu():
    """CPU seconds of this process and of the ngspice runs it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_point(task):
    inputs, where = task
    folder = inputs.work / where.name
    started = _cpu()
    wall = time.time()
    found = fo4_ns(inputs, where, folder / "fo4")
    period = PERIOD_FO4 * found["fo4_ns"] * 1e-9
    slew = (found["slew_in_rise_ns"] + found["slew_in_fall_ns"]) / 2 * 1e-9
    ramp = slew / RAMP_SHARE
    result = {"corner": where.name, "process": where.process, "vdd": where.vdd, "fo4_ns": found["fo4_ns"],
              "period_ns": period * 1e9, "slew_ns": slew * 1e9, "cells": {}}
    for name in inputs.cells:
        result["cells"][name] = cell_point(inputs, where, name, folder, ramp, period)
    result["wall_s"] = time.time() - wall
    result["cpu_s"] = _cpu() - started
    return result


def prepare(root=ROOT, work=WORK, cells=CELLS):
    options = setup.spice_options()
    loaded, found, diodes = {}, {}, {}
    for name in cells:
        try:
            cell = cell_info.load(root, name)
        except cell_info.CellError as error:
            raise SwingError(str(error)) from None
        loaded[name] = cell
        found[name] = networks(cell.netlist, name)
        gds = Path(root) / "build" / "gds" / f"{name}.gds"
        target = Path(work) / "netlists" / f"{name}_diode.spice"
        wells = junctions.annotate(Path(root) / "build" / "extracted" / f"{name}.spice", gds,
                                   junctions.record_path(gds), target, form="diode")
        diodes[name] = (target, diode_instances(target), wells)
        if set(diodes[name][1]) != set(found[name]):
            raise SwingError(f"{target}: junction diodes on {', '.join(sorted(diodes[name][1]))}, where "
                             f"{cell.netlist} has body nets {', '.join(sorted(found[name]))}")
    return Inputs(Path(root), Path(work), options, loaded, found, diodes)


# TABLES

def level_table(results, name, first, second):
    """Rows of process and body net, a column a supply, each entry the levels first / second."""
    supplies = sorted({point["vdd"] for point in results})
    lines = ["| process | body net | " + " | ".join(f"{vdd:.2f} V" for vdd in supplies) + " |",
             "|---|---|" + "---|" * len(supplies)]
    reasons = []
    for process in [p for p in PROCESSES if any(point["process"] == p for point in results)]:
        points = {point["vdd"]: point["cells"][name] for point in results if point["process"] == process}
        nets = sorted({net for entry in points.values() if entry["switches"] for net in entry["nets"]})
        for net in nets:
            cells = []
            for vdd in supplies:
                entry = points.get(vdd)
                if entry is None:
                    cells.append("not run")
                elif not entry["switches"]:
                    cells.append("does not switch")
                    reasons.append(entry["reason"])
                else:
                    row = entry["nets"][net]
                    cells.append(f"{row[first][0]:.3f} / {row[second][0]:.3f}")
            lines.append(f"| {process} | {net} | " + " | ".join(cells) + " |")
    return lines + [f"does not switch: {reason}" for reason in sorted(set(reasons))]


def print_tables(results, out=sys.stdout):
    def say(text=""):
        print(text, file=out)

    say("| corner | FO4 (ns) | 80 FO4 (us) | input slew (ns) | run (s) |")
    say("|---|---|---|---|---|")
    for point in results:
        say(f"| {point['corner']} | {point['fo4_ns']:.4g} | {point['period_ns'] / 1000:.4g} | "
            f"{point['slew_ns']:.4g} | {point['wall_s']:.0f} |")
    for name in CELLS:
        say(f"\n{name} at DC, high / low in V: the least body level over the input states with the driver "
            f"high, the greatest with it low")
        for line in level_table(results, name, "dc_high", "dc_low"):
            say(line)
        for point in results:
            entry = point["cells"][name]
            for state, driver, level in entry.get("weak_drivers", []):
                say(f"{point['corner']}: {driver} at {level:.4g} V with {state}, farther than {RAIL_SHARE:.0%} of the "
                    f"supply from its rail")
        say(f"\n{name} one 80 FO4 period after the driver switched from a settled state, high / low in V: the "
            f"least level over the rising edges, the greatest over the falling ones")
        for line in level_table(results, name, "period_high", "period_low"):
            say(line)

    say("\nCross-check over every body net and input state: the BBG loaded by its body network, every "
        "other net pinned at the whole cell's level, and the bare BBG")
    say("| corner | loaded BBG against the whole cell, greatest difference (mV) | bare BBG level over the whole "
        "cell's | bare BBG swing over the whole cell's |")
    say("|---|---|---|---|")
    for point in results:
        rows = [row for entry in point["cells"].values() if entry["switches"] for row in entry["nets"].values()]
        if not rows:
            say(f"| {point['corner']} | no cell switches | |")
            continue
        difference = max(row["cross_v"] for row in rows)
        low, high = min(row["bare_ratio"][0] for row in rows), max(row["bare_ratio"][1] for row in rows)
        swings = [row["bare_swing"] / (row["dc_high"][0] - row["dc_low"][0]) for row in rows]
        say(f"| {point['corner']} | {difference * 1000:.3f} | {low:.2f} to {high:.2f} "
            f"| {min(swings):.2f} to {max(swings):.2f} |")

    junction_points = [point for point in results if any("junctions" in entry for entry in point["cells"].values())]
    if junction_points:
        say("\nWell junctions in the diode form: the greatest reverse current over the input states, "
            "beside the hand value from the card's js and jsw at that state, and the greatest current of the "
            "followers into the body network of the loaded BBG")
        say("| corner | cell | body net | island to deep n-well (fA), hand | n-well to substrate (fA), hand "
            "| level change from the capacitors (mV) | followers (pA) |")
        say("|---|---|---|---|---|---|---|")
        for point in junction_points:
            for name, entry in point["cells"].items():
                for net, row in entry.get("junctions", {}).items():
                    cells = [f"{-row[kind][0] * 1e15:.3f}, {row[kind][1] * 1e15:.3f}" if kind in row else "none"
                             for kind in ("island", "well")]
                    say(f"| {point['corner']} | {name} | {net} | {cells[0]} | {cells[1]} | {row['shift'] * 1000:.3f} "
                        f"| {entry['nets'][net]['network_current'] * 1e12:.2f} |")


# RUN

def study(points, workers=1, root=ROOT, work=WORK):
    inputs = prepare(root, work)
    tasks = [(inputs, where) for where in points]
    if workers == 1:
        return [run_point(task) for task in tasks]
    # the slowest points, the lowest supplies at SS, go first
    order = sorted(range(len(tasks)), key=lambda k: (tasks[k][1].process != "ss", tasks[k][1].vdd))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = dict(zip(order, pool.map(run_point, [tasks[k] for k in order])))
    return [done[k] for k in range(len(tasks))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nudgebody.studies.body_swing", description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--process", action="append", choices=PROCESSES)
    parser.add_argument("--supply-mv", action="append", type=int, choices=SUPPLY_MV)
    args = parser.parse_args(argv)
    points = sweep(tuple(args.process or PROCESSES), tuple(args.supply_mv or SUPPLY_MV))
    started = time.time()
    try:
        results = study(points, args.jobs)
    except (SwingError, SpiceError, JunctionError, KitError, setup.SetupError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write_text(WORK / "results.json", json.dumps(results, indent=1) + "\n")
    print_tables(results)
    print(f"\n{len(points)} points in {time.time() - started:.0f} s with {args.jobs} workers, "
          f"{sum(point['cpu_s'] for point in results):.0f} CPU s; runs in {WORK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
