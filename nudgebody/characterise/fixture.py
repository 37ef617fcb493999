"""The characterisation fixture: every cell once, each input on a two-edge ramp source and each
output on a capacitor, all set by parameters so that one netlist serves every job."""

from dataclasses import dataclass

from ..spice.session import Job
from .cells import SUPPLIES

THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAMP_SHARE = SLEW_HIGH - SLEW_LOW           # a straight ramp spends this share of its time in 20-80 %


def node(cell, port):
    if port in SUPPLIES:
        return f"{cell.name}_vpwr" if SUPPLIES[port] == "vdd" else "0"
    return f"{cell.name}_{port}".lower()


def level(cell, pin, index):
    return f"l{index}_{cell.name}_{pin}".lower()


def load(cell, output):
    return f"c_{cell.name}_{output}".lower()


def supply(cell):
    return f"v{cell.name}_vpwr".lower()


def source(cell, pin):
    return f"v{cell.name}_{pin}".lower()


def netlist(cells, default_load_ff):
    lines = [f".include \"{cell.netlist}\"" for cell in cells]
    lines.append(".param r = 1n t1 = 1n t2 = 3n")
    for cell in cells:
        lines.append(f"{supply(cell)} {cell.name}_vpwr 0 {{vdd}}")
        for pin in cell.inputs:
            names = [level(cell, pin, k) for k in range(3)]
            lines.append(".param " + " ".join(f"{n} = 0" for n in names))
            a, b, c = (f"{{vdd*{n}}}" for n in names)
            lines.append(f"{source(cell, pin)} {node(cell, pin)} 0 pwl(0 {a} {{t1}} {a} {{t1+r}} {b} "
                         f"{{t2}} {b} {{t2+r}} {c})")
        for output in cell.outputs:
            lines.append(f".param {load(cell, output)} = {default_load_ff:g}f")
            lines.append(f"c{cell.name}_{output} {node(cell, output)} 0 {{{load(cell, output)}}}".lower())
        ports = " ".join(node(cell, port) for port in cell.ports)
        lines.append(f"x{cell.name} {ports} {cell.name}")
    return "\n".join(lines) + "\n"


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


def transition_job(name, cells, edge, corner, slew_ns, loads_ff, default_load_ff, history_ns,
                   window_steps, measures):
    """A job whose measured input edge follows one opposite edge by history_ns.

    measures lists what to take: ("delay", output, output_rises), ("slew", output, output_rises),
    ("energy",) or ("charge",), all over the window after the measured edge.
    """
    ramp = slew_ns / RAMP_SHARE * 1e-9
    history = history_ns * 1e-9
    if history <= ramp:
        raise ValueError(f"job {name}: a history of {history_ns:g} ns is no longer than the {ramp * 1e9:g} ns ramp")
    t1 = ramp
    t2 = t1 + history
    stop = t2 + history
    params = {"r": ramp, "t1": t1, "t2": t2}
    for other in cells:
        for pin in other.inputs:
            for k in range(3):
                params[level(other, pin, k)] = 0
        for output in other.outputs:
            params[load(other, output)] = f"{default_load_ff:g}f"
    cell = edge.cell
    for pin in cell.inputs:
        if pin == edge.pin:
            values = (edge.after, edge.before, edge.after)
        else:
            values = (edge.side[pin],) * 3
        for k, value in enumerate(values):
            params[level(cell, pin, k)] = value
    for output, value in loads_ff.items():
        params[load(cell, output)] = f"{value:g}f"

    vdd = corner.vdd
    half = THRESHOLD * vdd
    pin_node = node(cell, edge.pin)
    in_dir = "rise" if edge.after else "fall"
    taken = []
    for measure in measures:
        kind = measure[0]
        if kind in ("delay", "slew"):
            output, rises = measure[1], measure[2]
            out_node = node(cell, output)
            out_dir = "rise" if rises else "fall"
            if kind == "delay":
                text = (f"tran {{key}} trig v({pin_node}) val={half:.6g} {in_dir}=1 td={t2:.6g} "
                        f"targ v({out_node}) val={half:.6g} {out_dir}=1 td={t2:.6g}")
            else:
                first, second = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
                text = (f"tran {{key}} trig v({out_node}) val={first * vdd:.6g} {out_dir}=1 td={t2:.6g} "
                        f"targ v({out_node}) val={second * vdd:.6g} {out_dir}=1 td={t2:.6g}")
            taken.append((f"{kind}_{output}".lower(), text))
        elif kind == "energy":
            taken.append(("charge_vdd", f"tran {{key}} integ i({supply(cell)}) from={t2:.6g} to={stop:.6g}"))
        elif kind == "charge":
            taken.append(("charge_pin", f"tran {{key}} integ i({source(cell, edge.pin)}) from={t2:.6g} to={stop:.6g}"))
        else:
            raise ValueError(f"unknown measure {kind}")
    analysis = f"tran {stop / 2000:.6g} {stop:.6g} 0 {history / window_steps:.6g}"
    return Job(name, params, analysis, taken)


def leakage_job(name, cells, cell, state, corner):
    params = {}
    for other in cells:
        for pin in other.inputs:
            for k in range(3):
                params[level(other, pin, k)] = state[pin] if other is cell else 0
    return Job(name, params, "op", [("leakage_w", f"let -i({supply(cell)})*{corner.vdd:g}")])
