"""The characterisation fixture: every cell once, each input on a ramp source and each output on a
capacitor, all set by alter commands so that one netlist serves every job without a reset."""

from dataclasses import dataclass

from ..spice.session import Job
from .cells import SUPPLIES

THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW           # a straight ramp spends this share of its time in 20-80 %
RAMP_POINTS = 50
SETTLED = 0.05          # an output within this share of the supply of its new rail has switched
END_SHARE = 0.1         # the end current is the mean over this last share of the window


def node(cell, port):
    if port in SUPPLIES:
        return f"{cell.name}_vpwr" if SUPPLIES[port] == "vdd" else "0"
    return f"{cell.name}_{port}".lower()


def capacitor(cell, output):
    return f"c{cell.name}_{output}".lower()


def supply(cell):
    return f"v{cell.name}_vpwr".lower()


def source(cell, pin):
    return f"v{cell.name}_{pin}".lower()


def netlist(cells, default_load_ff):
    lines = [f".include \"{cell.netlist}\"" for cell in cells]
    for cell in cells:
        lines.append(f"{supply(cell)} {cell.name}_vpwr 0 {{vdd}}")
        for pin in cell.inputs:
            lines.append(f"{source(cell, pin)} {node(cell, pin)} 0 pwl(0 0 1 0)")
        for output in cell.outputs:
            lines.append(f"{capacitor(cell, output)} {node(cell, output)} 0 {default_load_ff:g}f")
        ports = " ".join(node(cell, port) for port in cell.ports)
        lines.append(f"x{cell.name} {ports} {cell.name}")
    return "\n".join(lines) + "\n"


def stimulus(cells, drives, loads_ff, default_load_ff, vdd, where, digits=9):
    """alter commands that set every input source and load of the fixture, so that no job inherits
    another's. drives {(cell, pin): [(time s, level 0 or 1)]}, loads_ff {(cell, output): fF}; pins
    not driven sit at 0 and loads not given take the default."""
    lines = []
    for cell in cells:
        for pin in cell.inputs:
            points = list(drives.get((cell.name, pin), [(0.0, 0)]))
            if len(points) == 1:
                points.append((1.0, points[0][1]))
            if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
                raise ValueError(f"job {where}: the edges of {cell.name}/{pin} overlap")
            values = " ".join(f"{time:.{digits}g} {value * vdd:.6g}" for time, value in points)
            lines.append(f"alter @{source(cell, pin)}[pwl] = [ {values} ]")
        for output in cell.outputs:
            value = loads_ff.get((cell.name, output), default_load_ff)
            lines.append(f"alter {capacitor(cell, output)} = {value * 1e-15:.6g}")
    return lines


def measured_ramp(start, ramp, before, after):
    """PWL points of a measured edge. The points along it are breakpoints, which keep the time step
    under a fiftieth of the ramp while the output switches during a slow edge; with the step cap
    alone a rising delay at the slowest slew came out 6 % short."""
    if before == after:
        return [(start, before), (start + ramp, after)]
    return [(start + ramp * k / RAMP_POINTS, before + (after - before) * k / RAMP_POINTS)
            for k in range(RAMP_POINTS + 1)]


@dataclass
class Edge:
    """One measured edge of one input, with its side inputs held."""
    cell: object
    pin: str
    before: int
    side: dict

    @property
    def after(self):
        return 1 - self.before

    def levels(self):
        state = dict(self.side)
        state[self.pin] = self.after
        return state


def delay_measure(cell, pin, pin_rises, output, output_rises, after, vdd):
    half = THRESHOLD * vdd
    pin_dir = "rise" if pin_rises else "fall"
    out_dir = "rise" if output_rises else "fall"
    return (f"delay_{output}".lower(),
            f"tran {{key}} trig v({node(cell, pin)}) val={half:.6g} {pin_dir}=1 td={after:.6g} "
            f"targ v({node(cell, output)}) val={half:.6g} {out_dir}=1 td={after:.6g}")


def slew_measure(cell, output, rises, after, vdd):
    first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
    direction = "rise" if rises else "fall"
    out = node(cell, output)
    return (f"slew_{output}".lower(),
            f"tran {{key}} trig v({out}) val={first * vdd:.6g} {direction}=1 td={after:.6g} "
            f"targ v({out}) val={second * vdd:.6g} {direction}=1 td={after:.6g}")


def _larger(first, second):
    return f"(({first}) + ({second}) + abs(({first}) - ({second}))) / 2"


def swing_keys(output):
    """Keys of an output's level at the measured edge and at the end of the switching window."""
    return f"start_{output}".lower(), f"swung_{output}".lower()


def switching_measures(cell, outputs, t2, ramp, vdd):
    """The end of the switching window, when the input ramp is over and every output in outputs
    [(output, rises)] is within SETTLED of its new rail, the supply charge up to it, and each output's
    level at the edge and at that end."""
    taken = []
    end = f"{t2 + ramp:.6g}"
    for output, rises in outputs:
        level = (1 - SETTLED) * vdd if rises else SETTLED * vdd
        key = f"settled_{output}".lower()
        taken.append((key, f"tran {{key}} when v({node(cell, output)})={level:.6g} "
                           f"{'rise' if rises else 'fall'}=1 td={t2:.6g}"))
        end = _larger(end, key)
    taken.append(("switched", f"let {end}"))
    taken.append(("charge_switching", f"tran {{key}} integ i({supply(cell)}) from={t2:.6g} to=$&switched"))
    for output, _ in outputs:
        start, swung = swing_keys(output)
        taken.append((start, f"tran {{key}} find v({node(cell, output)}) at={t2:.6g}"))
        taken.append((swung, f"tran {{key}} find v({node(cell, output)}) at=$&switched"))
    return taken


def measured_edge(slew_ns, history_ns, after_ramp=False):
    """Start of the measured edge in s: one ramp after the opposite edge's start, and history_ns after
    that start, or with after_ramp after its end."""
    ramp = slew_ns / RAMP_SHARE * 1e-9
    return ramp + history_ns * 1e-9 + (ramp if after_ramp else 0.0)


def transition_job(name, cells, edge, corner, slew_ns, loads_ff, default_load_ff, history_ns,
                   window_steps, measures, window_ns=None, step_ns=None, after_ramp=False, settled=False):
    """A job whose measured input edge follows one opposite edge by history_ns, from start to start or
    with after_ramp from the end of the opposite edge, and whose window after that edge lasts
    window_ns (history_ns unless given). The time step is capped at step_ns, or else at history_ns
    over window_steps. A settled job makes no opposite edge: it starts from the operating point of
    the edge's before state, the state after an unbounded history, and the edge follows one ramp later.

    measures lists what to take: ("delay", output, output_rises), ("slew", output, output_rises),
    ("energy",) or ("charge",) over the window after the measured edge, ("switching", [(output,
    output_rises)]) up to the end of the switching, and ("end",), the supply charge over the last
    END_SHARE of the window.
    """
    ramp = slew_ns / RAMP_SHARE * 1e-9
    history = history_ns * 1e-9
    if history <= ramp:
        raise ValueError(f"job {name}: a history of {history_ns:g} ns is no longer than the {ramp * 1e9:g} ns ramp")
    window = history if window_ns is None else window_ns * 1e-9
    if window <= ramp:
        raise ValueError(f"job {name}: a window of {window * 1e9:g} ns is no longer than the {ramp * 1e9:g} ns ramp")
    t1 = ramp
    t2 = ramp if settled else measured_edge(slew_ns, history_ns, after_ramp)
    stop = t2 + window
    cell = edge.cell
    drives = {}
    for pin in cell.inputs:
        if pin == edge.pin and settled:
            drives[(cell.name, pin)] = [(0.0, edge.before)] + measured_ramp(t2, ramp, edge.before, edge.after)
        elif pin == edge.pin:
            drives[(cell.name, pin)] = ([(0.0, edge.after), (t1, edge.after), (t1 + ramp, edge.before)]
                                        + measured_ramp(t2, ramp, edge.before, edge.after))
        else:
            drives[(cell.name, pin)] = [(0.0, edge.side[pin])]
    loads = {(cell.name, output): value for output, value in loads_ff.items()}

    vdd = corner.vdd
    taken = []
    for measure in measures:
        kind = measure[0]
        if kind == "delay":
            taken.append(delay_measure(cell, edge.pin, edge.after == 1, measure[1], measure[2], t2, vdd))
        elif kind == "slew":
            taken.append(slew_measure(cell, measure[1], measure[2], t2, vdd))
        elif kind == "energy":
            taken.append(("charge_vdd", f"tran {{key}} integ i({supply(cell)}) from={t2:.6g} to={stop:.6g}"))
        elif kind == "charge":
            taken.append(("charge_pin", f"tran {{key}} integ i({source(cell, edge.pin)}) from={t2:.6g} to={stop:.6g}"))
        elif kind == "switching":
            taken += switching_measures(cell, measure[1], t2, ramp, vdd)
        elif kind == "end":
            taken.append(("charge_end", f"tran {{key}} integ i({supply(cell)}) "
                                        f"from={stop - END_SHARE * window:.6g} to={stop:.6g}"))
        else:
            raise ValueError(f"unknown measure {kind}")
    cap = history / window_steps if step_ns is None else step_ns * 1e-9
    analysis = f"tran {stop / 2000:.6g} {stop:.6g} 0 {cap:.6g}"
    alters = stimulus(cells, drives, loads, default_load_ff, vdd, name)
    return Job(name, analysis=analysis, measures=taken, alters=alters,
               times={"t1": t1, "t2": t2, "stop": stop, "ramp": ramp})


def leakage_job(name, cells, cell, state, corner):
    drives = {(cell.name, pin): [(0.0, state[pin])] for pin in cell.inputs}
    alters = stimulus(cells, drives, {}, 1.0, corner.vdd, name)
    return Job(name, analysis="op", measures=[("leakage_w", f"let -i({supply(cell)})*{corner.vdd:g}")], alters=alters)
