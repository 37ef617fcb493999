"""Sizing study of the adders: k for equal rise and fall, and the ZBB finger count for equal leakage."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from pathlib import Path

from .characterise import setup
from .characterise.cells import load
from .characterise.fixture import Edge, leakage_job, netlist, node, transition_job
from .schematic import read
from .spice.session import Job, Session

CORNER = "tt_027C_0v30"
SLEW_PS = 500.0
LOAD_FF = 1.2
STACKS = (1, 2, 3)
K_RANGE = (0.05, 20.0)          # PMOS over NMOS width, bracket of the search
K_STEPS = 14
K_TOLERANCE = 0.02              # rise over fall within this of one
FINGER_RANGE = (1.0, 32.0)
FINGER_STEPS = 16
LEAKAGE_TOLERANCE = 0.02        # mean leakage ratio within this of one
WN = 1.26                       # drawn NMOS width, um
W_MIN = 0.42                    # least width of both devices, um
LENGTH = 0.15
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


class SizingError(ValueError):
    pass


# SEARCHES

def balance(measure, depths, low=K_RANGE[0], high=K_RANGE[1], steps=K_STEPS, tolerance=K_TOLERANCE):
    """k of every stack depth for equal rise and fall, all depths bisected in lockstep in log k.

    measure({depth: k}) returns {depth: (rise, fall)}; a wider PMOS speeds the rise."""
    for edge in (low, high):
        found = measure({d: edge for d in depths})
        for depth in depths:
            rise, fall = found[depth]
            if (rise > fall) != (edge == low):
                raise SizingError(f"stack of {depth}: k={edge:g} does not bracket equal rise and fall "
                                  f"(rise {rise:.4g} s, fall {fall:.4g} s)")
    bounds = {d: [math.log(low), math.log(high)] for d in depths}
    for _ in range(steps):
        middle = {d: math.exp(sum(bounds[d]) / 2) for d in depths}
        found = measure(middle)
        for depth in depths:
            rise, fall = found[depth]
            bounds[depth][0 if rise > fall else 1] = math.log(middle[depth])
    final = {d: math.exp(sum(bounds[d]) / 2) for d in depths}
    found = measure(final)
    for depth in depths:
        rise, fall = found[depth]
        if abs(rise / fall - 1) > tolerance:
            raise SizingError(f"stack of {depth}: rise over fall is {rise / fall:.4f} at k={final[depth]:.4g} "
                              f"after {steps} steps, past {tolerance:.0%}")
    return final, found


def match(ratio, low=FINGER_RANGE[0], high=FINGER_RANGE[1], steps=FINGER_STEPS, tolerance=LEAKAGE_TOLERANCE):
    """The multiplier at which ratio(multiplier), the widened adder's leakage over the other's, is one,
    by bisection in log of the multiplier; ratio must rise with the multiplier."""
    if not ratio(low) < 1 < ratio(high):
        raise SizingError(f"leakage ratio does not cross one between {low:g} and {high:g}")
    bounds = [math.log(low), math.log(high)]
    for _ in range(steps):
        middle = math.exp(sum(bounds) / 2)
        bounds[0 if ratio(middle) < 1 else 1] = math.log(middle)
    final = math.exp(sum(bounds) / 2)
    found = ratio(final)
    if abs(found - 1) > tolerance:
        raise SizingError(f"leakage ratio {found:.4f} at {final:.4g} after {steps} steps, past {tolerance:.0%}")
    return final, found


def better(candidates):
    """Name of the candidate with the least delay; candidates {name: delay}."""
    if not candidates:
        raise SizingError("no candidate to pick from")
    return min(sorted(candidates), key=lambda name: candidates[name])


# SCHEMATICS

def check_stacks(path, name=None):
    """A schematic whose devices in one series stack differ in width is refused, naming the file."""
    circuit = read(path, name)
    gates = {d.gate for d in circuit.devices.values()}
    nodes = {}
    for device in circuit.devices.values():
        for node in (device.drain, device.source):
            nodes.setdefault((device.kind, node), []).append(device)
    for (kind, node), devices in sorted(nodes.items()):
        if node in RAILS or node in circuit.ports or node in gates:
            continue
        widths = {d.w for d in devices}
        if len(widths) > 1:
            listed = ", ".join(f"{d.name} {d.w:g}" for d in devices)
            raise SizingError(f"{path}: the stack at {node} has unequal widths ({listed})")
    return circuit


# DECKS

def widths(k, wn=WN):
    """NMOS and PMOS widths for the ratio k, the narrower at least the kit's minimum."""
    if k * wn >= W_MIN:
        return wn, k * wn
    return W_MIN / k, W_MIN


def stack_deck(depth_list, wn=WN, slew_ps=SLEW_PS, load_ff=LOAD_FF):
    """One gate a depth, its NMOS and its PMOS each a series stack of that many devices, with their
    widths the parameters wn<depth> and wp<depth>; the input rises at 1 us and falls at 21 us."""
    ramp = slew_ps / 0.6 * 1e-12
    start = widths(1 / 3, wn)
    lines = [f".param {' '.join(f'wn{d}={start[0]:g} wp{d}={start[1]:g}' for d in depth_list)}",
             "vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 1u 0 {1e-6 + ramp:.6g} {{vdd}} 21u {{vdd}} {21e-6 + ramp:.6g} 0)"]
    for depth in depth_list:
        for kind, rail, model in (("n", "0", NMOS), ("p", "vdd", PMOS)):
            width = f"{{w{kind}{depth}}}"
            chain = [f"out{depth}"] + [f"{kind}{depth}_{k}" for k in range(1, depth)] + [rail]
            for k, (upper, lower) in enumerate(zip(chain, chain[1:])):
                lines.append(f"x{kind}{depth}_{k} {upper} in {lower} {rail} {model} w={width} l={LENGTH:g}")
        lines.append(f"cload{depth} out{depth} 0 {load_ff:g}f")
    return "\n".join(lines) + "\n"


def stack_job(name, ratios, wn, vdd):
    half = vdd / 2
    measures = []
    for depth in ratios:
        measures += [(f"fall{depth}", f"tran {{key}} trig v(in) val={half:g} rise=1 targ v(out{depth}) val={half:g} fall=1"),
                     (f"rise{depth}", f"tran {{key}} trig v(in) val={half:g} fall=1 targ v(out{depth}) val={half:g} rise=1")]
    params = {}
    for depth, k in ratios.items():
        params[f"wn{depth}"], params[f"wp{depth}"] = widths(k, wn)
    return Job(name, params=params, analysis="tran 10n 41u 0 50n", measures=measures)


DEVICE = re.compile(r"^X\S*\s.*\bsky130_fd_pr__[np]fet_01v8(_lvt)?\b")


def _devices(text, change):
    """The netlist with change applied to every device line."""
    return "\n".join(change(line) if DEVICE.match(line) else line for line in text.splitlines()) + "\n"


def fingered(text, multiplier_param):
    """An extracted netlist whose every device carries m={multiplier_param}."""
    return _devices(text, lambda line: f"{line} m={{{multiplier_param}}}")


def widened(text, factor):
    """An extracted netlist whose every device is one device factor times as wide, across the bins."""
    def scale(match):
        return f"{match.group(1)}={float(match.group(2)) * factor:.6g}"
    return _devices(text, lambda line: re.sub(r"\b(w|ad|as|pd|ps)=([0-9.e+-]+)", scale, line))


# STUDIES

def stack_ratios(folder, corner, options, wn=WN):
    """k for equal rise and fall of stacks of one, two and three devices at wn."""
    runs = []
    with Session(folder, corner, stack_deck(STACKS, wn), options) as session:
        def measure(ratios):
            job = stack_job(f"k{len(runs)}", ratios, wn, corner.vdd)
            found = session.run([job])[job.name]
            runs.append(ratios)
            return {d: (found[f"rise{d}"], found[f"fall{d}"]) for d in ratios}
        ratios, delays = balance(measure, STACKS)
    return ratios, delays, len(runs)


BODY_NETS = ("vb_carry", "vb_sum", "vb_cout", "vb_sout")


def leakage_match(folder, corner, options, bbg=(1, 1)):
    """Finger multiplier of the ZBB adder for the GLBB adder's mean leakage over its eight states, and
    the GLBB body nets' highest and lowest levels over those states."""
    cells = adders(folder, 1.0, bbg)
    zbb, glbb = cells
    states = [dict(zip(zbb.inputs, values)) for values in product((0, 1), repeat=len(zbb.inputs))]
    means = {}
    with Session(Path(folder) / "run", corner, netlist(cells, LOAD_FF), options) as session:
        def run(cell, fingers, extra=()):
            jobs = [leakage_job(f"{cell.name}_{k}", cells, cell, state, corner) for k, state in enumerate(states)]
            # the parameter holds after its reset, which re-reads the deck, so one job a run sets it
            jobs[0].params = {"fingers": fingers}
            for job in jobs:
                job.measures += list(extra)
            found = session.run(jobs)
            return sum(found[job.name]["leakage_w"] for job in jobs) / len(jobs), [found[job.name] for job in jobs]

        probes = [(net, f"let v(x{glbb.name}.{net})") for net in BODY_NETS]
        target, glbb_states = run(glbb, 1.0, probes)
        equal_width, _ = run(zbb, 1.0)

        def ratio(fingers):
            means[fingers] = run(zbb, fingers)[0]
            return means[fingers] / target

        fingers, found = match(ratio)

    # the same total width as single devices across the kit's bins
    wide = adders(Path(folder) / "wide", fingers, bbg, across=True)
    with Session(Path(folder) / "wide" / "run", corner, netlist(wide, LOAD_FF), options) as session:
        jobs = [leakage_job(f"w{k}", wide, wide[0], state, corner) for k, state in enumerate(states)]
        found_wide = session.run(jobs)
    across = sum(found_wide[job.name]["leakage_w"] for job in jobs) / len(jobs)
    levels = {net: (max(s[net] for s in glbb_states), min(s[net] for s in glbb_states)) for net in BODY_NETS}
    return {"glbb_w": target, "zbb_w": equal_width, "fingers": fingers, "ratio": found, "runs": len(means),
            "levels": levels, "across_w": across}


ARCS = (("A", "SUM", {"B": 0, "CIN": 0}), ("CIN", "COUT", {"A": 1, "B": 0}))


def followers(text, name):
    """The annotated GLBB netlist with m={bbgn} on every BBG NMOS and m={bbgp} on every BBG PMOS.
    A follower joins a rail and a body net, with its body on the other rail."""
    lines, count = [], {"n": 0, "p": 0}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and len(words) > 5:
            ends, body, model = {words[1], words[3]}, words[4], words[5]
            bodies = [w for w in ends if w.startswith("vb_")]
            if model == NMOS and bodies and ends - set(bodies) == {"VPWR"} and body == "VGND":
                line, count["n"] = f"{line} m={{bbgn}}", count["n"] + 1
            elif model == PMOS and bodies and ends - set(bodies) == {"VGND"} and body == "VPWR":
                line, count["p"] = f"{line} m={{bbgp}}", count["p"] + 1
        lines.append(line)
    if count["n"] != count["p"] or not count["n"]:
        raise SizingError(f"{name}: found {count['n']} BBG NMOS and {count['p']} BBG PMOS")
    return "\n".join(lines) + "\n"


def adders(folder, fingers, bbg=(1, 1), across=False):
    """The ZBB adder at the finger multiplier, from its extracted netlist, and the GLBB adder with its
    BBG followers at the multipliers bbg (NMOS, PMOS), from its annotated netlist. With across, the
    ZBB devices are single devices that many times as wide instead of fingers."""
    zbb, glbb = (load(setup.ROOT, name) for name in ("nb_fa_zbb_1", "nb_fa_glbb_1"))
    # each session runs in its own folder, so the netlists it includes are named by absolute paths
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    variant = folder / "nb_fa_zbb_1.spice"
    text = Path(zbb.netlist).read_text()
    variant.write_text(widened(text, fingers) if across
                       else f".param fingers={fingers:.6g}\n" + fingered(text, "fingers"))
    zbb.netlist = variant
    biased = folder / "nb_fa_glbb_1.spice"
    biased.write_text(f".param bbgn={bbg[0]:g} bbgp={bbg[1]:g}\n" + followers(Path(glbb.netlist).read_text(),
                                                                                glbb.netlist))
    glbb.netlist = biased
    return [zbb, glbb]


def next_stage(cell):
    """A second adder of the same kind whose CIN is the first one's COUT, with A high and B low so
    that its carry propagates, as in a ripple-carry chain."""
    vpwr = node(cell, "VPWR")
    levels = {"A": vpwr, "B": "0", "CIN": node(cell, "COUT"), "COUT": f"next_{cell.name}_cout",
              "SUM": f"next_{cell.name}_sum", "VPWR": vpwr, "VGND": "0", "VPB": vpwr, "VNB": "0"}
    return f"xnext_{cell.name} {' '.join(levels[p] for p in cell.ports)} {cell.name}\n"


def adder_delays(folder, corner, options, fingers, history_ns, load_ff, arcs=ARCS, ripple=False, slew_ps=SLEW_PS,
                 bbg=(1, 1)):
    """Delays of the arcs, both edges, of the ZBB adder at the finger multiplier and the GLBB adder as
    drawn, each after the history H and after H/10, with load_ff on the arc's output and, for a
    ripple stage, the next adder of the same kind on COUT: {(cell, arc, edge, history): s}."""
    cells = adders(folder, fingers, bbg)
    planned = []
    for cell, (pin, output, side), before, history in product(cells, arcs, (0, 1), (history_ns, history_ns / 10)):
        rises = cell.evaluate(output, dict(side, **{pin: 1 - before})) == 1
        job = transition_job(f"d{len(planned)}", cells, Edge(cell, pin, before, side), corner, slew_ps / 1000,
                             {output: load_ff}, LOAD_FF, history, setup.WINDOW_STEPS, [("delay", output, rises)])
        key = (cell.name, f"{pin}-{output}", "rise" if rises else "fall", history)
        planned.append((key, job, f"delay_{output.lower()}"))
    deck = netlist(cells, LOAD_FF) + ("".join(next_stage(cell) for cell in cells) if ripple else "")
    with Session(Path(folder) / "run", corner, deck, options) as session:
        found = session.run([job for _, job, _ in planned])
    return {key: found[job.name][measure] for key, job, measure in planned}


BBG_FINGERS = (1, 2, 4, 8)
ZBB_AREA_UM2 = 50.674           # signoff's area_um2 of the drawn cells
GLBB_AREA_UM2 = 382.87


def sweep_point(folder, corner, options, bbg, history_ns):
    """One BBG sizing at equal leakage: the ZBB finger multiplier and both adders' delays after H at the
    sizing point."""
    leak = leakage_match(Path(folder) / "leakage", corner, options, bbg)
    delays = adder_delays(Path(folder) / "delays", corner, options, leak["fingers"], history_ns, LOAD_FF, bbg=bbg)
    mean = {cell: sum(v for k, v in delays.items() if k[0] == cell and k[3] == history_ns) / 4
            for cell in ("nb_fa_zbb_1", "nb_fa_glbb_1")}
    return {"bbg": bbg, "leak": leak, "delays": delays, "mean": mean}


def _row(label, values):
    return f"| {label} | " + " | ".join(values) + " |"


def report(ratios, stack_delays, points, kept, full, history_ns, wide_ratios):
    """The result table in Markdown."""
    fingers = kept["leak"]["fingers"]
    lines = ["| stack | k, PMOS over NMOS width | rise (ns) | fall (ns) | rise over fall | "
             f"k with NMOS {WN * fingers:.2f} um as one device |", "|---|---|---|---|---|---|"]
    for depth in STACKS:
        rise, fall = stack_delays[depth]
        lines.append(_row(str(depth), [f"{ratios[depth]:.3f}", f"{rise * 1e9:.1f}", f"{fall * 1e9:.1f}",
                                       f"{rise / fall:.4f}", f"{wide_ratios[depth]:.3f}"]))
    lines += ["", "| BBG fingers (NMOS, PMOS) | GLBB leakage (pW) | ZBB fingers at equal leakage | "
              "GLBB mean delay (ns) | ZBB mean delay (ns) | GLBB over ZBB |", "|---|---|---|---|---|---|"]
    for point in points:
        mean = point["mean"]
        lines.append(_row(f"{point['bbg'][0]}, {point['bbg'][1]}", [
            f"{point['leak']['glbb_w'] * 1e12:.2f}", f"{point['leak']['fingers']:.3f}",
            f"{mean['nb_fa_glbb_1'] * 1e9:.0f}", f"{mean['nb_fa_zbb_1'] * 1e9:.0f}",
            f"{mean['nb_fa_glbb_1'] / mean['nb_fa_zbb_1']:.3f}"]))
    lines.append("")
    first = points[0]["leak"]
    lines.append(f"At BBG fingers {points[0]['bbg'][0]}, {points[0]['bbg'][1]} the ZBB adder leaks "
                 f"{first['zbb_w'] * 1e12:.2f} pW at its drawn width, and {first['ratio'] * first['glbb_w'] * 1e12:.2f} pW "
                 f"with {first['fingers']:.3f} fingers; as single devices {first['fingers']:.3f} times as wide, "
                 f"across the kit's bins, it leaks {first['across_w'] * 1e12:.2f} pW "
                 f"({first['across_w'] / (first['ratio'] * first['glbb_w']):.3f} times the fingers').")
    lines.append("")
    lines.append(f"Kept: BBG fingers {kept['bbg'][0]}, {kept['bbg'][1]}, the least GLBB mean delay at equal leakage.")
    leak = kept["leak"]
    lines += ["", "| figure | ZBB | GLBB |", "|---|---|---|",
              _row("fingers", [f"{leak['fingers']:.3f}", f"BBG {kept['bbg'][0]}, {kept['bbg'][1]}"]),
              _row("mean leakage (pW)", [f"{leak['ratio'] * leak['glbb_w'] * 1e12:.2f}", f"{leak['glbb_w'] * 1e12:.2f}"]),
              _row("area estimate (um2)", [f"{ZBB_AREA_UM2 * leak['fingers']:.0f}", f"{GLBB_AREA_UM2:.0f}"])]
    for net, (high, low) in leak["levels"].items():
        lines.append(_row(f"{net} high / low (mV)", ["", f"{high * 1e3:.1f} / {low * 1e3:.1f}"]))
    lines += ["", "| case | arc | ZBB after H | ZBB after H/10 | GLBB after H | GLBB after H/10 | GLBB over ZBB after H |",
              "|---|---|---|---|---|---|---|"]
    for label, delays in full:
        for arc, edge in sorted({(k[1], k[2]) for k in delays}):
            values = [delays[(cell, arc, edge, h)] for cell in ("nb_fa_zbb_1", "nb_fa_glbb_1")
                      for h in (history_ns, history_ns / 10)]
            lines.append(_row(label, [f"{arc} {edge}"] + [f"{v * 1e9:.0f}" for v in values]
                              + [f"{values[2] / values[0]:.3f}"]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    corner = next(c for c in setup.corners() if c.name == CORNER)
    options = setup.spice_options()
    history = setup.history_ns()
    folder = Path(args.build) / "sizing"
    for name in ("nb_fa_zbb_1", "nb_fa_glbb_1"):
        check_stacks(setup.ROOT / "cells" / name / f"{name}.spice")

    # STACK RATIOS
    ratios, stack_delays, _ = stack_ratios(folder / "stacks", corner, options)

    # BBG SWEEP AT EQUAL LEAKAGE
    combos = list(product(BBG_FINGERS, BBG_FINGERS))
    workers = min(len(os.sched_getaffinity(0)), len(combos))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(sweep_point, folder / f"bbg_{n}_{p}", corner, options, (n, p), history)
                   for n, p in combos]
        points = [future.result() for future in futures]
    by_name = {f"{point['bbg'][0]}_{point['bbg'][1]}": point for point in points}
    kept = by_name[better({name: point["mean"]["nb_fa_glbb_1"] for name, point in by_name.items()})]

    # k AT THE KEPT WIDTH AS SINGLE DEVICES ACROSS THE BINS
    wide_ratios, _, _ = stack_ratios(folder / "stacks_wide", corner, options, wn=WN * kept["leak"]["fingers"])

    # KEPT SIZING
    full = []
    for label, load_ff, arcs, ripple in ((f"{LOAD_FF:g} fF", LOAD_FF, ARCS, False), ("5 fF", 5.0, ARCS, False),
                                         ("ripple stage", 0.5, ARCS[1:], True)):
        delays = adder_delays(folder / f"kept_{label.split()[0]}", corner, options, kept["leak"]["fingers"],
                              history, load_ff, arcs, ripple, bbg=kept["bbg"])
        full.append((label, delays))
    table = report(ratios, stack_delays, points, kept, full, history, wide_ratios)
    temporary = folder / "table.md.tmp"
    temporary.write_text(table)
    temporary.replace(folder / "table.md")
    print(table, end="")

if __name__ == "__main__":
    sys.exit(main())
