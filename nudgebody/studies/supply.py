"""Delay, leakage and energy per operation of the four adders from 0.2 V to 0.5 V at TT and SS."""

import argparse
import math
import random
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import sizing
from ..characterise import setup
from ..characterise.cells import Cell, CellError, _parse, _ports, _tokens, load
from ..characterise.fixture import RAMP_SHARE, Edge, netlist, node, stimulus, supply, transition_job
from ..kit import KitError, kit_file
from ..schematic import read
from ..spice.session import Corner, Job, Session, SpiceError
from . import fo4

ROOT = setup.ROOT
WORK = ROOT / "build" / "study" / "supply"
KIT_CELL = "sky130_fd_sc_hd__fa_1"
GLBB = "nb_fa_glbb_1"
CELLS = (GLBB, "nb_fa_zbb_6", "nb_fa_zbb_1", KIT_CELL)
KIT_NETLISTS = "build/extracted"        # signoff extract writes the kit cell's netlist here
KIT_LIBRARY = "sky130_fd_sc_hd"
INPUTS, OUTPUTS = ("A", "B", "CIN"), ("COUT", "SUM")

# SWEEP
PROCESSES = ("tt", "ss")
TEMP = 27.0
LOWEST, HIGHEST, STEP = 0.20, 0.50, 0.05

# LIMITS
LEVEL_SHARE = 0.10              # a settled output lies within this share of the supply of its rail
PERIOD_FO4 = 80
SETTLE_SHARE = 0.5              # the slowest arc must fit in this share of the energy run's period
MAX_DOUBLINGS = 4               # of the energy run's period, past the one its delays ask for
FO4_TRIES = 4
WINDOW_FO4 = 1000               # a delay's window after its edge, at least H

HAND_TOLERANCE = 0.3            # energy line against the hand figures, share either way

# COUNTS
ACTIVITIES = (0.1, 0.2, 0.3)
HELD = 0.0                      # activity of the run checked against leakage times the period
SEED = 21
COUNT = 100                     # vectors whose energy is counted
WARMUP = 10                     # vectors run first and not counted, so that the body nets leave their DC levels
PERIOD_STEPS = 20               # time step cap of the energy run: the period over this many steps
WINDOW_STEPS = 200              # time step cap of a delay run: its window over this many steps
# A run that stops on a step too small is made once more with a cap this many times finer, since
# ngspice's least step follows the cap. The kit's adder stopped so at SS 0.2 V, where its 0.83 ns
# edges come 97 ms into a delay run and seconds into an energy run.
FINER = 100



class SupplyError(ValueError):
    pass


# CORNERS

def supplies(lowest=LOWEST, highest=HIGHEST, step=STEP):
    count = round((highest - lowest) / step)
    return [round(lowest + k * step, 3) for k in range(count + 1)]


def corner_name(process, vdd, temp=TEMP):
    millivolts = round(vdd * 1000)
    return f"{process}_{round(temp):03d}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"


def sweep_corners(processes=PROCESSES, voltages=None):
    return [Corner(corner_name(process, vdd), process, vdd, TEMP)
            for process in processes for vdd in (supplies() if voltages is None else voltages)]


# THE KIT'S ADDER

def _block(text, start, end, where):
    match = re.search(start, text, re.M)
    if not match:
        raise CellError(f"{where}: no {start!r}")
    stop = re.compile(end, re.M).search(text, match.end())
    return text[match.end():stop.start() if stop else len(text)]


def kit_cell(root=ROOT, name=KIT_CELL, netlists=KIT_NETLISTS):
    """A kit cell as the characteriser sees ours: ports from its extracted netlist, directions and area
    from the kit's LEF, functions from the kit's Liberty."""
    netlist_path = Path(root).resolve() / netlists / f"{name}.spice"
    ports = _ports(netlist_path, name)
    try:
        lef = kit_file("libs.ref", KIT_LIBRARY, "lef", f"{KIT_LIBRARY}.lef")
        liberty = kit_file("libs.ref", KIT_LIBRARY, "lib", f"{KIT_LIBRARY}__tt_025C_1v80.lib")
    except KitError as error:
        raise CellError(str(error)) from None
    macro = _block(lef.read_text(), rf"^MACRO {name}\s*$", rf"^END {name}\s*$", lef)
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", macro)
    if not size:
        raise CellError(f"{lef}: {name} has no SIZE")
    kinds = {pin: kind.lower() for pin, kind in re.findall(r"^\s*PIN (\w+)\s*$\s*DIRECTION (\w+)", macro, re.M)}
    text = _block(liberty.read_text(), rf'^\s*cell \("{name}"\)', r'^\s*cell \(', liberty)
    trees = {}
    for pin, expression in re.findall(r'pin \("(\w+)"\) \{[^{}]*?function : "([^"]+)"', text):
        where = f"{liberty}: {name} {pin}"
        tokens = _tokens(expression, where)
        trees[pin] = _parse(tokens, where)
        if tokens:
            raise CellError(f"{where}: unexpected {tokens[0]!r}")
    inputs = [p for p in ports if kinds.get(p) == "input"]
    outputs = [p for p in ports if kinds.get(p) == "output"]
    if set(outputs) != set(trees):
        raise CellError(f"{liberty}: {name} gives functions of {sorted(trees)}, its LEF outputs {sorted(outputs)}")
    area = float(size.group(1)) * float(size.group(2))
    return Cell(name, ports, inputs, outputs, {}, area, netlist_path, trees)


def adder(root, name):
    cell = kit_cell(root, name) if name == KIT_CELL else load(root, name)
    if tuple(sorted(cell.inputs)) != tuple(sorted(INPUTS)) or tuple(sorted(cell.outputs)) != tuple(sorted(OUTPUTS)):
        raise CellError(f"{cell.netlist}: {name} is no full adder with inputs {', '.join(INPUTS)} and outputs "
                        f"{', '.join(OUTPUTS)}")
    return cell


# TRUTH TABLE

def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def misses(cell, rows, vdd, share=LEVEL_SHARE):
    """rows [(state, {output: V})]: every output level further than share of vdd from the rail of its
    logic value, as (state, output, level, wanted)."""
    found = []
    for state, levels in rows:
        for output in cell.outputs:
            wanted = cell.evaluate(output, state) * vdd
            if abs(levels[output] - wanted) > share * vdd:
                found.append((state, output, levels[output], wanted))
    return found


def level_spans(cell, rows):
    """{output: (least high level, greatest low level)} over the states; None where an output is never
    high or never low."""
    spans = {}
    for output in cell.outputs:
        high = [levels[output] for state, levels in rows if cell.evaluate(output, state)]
        low = [levels[output] for state, levels in rows if not cell.evaluate(output, state)]
        spans[output] = (min(high) if high else None, max(low) if low else None)
    return spans


def does_not_switch(cell, rows, vdd, share=LEVEL_SHARE):
    """The "does not switch" text with the measured levels, or None where every output is within
    share of vdd of its rail."""
    missed = misses(cell, rows, vdd, share)
    if not missed:
        return None
    worst = max(missed, key=lambda m: (abs(m[2] - m[3]), m[1], state_text(m[0])))
    parts = []
    for output, (high, low) in level_spans(cell, rows).items():
        high_text = "never high" if high is None else f"high levels from {high * 1000:.1f} mV"
        low_text = "never low" if low is None else f"low levels up to {low * 1000:.1f} mV"
        parts.append(f"{output} {high_text}, {low_text}")
    return (f"does not switch: {len(missed)} of {len(rows) * len(cell.outputs)} levels past "
            f"{share:.0%} of {vdd:g} V, worst {worst[1]} {worst[2] * 1000:.1f} mV at {state_text(worst[0])} "
            f"({'; '.join(parts)})")


def dc_states(folder, corner, options, cell):
    """Mean leakage over the input states, each state's output levels and each state's leakage."""
    probes = [(f"level_{output}".lower(), f"let v({node(cell, output)})") for output in cell.outputs]
    with Session(folder, corner, netlist([cell], sizing.LOAD_FF), options) as session:
        leakage, found = sizing.mean_leakage(session, [cell], cell, corner, probes)
    rows = [(state, {output: values[f"level_{output}".lower()] for output in cell.outputs})
            for state, values in zip(cell.states(), found)]
    return leakage, rows, [values["leakage_w"] for values in found]


# FO4 AND THE CLOCK PERIOD

def fo4_guess(process, vdd, guesses=fo4.GUESS_NS):
    """The FO4 study's guess at 0.3 V of the process, grown as its TT guesses grow from 0.5 V to 0.3 V."""
    per_volt = math.log(guesses["tt_027C_0v30"] / guesses["tt_027C_0v50"]) / 0.2
    return guesses[f"{process}_027C_0v30"] * math.exp(per_volt * (0.3 - vdd))


def corner_fo4(folder, corner, options, measure=fo4.measure, guess_ns=None):
    """FO4 in ns. A run whose result lies more than twice from its guess is made again with that result
    as the guess, since the guess sizes the window and the time step; a run whose window is too short
    is made again with four times the guess."""
    guess = fo4_guess(corner.process, corner.vdd) if guess_ns is None else guess_ns
    error = None
    for attempt in range(FO4_TRIES):
        try:
            found = measure(ROOT, corner, Path(folder) / f"try_{attempt}", guess, options)["fo4_ns"]
        except SpiceError as failed:
            error, guess = failed, guess * 4
            continue
        if 0.5 <= found / guess <= 2:
            return found
        error, guess = None, found
    raise SupplyError(f"{corner.name}: no FO4 after {FO4_TRIES} runs"
                      + (f" ({error})" if error else f", the last at {guess:.4g} ns against its guess"))


def slowest(delays):
    """The greatest delay, or None when an arc did not switch inside its window."""
    values = list(delays.values())
    if not values or any(v is None for v in values):
        return None
    return max(values)


def energy_period(fo4_s, slowest_s, share=SETTLE_SHARE):
    """80 FO4, doubled until the slowest arc fits in share of it: (period s, multiple of 80 FO4)."""
    period, multiple = PERIOD_FO4 * fo4_s, 1
    while slowest_s > share * period:
        period, multiple = period * 2, multiple * 2
    return period, multiple


# DELAY

def to_the_end(session, make_job, steps):
    """Results of the job make_job(steps), whose first measure is taken at its end, so that a run which
    stops early loses it; such a run is made again once with FINER times the steps. Returns the
    results and the steps used."""
    job = make_job(steps)
    try:
        return session.run([job])[job.name], steps
    except SpiceError as error:
        if f"no value for {job.measures[0][0]}" not in str(error):
            raise
    job = make_job(steps * FINER)
    return session.run([job])[job.name], steps * FINER


def probe_end(job, cell, output):
    """The job with a first measure, "level", of the output a ramp before the end of its analysis. The
    end is read back from the analysis, which writes it with six digits and so can round it down."""
    end = float(job.analysis.split()[2]) - job.times["ramp"]
    job.measures.insert(0, ("level", f"tran {{key}} find v({node(cell, output)}) at={end:.9g}"))
    return job


def arc_delays(folder, corner, options, cell, histories_ns, window_ns, slew_ps=sizing.SLEW_PS,
               load_ff=sizing.LOAD_FF, arcs=sizing.ARCS):
    """{(cell, arc, edge, history ns): s} of the sizing study's arcs, and {key: V} of the output at the
    end of the window where it did not cross inside it (its delay is then None)."""
    found, levels = {}, {}
    with Session(folder, corner, netlist([cell], load_ff), options) as session:
        for index, ((pin, output, side), before, history) in enumerate(
                (arc, before, history) for arc in arcs for before in (0, 1) for history in histories_ns):
            rises = cell.evaluate(output, dict(side, **{pin: 1 - before})) == 1
            window = max(window_ns, history)

            def job(steps, timed=True):
                made = transition_job(f"d{index}", [cell], Edge(cell, pin, before, side), corner, slew_ps / 1000,
                                      {output: load_ff}, load_ff, history, steps,
                                      [("delay", output, rises)] if timed else [],
                                      window_ns=window, step_ns=window / steps)
                return probe_end(made, cell, output)

            key = (cell.name, f"{pin}-{output}", "rise" if rises else "fall", history)
            try:
                found[key] = to_the_end(session, job, WINDOW_STEPS)[0][f"delay_{output.lower()}"]
            except SpiceError as error:
                if "no value for delay" not in str(error):
                    raise
                found[key] = None
                levels[key] = to_the_end(session, lambda steps: job(steps, timed=False), WINDOW_STEPS)[0]["level"]
    return found, levels


def stuck(levels, window_ns):
    """The "does not switch" text of arcs whose output did not cross half the supply inside the window."""
    ends = ", ".join(f"{arc} {edge} after {_time(history * 1e-9)} of history at {level * 1000:.1f} mV"
                     for (_, arc, edge, history), level in sorted(levels.items()))
    return (f"does not switch: no output crosses half the supply within {_time(window_ns * 1e-9)} of its edge, "
            f"while the DC levels are within {LEVEL_SHARE:.0%} of their rails; the outputs end at {ends}")


def rounded(history_ns):
    """A history rounded down to three significant digits. The delay measure writes the time of its
    edge with six, and at a millisecond that rounding can pass the whole of a sub-nanosecond ramp,
    so the input's crossing is missed."""
    scale = 10 ** (math.floor(math.log10(history_ns)) - 2)
    return math.floor(history_ns / scale) * scale


def mean_after(delays, history_ns):
    chosen = {k: v for k, v in delays.items() if k[3] == history_ns}
    if any(v is None for v in chosen.values()):
        return None
    return sizing.mean_delay(chosen, next(iter(chosen))[0], history_ns)


# ENERGY PER OPERATION

def vectors(inputs, activity, count, seed=SEED):
    """count + 1 input states: a random first one, then each input toggling with probability activity."""
    rng = random.Random(seed * 1000 + round(activity * 1000))
    state = {pin: rng.randrange(2) for pin in inputs}
    found = [dict(state)]
    for _ in range(count):
        state = {pin: value ^ (rng.random() < activity) for pin, value in state.items()}
        found.append(dict(state))
    return found


def rises(cell, sequence):
    """{output: rising edges over the sequence}, counted from the cell's functions."""
    return {output: sum(cell.evaluate(output, before) == 0 and cell.evaluate(output, after) == 1
                        for before, after in zip(sequence, sequence[1:]))
            for output in cell.outputs}


def drives(cell, sequence, period, ramp):
    """Each input's PWL points: state k is applied over a ramp from k periods on."""
    found = {}
    for pin in cell.inputs:
        points = [(0.0, sequence[0][pin])]
        for k, (before, after) in enumerate(zip(sequence, sequence[1:]), start=1):
            if before[pin] != after[pin]:
                points += [(k * period, before[pin]), (k * period + ramp, after[pin])]
        found[(cell.name, pin)] = points
    return found


def energy_job(name, cell, corner, sequence, period, warmup, steps=PERIOD_STEPS, slew_ps=sizing.SLEW_PS,
               load_ff=sizing.LOAD_FF):
    """Supply charge over the counted periods, and every output sampled at the end of each period,
    after a first sample at the end of the run."""
    ramp = slew_ps / RAMP_SHARE * 1e-12
    stop = len(sequence) * period
    start = (warmup + 1) * period
    first = cell.outputs[0]
    measures = [("reached", f"tran {{key}} find v({node(cell, first)}) at={stop:.15g}"),
                ("charge", f"tran {{key}} integ i({supply(cell)}) from={start:.15g} to={stop:.15g}")]
    # the run goes a ramp past the last period, and each sample is taken a ramp before its period's
    # end, since ngspice can end a hair short of its stop time and a sample there has no value
    for k in range(1, len(sequence) + 1):
        for output in cell.outputs:
            measures.append((f"s{k}_{output}".lower(),
                             f"tran {{key}} find v({node(cell, output)}) at={k * period - ramp:.15g}"))
    # times with fifteen digits: the slowest runs last seconds, where nine would round off the ramp
    alters = stimulus([cell], drives(cell, sequence, period, ramp), {}, load_ff, corner.vdd, name, digits=15)
    analysis = f"tran {period / 200:.6g} {stop + ramp:.15g} 0 {period / steps:.6g}"
    return Job(name, analysis=analysis, measures=measures, alters=alters)


def late_outputs(cell, sequence, values, vdd, share=LEVEL_SHARE):
    """Periods whose outputs were not within share of vdd of their new rail at the period's end."""
    late = []
    for k, state in enumerate(sequence, start=1):
        for output in cell.outputs:
            if abs(values[f"s{k}_{output}".lower()] - cell.evaluate(output, state) * vdd) > share * vdd:
                late.append((k, output))
    return late


def energy_run(folder, corner, options, cell, activity, period, multiple, count=COUNT, warmup=WARMUP,
               doublings=MAX_DOUBLINGS):
    """Energy per operation at activity, at period or, where an output is late at the end of a period,
    at the first doubling of it that lets every output settle."""
    sequence = vectors(cell.inputs, activity, warmup + count)
    counted = sequence[warmup:]
    # Gear integration: with the trapezoidal rule the supply current rang, and a period with no
    # edge drew -5.25 fJ against 0.09 fJ of leakage (nb_fa_zbb_1, TT 0.5 V)
    options = f"{options} method=gear"
    steps = PERIOD_STEPS
    with Session(folder, corner, netlist([cell], sizing.LOAD_FF), options) as session:
        for _ in range(doublings + 1):
            values, steps = to_the_end(session, lambda count: energy_job(f"e{multiple}_{count}", cell, corner, sequence,
                                                                         period, warmup, count), steps)
            late = late_outputs(cell, sequence, values, corner.vdd)
            if not late:
                return {"energy": -values["charge"] * corner.vdd / count, "period": period, "multiple": multiple,
                        "rises": {o: n / count for o, n in rises(cell, counted).items()}, "held": counted[0]}
            period, multiple = period * 2, multiple * 2
    first = late[0]
    return {"error": f"an output is late at {len(late)} period ends even at {multiple // 2} x 80 FO4 "
                     f"(first {first[1]} at the end of period {first[0]})"}


# HAND CHECKS

def fit(points):
    """Least-squares line through [(x, y)]: (slope, intercept)."""
    if len({x for x, _ in points}) < 2:
        raise SupplyError("a line needs two distinct points")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return slope, mean_y - slope * mean_x


INVERTER = "nb_inv_1"


def gate_capacitance(corner_name, root=ROOT):
    """Input capacitance of nb_inv_1 per um of its gate width in the committed Liberty of a corner, F/um."""
    path = Path(root) / "lib" / f"nudgebody__{corner_name}.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror}") from None
    if not re.search(r"capacitive_load_unit\s*\(1,\s*ff\)", text):
        raise SupplyError(f"{path}: capacitive_load_unit is not (1, ff)")
    try:
        block = _block(text, rf"^\s*cell \({INVERTER}\) \{{", r"^\s*cell \(", path)
    except CellError as error:
        raise SupplyError(str(error)) from None
    found = re.search(r"pin \(A\) \{[^{}]*?\bcapacitance : ([0-9.eE+-]+);", block)
    if not found:
        raise SupplyError(f"{path}: {INVERTER} pin A has no capacitance")
    schematic = Path(root) / "cells" / INVERTER / f"{INVERTER}.spice"
    width = sum(device.w for device in read(schematic, INVERTER).devices.values())
    return float(found.group(1)) * 1e-15 / width


NUMBER = re.compile(r"[0-9.]+(?:[eE][+-]?[0-9]+)?")
SCALES = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}


def _farads(text, where):
    match = re.fullmatch(rf"({NUMBER.pattern})([fFaApP]?)[fF]?", text)
    if not match:
        raise SupplyError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def switched_nets(path, name, outputs):
    """{output: {net: [wiring F, gate width um, diffusion width um]}} of each output and of the gate
    nets of the devices whose drain or source is on it, from the subcircuit name in an extracted netlist."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror}") from None
    wiring, gates, diffusion, drivers, inside = {}, {}, {}, {o: set() for o in outputs}, False
    for number, line in enumerate(raw, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "c":
            if len(words) < 4:
                raise SupplyError(f"{path}:{number}: garbled capacitor {line.strip()!r}")
            value = _farads(words[3], f"{path}:{number}")
            for net in words[1:3]:
                wiring[net] = wiring.get(net, 0.0) + value
        elif inside and keyword[0] == "x" and "fet" in line:
            width = re.search(r"\bw=([0-9.eE+-]+)", line)
            if len(words) < 6 or not width:
                raise SupplyError(f"{path}:{number}: garbled device {line.strip()!r}")
            multiple = re.search(r"\bm=([0-9]+)", line)
            w = float(width.group(1)) * (int(multiple.group(1)) if multiple else 1)
            drain, gate, source = words[1:4]
            gates[gate] = gates.get(gate, 0.0) + w
            for net in (drain, source):
                diffusion[net] = diffusion.get(net, 0.0) + w
                if net in drivers:
                    drivers[net].add(gate)
    found = {}
    for output in outputs:
        if not drivers[output]:
            raise SupplyError(f"{path}: no device of {name} drives {output}")
        found[output] = {net: [wiring.get(net, 0.0), gates.get(net, 0.0), diffusion.get(net, 0.0)]
                         for net in [output] + sorted(drivers[output] - {"VPWR", "VGND"})}
    return found


def hand_capacitance(nets, gate_per_um, load_f):
    """Capacitance charged from the supply per rising edge of each output, F: its load, and the wiring,
    gates and diffusion of the output and of its driving gate net, the diffusion taken at the gate's
    capacitance per um of width. Each such edge comes once with the driving net's own rising edge,
    on the output's falling edge."""
    return {output: load_f + sum(wire + gate_per_um * (gate + diffusion) for wire, gate, diffusion in by_net.values())
            for output, by_net in nets.items()}


def hand_check(results, held, held_leakage, capacitance, vdd):
    """(measured over hand energy slope, energy at zero activity over leakage x period), from the runs
    at the activities and the held run. The hand energy of a run is its rises per operation of each
    output times that output's capacitance times vdd squared."""
    points = [(sum(r["rises"][o] * capacitance[o] for o in capacitance) * vdd ** 2, r["energy"]) for r in results]
    slope, _ = fit(points)
    return slope, held["energy"] / (held_leakage * held["period"])


def within(ratio, tolerance=HAND_TOLERANCE):
    return abs(ratio - 1) <= tolerance


# STUDY

@dataclass
class Point:
    cell: str
    corner: str
    vdd: float
    fo4_ns: float = None
    fault: str = None               # "does not switch ..." or a failed run
    history_ns: float = None        # of the delays in the table
    leakage: float = None
    states: dict = field(default_factory=dict)      # state text: leakage W
    delays: dict = field(default_factory=dict)
    energies: dict = field(default_factory=dict)    # activity: energy_run's result


def measure_point(root, name, corner, fo4_ns, options, work):
    """Truth table, leakage and delays of one cell at one corner."""
    point = Point(name, corner.name, corner.vdd, fo4_ns)
    folder = Path(work) / corner.name / name
    try:
        cell = adder(root, name)
        point.leakage, rows, leakages = dc_states(folder / "dc", corner, options, cell)
        point.states = {state_text(state): value for (state, _), value in zip(rows, leakages)}
        point.fault = does_not_switch(cell, rows, corner.vdd)
        if point.fault:
            return point
        point.history_ns = setup.history_ns()
        window = WINDOW_FO4 * fo4_ns
        histories = [point.history_ns] + ([rounded(PERIOD_FO4 * fo4_ns)] if name == GLBB else [])
        point.delays, levels = arc_delays(folder / "delay", corner, options, cell, histories, window)
        if name != GLBB and levels:
            # the output has not settled H after the opposite edge, so it is given the whole window
            point.history_ns = rounded(max(point.history_ns, window))
            point.delays, levels = arc_delays(folder / "settled", corner, options, cell, [point.history_ns], window)
        if levels:
            point.fault = stuck(levels, max([window] + [key[3] for key in levels]))
    except SpiceError as error:
        point.fault = f"failed run: {error}"
    return point


def measure_energy(root, name, corner, options, activity, period, multiple, work):
    folder = Path(work) / corner.name / name / f"energy_{activity:g}"
    try:
        return energy_run(folder, corner, options, adder(root, name), activity, period, multiple)
    except SpiceError as error:
        return {"error": f"failed run: {error}"}


def study(root=ROOT, names=CELLS, corners=None, workers=1, work=WORK, options=None):
    corners = sweep_corners() if corners is None else corners
    options = setup.spice_options() if options is None else options
    for name in names:
        adder(root, name)
    by_corner = {c.name: c for c in corners}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {c.name: pool.submit(corner_fo4, Path(work) / c.name / "fo4", c, options) for c in corners}
        fo4s = {name: future.result() for name, future in futures.items()}
        futures = [pool.submit(measure_point, root, name, c, fo4s[c.name], options, work)
                   for c in corners for name in names]
        points, planned = [], []
        for future in as_completed(futures):
            point = future.result()
            points.append(point)
            if point.fault:
                continue
            period, multiple = energy_period(point.fo4_ns * 1e-9, slowest(point.delays))
            for activity in (HELD,) + ACTIVITIES:
                planned.append((point, activity, pool.submit(measure_energy, root, point.cell, by_corner[point.corner],
                                                             options, activity, period, multiple, work)))
        for point, activity, future in planned:
            point.energies[activity] = future.result()
    order = {(c.name, n): k for k, (c, n) in enumerate((c, n) for c in corners for n in names)}
    return fo4s, sorted(points, key=lambda p: order[(p.corner, p.cell)])


# REPORT

CHECKED = ("tt_027C_0v30", "ss_027C_0v30", "tt_027C_0v50")     # the corners of the committed Liberty


def _row(values):
    return "| " + " | ".join(values) + " |"


def _time(seconds):
    if seconds is None:
        return "late"
    for unit, scale in (("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds / 1e-12:.3g} ps"


def _short(point):
    return "does not switch" if point.fault.startswith("does not") else point.fault.split(":")[0]


def _period(result):
    multiple = result["multiple"]
    return f"{_time(result['period'])} ({'80 FO4' if multiple == 1 else f'{multiple} x 80 FO4'})"


def delay_table(fo4s, points, corners, names, history_ns):
    by = {(p.corner, p.cell): p for p in points}
    lines = [_row(["corner", "FO4", "80 FO4"] + [f"{n} after H" for n in names] + [f"{GLBB} after 80 FO4"]),
             _row(["---"] * (4 + len(names)))]
    for corner in corners:
        fo4_ns = fo4s[corner.name]
        cells, after_period = [], ""
        for name in names:
            point = by[(corner.name, name)]
            if point.fault:
                cells.append(_short(point))
                after_period = _short(point) if name == GLBB else after_period
                continue
            mean = _time(mean_after(point.delays, point.history_ns))
            cells.append(mean if point.history_ns == history_ns else f"{mean} (after {_time(point.history_ns * 1e-9)})")
            if name == GLBB:
                after_period = _time(mean_after(point.delays, rounded(PERIOD_FO4 * fo4_ns)))
        lines.append(_row([corner.name, _time(fo4_ns * 1e-9), _time(PERIOD_FO4 * fo4_ns * 1e-9)] + cells
                          + [after_period if GLBB in names else ""]))
    return lines


def leakage_table(points, corners, names):
    by = {(p.corner, p.cell): p for p in points}
    lines = [_row(["corner"] + names), _row(["---"] * (1 + len(names)))]
    for corner in corners:
        values = []
        for name in names:
            point = by[(corner.name, name)]
            values.append("failed run" if point.leakage is None else f"{point.leakage * 1e12:.3g}")
        lines.append(_row([corner.name] + values))
    return lines


def energy_table(points):
    lines = [_row(["corner", "cell", "period", "held (fJ)"] + [f"at {a:g} (fJ)" for a in ACTIVITIES]),
             _row(["---"] * (4 + len(ACTIVITIES)))]
    for point in points:
        if point.fault:
            lines.append(_row([point.corner, point.cell, "", ""] + [_short(point)] * len(ACTIVITIES)))
            continue
        results = [point.energies[a] for a in (HELD,) + ACTIVITIES]
        periods = sorted({_period(r) for r in results if "error" not in r}) or [""]
        values = ["failed run" if "error" in r else f"{r['energy'] * 1e15:.3g}" for r in results]
        lines.append(_row([point.corner, point.cell, "; ".join(periods)] + values))
    return lines


def check_table(points, root=ROOT, load_f=sizing.LOAD_FF * 1e-15):
    """The two hand checks at the corners of the committed Liberty: the energy line's slope over the hand
    slope, and the held run's energy over its state's leakage times the period."""
    lines = [_row(["corner", "cell", "hand C per SUM / COUT rise (fF)", "measured over hand slope",
                   "held over leakage x period", "within"]), _row(["---"] * 6)]
    misses = []
    for point in points:
        if point.corner not in CHECKED or point.fault:
            continue
        results = [point.energies[a] for a in ACTIVITIES]
        held = point.energies[HELD]
        if any("error" in r for r in results + [held]) or len({r["period"] for r in results + [held]}) != 1:
            continue
        cell = adder(root, point.cell)
        capacitance = hand_capacitance(switched_nets(cell.netlist, cell.name, cell.outputs),
                                       gate_capacitance(point.corner, root), load_f)
        slope, leak = hand_check(results, held, point.states[state_text(held["held"])], capacitance, point.vdd)
        fits = within(slope) and within(leak)
        if not fits:
            misses.append(f"{point.corner} {point.cell}")
        lines.append(_row([point.corner, point.cell, f"{capacitance['SUM'] * 1e15:.1f} / {capacitance['COUT'] * 1e15:.1f}",
                           f"{slope:.3f}", f"{leak:.3f}", "yes" if fits else "no"]))
    return lines, misses


def report(fo4s, points, corners, names=CELLS, history_ns=None, root=ROOT):
    history_ns = setup.history_ns() if history_ns is None else history_ns
    names = list(names)
    checks, misses = check_table(points, root)
    lines = ["### Mean delay", ""] + delay_table(fo4s, points, corners, names, history_ns)
    lines += ["", "### Mean leakage (pW)", ""] + leakage_table(points, corners, names)
    lines += ["", "### Energy per operation", ""] + energy_table(points)
    for activity in ACTIVITIES:
        counted = rises(adder(root, names[0]), vectors(INPUTS, activity, WARMUP + COUNT)[WARMUP:])
        lines.append(f"- activity {activity:g}: " + ", ".join(f"{o} {n / COUNT:.2f}" for o, n in counted.items())
                     + " rising edges per operation")
    lines += ["", "### Hand checks", ""] + checks
    faults = [p for p in points if p.fault]
    if faults:
        lines += ["", "### Points that do not switch or failed", ""]
        lines += [f"- {p.corner} {p.cell}: {p.fault}" for p in faults]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nudgebody.studies.supply", description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=1, help="worker processes, one ngspice each")
    parser.add_argument("--cell", action="append", choices=CELLS, help="one of the adders (default: all four)")
    parser.add_argument("--process", action="append", choices=PROCESSES)
    parser.add_argument("--vdd", action="append", type=float, help="one supply of the sweep, V")
    args = parser.parse_args(argv)
    names = tuple(args.cell) if args.cell else CELLS
    voltages = supplies()
    if args.vdd:
        unknown = [v for v in args.vdd if not any(abs(v - s) < 1e-9 for s in voltages)]
        if unknown:
            parser.error(f"--vdd {unknown[0]:g} is not a point of the sweep {voltages}")
        voltages = [s for s in voltages if any(abs(v - s) < 1e-9 for v in args.vdd)]
    corners = sweep_corners(tuple(args.process) if args.process else PROCESSES, voltages)
    started = time.time()
    try:
        fo4s, points = study(ROOT, names, corners, args.jobs)
    except (CellError, SupplyError, SpiceError, setup.SetupError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    table, misses = report(fo4s, points, corners, names)
    WORK.mkdir(parents=True, exist_ok=True)
    temporary = WORK / "table.md.tmp"
    temporary.write_text(table)
    temporary.replace(WORK / "table.md")
    print(table, end="")
    print(f"supply: {len(points)} points in {time.time() - started:.0f} s with {args.jobs} workers", file=sys.stderr)
    failed = [p for p in points if p.fault and p.fault.startswith("failed")]
    failed += [p for p in points if any("error" in r for r in p.energies.values())]
    for miss in misses:
        print(f"supply: hand check past {HAND_TOLERANCE:.0%} at {miss}", file=sys.stderr)
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
