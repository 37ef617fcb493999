"""Body nets of GLBB cells: how fast they follow an output edge, which sets the window of the
cell's internal energy."""

import math
from pathlib import Path

import numpy

from ..junctions import CAPACITOR_MARK, DEEP_NET, SUBSTRATE_NET
from ..spice.session import Job
from .fixture import RAMP_SHARE, measured_ramp, stimulus

# COUNTS
WINDOW_CONSTANTS = 5            # energy window of a GLBB cell, in body time constants
SPAN_HISTORIES = 40             # a time-constant run lasts this many H after its edge
SAMPLES = 60                    # body samples of a run, spaced evenly in log time
FIRST_SHARE = 1e-4              # the first sample lies this share of the span after the edge
# The end current of an energy window is a mean over a few of its steps, so the step is capped at the
# window over this count: with the usual cap of H/50 the mean over the last tenth of a 118 us window
# at tt_027C_0v50 read 71 to 241 pW for one state, and 119 to 123 pW with a cap of W/400.
ENERGY_STEPS = 400

# LIMITS
MOVED_V = 0.01                  # a body net that moves less on an edge is not timed there
FOLLOWED = 0.9                  # share of its swing at which a body net has followed


class BodyError(ValueError):
    pass


def body_nets(netlist):
    """Nets that carry a junction capacitor of nudgebody.junctions; none for a ZBB cell."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BodyError(f"{netlist}: {error.strerror}") from None
    nets = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(CAPACITOR_MARK):
            continue
        words = line.split()
        ends = [w for w in words[1:3] if w not in (DEEP_NET, SUBSTRATE_NET)]
        if len(words) < 4 or len(ends) != 1:
            raise BodyError(f"{netlist}:{number}: a junction capacitor without one body net: {line!r}")
        nets.add(ends[0])
    return sorted(nets)


def probe(cell, net):
    return f"v(x{cell.name}.{net})"


def sample_times(span):
    return list(numpy.geomspace(FIRST_SHARE * span, span, SAMPLES))


def level_job(name, cells, cell, state, corner, nets):
    """Operating point of the body nets with the inputs held at state."""
    drives = {(cell.name, pin): [(0.0, state[pin])] for pin in cell.inputs}
    alters = stimulus(cells, drives, {}, 1.0, corner.vdd, name)
    return Job(name, analysis="op", measures=[(f"v_{net}", f"let {probe(cell, net)}") for net in nets],
               alters=alters)


def follow_job(name, cells, edge, corner, slew_ns, default_load_ff, span_ns, nets, window_steps):
    """One input edge from a settled state, the body nets sampled after it for span_ns."""
    cell = edge.cell
    ramp = slew_ns / RAMP_SHARE * 1e-9
    span = span_ns * 1e-9
    start = ramp
    drives = {(cell.name, pin): [(0.0, edge.side[pin])] for pin in cell.inputs if pin != edge.pin}
    drives[(cell.name, edge.pin)] = [(0.0, edge.before)] + measured_ramp(start, ramp, edge.before, edge.after)
    alters = stimulus(cells, drives, {}, default_load_ff, corner.vdd, name)
    measures = [(f"v_{net}_{k}", f"tran {{key}} find {probe(cell, net)} at={start + time:.6g}")
                for net in nets for k, time in enumerate(sample_times(span))]
    stop = start + span
    analysis = f"tran {stop / 2000:.6g} {stop:.6g} 0 {span / (SPAN_HISTORIES * window_steps):.6g}"
    return Job(name, analysis=analysis, measures=measures, alters=alters, times={"edge": start})


def followed_time(times, levels, before, after, where):
    """Time after the edge at which a net sampled at times has moved FOLLOWED of the way from before
    to after, interpolated between samples; None for a net that moves less than MOVED_V."""
    swing = after - before
    if abs(swing) < MOVED_V:
        return None
    left = [abs(after - v) / abs(swing) for v in levels]
    goal = 1 - FOLLOWED
    previous_time, previous_left = 0.0, 1.0
    for time, share in zip(times, left):
        if share <= goal:
            if share == previous_left:
                return time
            return previous_time + (time - previous_time) * (previous_left - goal) / (previous_left - share)
        previous_time, previous_left = time, share
    raise BodyError(f"{where}: still {left[-1] * 100:.1f} % of its swing away at the end of the run")


def slowest(followed, where):
    """The longest of {edge: {net: followed ns or None}}; a cell where no net was timed fails."""
    times = [t for nets in followed.values() for t in nets.values() if t is not None]
    if not times:
        raise BodyError(f"{where}: no body net moves {MOVED_V * 1000:g} mV on any edge")
    return max(times)


def time_constant(followed):
    """Time constant of a net that reaches FOLLOWED of its swing after followed, taken as exponential."""
    return followed / math.log(1 / (1 - FOLLOWED))


def time_constants(session, cells, cell, edges, corner, slew_ns, default_load_ff, history_ns, window_steps):
    """{"nets", "edges": {edge name: {net: followed ns}}, "time_constant_ns", "window_ns"} of a GLBB cell,
    from one run per edge in edges {name: Edge}; the slowest net on any edge sets the window."""
    nets = body_nets(cell.netlist)
    if not nets:
        raise BodyError(f"{cell.netlist}: {cell.name} has no junction capacitor, so no body net")
    span_ns = SPAN_HISTORIES * history_ns
    def state(levels):
        return tuple(levels[pin] for pin in cell.inputs)

    def start(edge):
        return dict(edge.side, **{edge.pin: edge.before})

    states = {}
    for edge in edges.values():
        for levels in (start(edge), edge.levels()):
            states[state(levels)] = levels
    jobs = [level_job(f"level{k}", cells, cell, levels, corner, nets) for k, levels in enumerate(states.values())]
    jobs += [follow_job(f"follow_{name}", cells, edge, corner, slew_ns, default_load_ff, span_ns, nets,
                        window_steps) for name, edge in edges.items()]
    found = session.run(jobs)
    dc = {key: found[f"level{k}"] for k, key in enumerate(states)}
    times = [t * 1e9 for t in sample_times(span_ns * 1e-9)]
    result = {"nets": nets, "edges": {}}
    for name, edge in edges.items():
        before, after = dc[state(start(edge))], dc[state(edge.levels())]
        result["edges"][name] = {}
        for net in nets:
            levels = [found[f"follow_{name}"][f"v_{net}_{k}"] for k in range(SAMPLES)]
            followed = followed_time(times, levels, before[f"v_{net}"], after[f"v_{net}"],
                                     f"{cell.name} {net} after edge {name} at {corner.name}")
            result["edges"][name][net] = followed
    result["time_constant_ns"] = time_constant(slowest(result["edges"], f"{cell.name} at {corner.name}"))
    result["window_ns"] = WINDOW_CONSTANTS * result["time_constant_ns"]
    return result
