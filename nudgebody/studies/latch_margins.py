"""Write and hold margins of the register-file latch nb_latch_1, and its lowest supply."""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise import setup
from ..kit import KitError
from ..spice.session import RAIL_MARGIN, Corner, SpiceError, check_operating_point, deck_header

ROOT = Path(__file__).resolve().parents[2]
CELL = "nb_latch_1"
LOAD = "nb_inv_1"
WRITE_DECK = ROOT / "benches" / "latch_write.sp"
VARIANT = ROOT / "tests" / "cases" / "nb_latch_unclocked.spice"
VARIANT_CELL = "nb_latch_unclocked"
FORWARD_IN, FEEDBACK_IN = "forward_in", "feedback_in"

# LIMITS
HOLD_SHARE = 0.10               # hold margin, share of the supply
# A half whose output moves less than this share of the supply across its sweep is a dead run. One
# that moves more but never reaches across the supply holds one state only, and its butterfly gives
# that lobe 0.
RESPONDS = 0.05

# COUNTS
SWEEP_STEPS = 1000              # DC steps of each half across the supply
LINES = 4000                    # 45 degree lines across the butterfly
TOP, STEP, FLOOR = 0.50, 0.01, 0.10     # supply sweep, V
PROCESSES = ("ss", "tt")
TEMP = 27
COMPARED = (0.30, 0.20)

SIMULATION_ERRORS = re.compile(
    r"^(?:Error(?!: measure).*|.*simulation\(s\) aborted.*|.*[Tt]imestep too small.*|"
    r".*[Tt]oo many iterations.*|.*doAnalyses.*)$", re.M)


class MarginError(RuntimeError):
    pass


# OPENING THE LOOP
def _base(net):
    # a piece of an RC-extracted net is NET__N
    return net.split("__")[0]


def open_loop(path, cell=CELL):
    """The subcircuit cell of the netlist at path as CELL_open, with the ports m and qb added and the
    gates of the forward inverter (gate m, channel on qb) on a new port forward_in, those of the
    feedback inverter (gate qb, channel on m) on feedback_in."""
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None

    lines = []
    for text in raw:
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.rstrip())

    body, ports, inside = [], None, False
    for text in lines:
        words = text.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(text)
    if ports is None:
        raise MarginError(f"{path}: no subcircuit {cell}")
    if inside:
        raise MarginError(f"{path}: subcircuit {cell} has no .ends")

    nets = set()
    groups = {"forward": set(), "feedback": set()}
    opened = []
    for text in body:
        words = text.split()
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "xXmM" and nodes and "fet" in nodes[-1].lower():
            if len(nodes) != 5:
                raise MarginError(f"{path}: cannot read the device line {text!r}")
            drain, gate, source = nodes[0], nodes[1], nodes[2]
            kind = "n" if "nfet" in nodes[4].lower() else "p"
            nets.update(_base(n) for n in nodes[:4])
            channel = {_base(drain), _base(source)}
            if _base(gate) == "m" and "qb" in channel:
                groups["forward"].add(kind)
                words[2] = FORWARD_IN
            elif _base(gate) == "qb" and "m" in channel:
                groups["feedback"].add(kind)
                words[2] = FEEDBACK_IN
            text = " ".join(words)
        opened.append(text)

    for net in ("m", "qb"):
        if net not in nets:
            raise MarginError(f"{path}: {cell} has no net {net}, so its storing loop cannot be opened")
    for name, gate, channel in (("forward", "m", "qb"), ("feedback", "qb", "m")):
        missing = {"n", "p"} - groups[name]
        if missing:
            kinds = " and ".join(sorted(f"{k}fet" for k in missing))
            raise MarginError(f"{path}: {cell} has no {kinds} of the {name} inverter (gate {gate}, channel on {channel})")
    if {FORWARD_IN, FEEDBACK_IN} & nets or {"m", "qb"} & set(ports):
        raise MarginError(f"{path}: {cell} already uses a port name of the opened loop")

    head = f".subckt {cell}_open {' '.join(ports)} m qb {FORWARD_IN} {FEEDBACK_IN}"
    return "\n".join([f"* {cell} with its storing loop opened at the inverter gates", head]
                     + opened + [f".ends {cell}_open"]) + "\n"


# SIMULATION
def simulate(folder, name, deck, commands, vdd):
    """Runs deck in ngspice, an operating point and then commands, and returns the log. An ngspice
    error or an operating point outside the rails fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    script = ["set num_threads=1", "op", f"echo @@op {name}", "print all", "echo @@opend"] + commands + ["quit"]
    try:
        done = subprocess.run(["ngspice", "-p", path.name], input="\n".join(script) + "\n", cwd=folder,
                              capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise MarginError("ngspice: not found on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = SIMULATION_ERRORS.findall(log)
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise MarginError(f"{path}: ngspice failed: {reason} (see {name}.log)")
    try:
        check_operating_point(log, name, vdd)
    except SpiceError as error:
        raise MarginError(f"{path}: {error}") from None
    return log


def header_file(folder, corner, options):
    """Our own header for a corner, standing in for the one signoff writes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    try:
        path.write_text(deck_header(corner, options))
    except KitError as error:
        raise MarginError(str(error)) from None
    return path


# BUTTERFLY
BUTTERFLY = """* {cell} hold butterfly, loop opened at the inverter gates
.include "{header}"
.include "{opened}"
vpwr vpwr 0 {vdd:.6g}
vgate gate 0 0
vd d 0 0
vforward forward 0 0
vfeedback feedback 0 0
xlatch d gate q vpwr 0 vpwr 0 m qb forward feedback {cell}_open
.end
"""
# One instance stores both values, D low for the stored 1 and then high for the stored 0, so that
# a mismatch sample is one latch. Two instances would each draw their own devices.
STORED = ("one", "zero")
FORWARD_FILES = {"one": "forward_one.txt", "zero": "forward_zero.txt"}
FEEDBACK_FILES = {"one": "feedback_one.txt", "zero": "feedback_zero.txt"}


def read_sweep(path, count, start, stop):
    """The count curves of a wrdata file of one DC sweep from start to stop, each as
    [(input, output)]."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    curves = [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MarginError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != 2 * count or not all(math.isfinite(v) for v in values):
            raise MarginError(f"{path}:{number}: expected {count} pairs of sweep and output, got {line.strip()!r}")
        if any(values[2 * k] != values[0] for k in range(count)):
            raise MarginError(f"{path}:{number}: the sweep columns differ")
        for k in range(count):
            curves[k].append((values[0], values[2 * k + 1]))
    points = curves[0]
    step = abs(stop - start) / SWEEP_STEPS
    if len(points) < SWEEP_STEPS // 2:
        raise MarginError(f"{path}: {len(points)} sweep points, expected about {SWEEP_STEPS}")
    if (abs(points[0][0] - start) > step / 2 or abs(points[-1][0] - stop) > step / 2
            or any(b[0] <= a[0] for a, b in zip(points, points[1:]))):
        raise MarginError(f"{path}: the sweep does not rise from {start:g} to {stop:g} V")
    return curves


def check_curve(path, label, curve, vdd):
    """Fails when a half leaves the rails or does not respond to its sweep."""
    for x, y in curve:
        if y < -RAIL_MARGIN or y > vdd + RAIL_MARGIN:
            raise MarginError(f"{path}: {label} is {y:.4g} V at {x:.4g} V in, outside the rails 0 to {vdd:g} V")
    first, last = curve[0][1], curve[-1][1]
    if first - last < RESPONDS * vdd:
        raise MarginError(f"{path}: {label} does not respond: {first:.4g} V at {curve[0][0]:.4g} V in, "
                          f"{last:.4g} V at {curve[-1][0]:.4g} V in")


def _interpolate(x, xs, ys):
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[k - 1], xs[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0)


def largest_squares(forward, feedback):
    """Sides in V of the largest squares in the two lobes of a butterfly, as (state m high, state m
    low). forward holds (m, qb) points of the forward half, feedback (qb, m) points of the feedback
    half, inputs rising. A lobe that has closed gives 0."""
    # On a 45 degree line m - qb = c, the two curves are one square side apart in m. c runs from
    # the m-low state to the m-high state, and the gap changes sign from - to + at the metastable point.
    forward_c = [m - qb for m, qb in forward]
    forward_m = [m for m, _ in forward]
    feedback_c = [m - qb for qb, m in reversed(feedback)]
    feedback_m = [m for _, m in reversed(feedback)]
    for name, values in (("forward", forward_c), ("feedback", feedback_c)):
        if any(b <= a for a, b in zip(values, values[1:])):
            raise MarginError(f"the {name} half rises somewhere as its input rises")
    low, high = max(forward_c[0], feedback_c[0]), min(forward_c[-1], feedback_c[-1])
    if high <= low:
        raise MarginError("the two halves of the butterfly share no 45 degree line")
    lines = [low + (high - low) * k / LINES for k in range(LINES + 1)]
    gaps = [_interpolate(c, feedback_c, feedback_m) - _interpolate(c, forward_c, forward_m) for c in lines]

    rising = [k for k in range(LINES) if gaps[k] < 0 <= gaps[k + 1]]
    if len(rising) > 1:
        raise MarginError(f"the butterfly has {len(rising)} metastable points")
    if rising:
        k = rising[0]
        return max(gaps[k + 1:]), max(-g for g in gaps[:k + 1])
    falling = [k for k in range(LINES) if gaps[k] > 0 >= gaps[k + 1]]
    if len(falling) != 1:
        raise MarginError(f"the halves of the butterfly cross {len(falling)} times")
    k = falling[0]
    if lines[k] > 0:
        return max(gaps[:k + 1]), 0.0
    return 0.0, max(-g for g in gaps[k + 1:])


@dataclass
class Hold:
    one: float                  # stored 1 with D low, V
    zero: float                 # stored 0 with D high, V
    lobes: dict                 # every lobe of both butterflies, V

    @property
    def margin(self):
        return min(self.one, self.zero)


def hold_met(margin, vdd):
    return margin >= HOLD_SHARE * vdd


def hold_from_sweeps(folder, vdd):
    """Hold margins from the sweep files of a butterfly run in folder."""
    folder = Path(folder)
    lobes = {}
    for stored in STORED:
        forward_path, feedback_path = folder / FORWARD_FILES[stored], folder / FEEDBACK_FILES[stored]
        forward = read_sweep(forward_path, 1, 0.0, vdd)[0]
        feedback = read_sweep(feedback_path, 1, 0.0, vdd)[0]
        check_curve(forward_path, f"qb of the stored-{stored} cell", forward, vdd)
        check_curve(feedback_path, f"m of the stored-{stored} cell", feedback, vdd)
        try:
            high, low = largest_squares(forward, feedback)
        except MarginError as error:
            raise MarginError(f"{feedback_path}: stored {stored}: {error}") from None
        lobes[stored] = {"one": high, "zero": low}
    return Hold(lobes["one"]["one"], lobes["zero"]["zero"], lobes)


def hold(netlist, header, folder, vdd, cell=CELL):
    """Hold margins of cell in netlist, with the loop opened and each half swept with its real load."""
    folder = Path(folder)
    opened = open_loop(netlist, cell)
    folder.mkdir(parents=True, exist_ok=True)
    opened_path = folder / f"{cell}_open.spice"
    opened_path.write_text(opened)
    for name in [*FORWARD_FILES.values(), *FEEDBACK_FILES.values()]:
        (folder / name).unlink(missing_ok=True)
    deck = BUTTERFLY.format(cell=cell, header=Path(header).resolve(), opened=opened_path.name, vdd=vdd)
    sweep = f"0 {vdd:.6g} {vdd / SWEEP_STEPS:.6g}"
    commands = []
    for stored, level in zip(STORED, (0.0, vdd)):
        commands += [f"alter vd dc = {level:.6g}",
                     f"dc vforward {sweep}", f"wrdata {FORWARD_FILES[stored]} v(qb)",
                     f"dc vfeedback {sweep}", f"wrdata {FEEDBACK_FILES[stored]} v(m)"]
    simulate(folder, "butterfly", deck, commands, vdd)
    return hold_from_sweeps(folder, vdd)


# WRITE
@dataclass
class Write:
    up_us: float | None         # None where Q never reached 90 % of its swing
    down_us: float | None
    written: bool

    @property
    def time_us(self):
        if self.up_us is None or self.down_us is None:
            return None
        return max(self.up_us, self.down_us)


def read_write(path):
    """The write figures that the write deck's measures printed in the log at path."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    found = {}
    for name, value in re.findall(r"^(write_up_us|write_down_us|written_up|written_down)\s*=\s*(\S+)", text, re.M):
        if name in found:
            raise MarginError(f"{path}: {name} is printed twice")
        if value == "failed":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise MarginError(f"{path}: {name} is {value!r}, not a number") from None
    times = {}
    for direction in ("up", "down"):
        written = found.get(f"written_{direction}")
        if written not in (0.0, 1.0):
            raise MarginError(f"{path}: written_{direction} is {written!r}, not 0 or 1")
        time = found.get(f"write_{direction}_us")
        if written and time is None:
            raise MarginError(f"{path}: Q of the {direction} write holds its new value with no write time")
        times[direction] = time
    return Write(times["up"], times["down"], bool(found["written_up"] and found["written_down"]))


def write(netlists, header, folder, vdd):
    """Write times and outcome of the write deck on the cells in netlists."""
    try:
        lines = WRITE_DECK.read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{WRITE_DECK}: {error.strerror}") from None
    includes = [f'.include "{Path(path).resolve()}"' for path in [header, *netlists]]
    deck = "\n".join(lines[:1] + includes + lines[1:]) + "\n"
    simulate(folder, "write", deck, ["run"], vdd)
    return read_write(Path(folder) / "write.log")


# SIGNOFF BENCH
def bench():
    """Prints the hold margins for signoff, at the corner and supply that its environment gives."""
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MarginError(f"{', '.join(missing)} not set; this bench runs under signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MarginError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    found = hold(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"], vdd)
    print(f"hold_one_mv = {found.one * 1e3:.4g}")
    print(f"hold_zero_mv = {found.zero * 1e3:.4g}")
    print(f"hold_mv = {found.margin * 1e3:.4g}")
    print(f"hold_pct = {found.margin / vdd * 100:.4g}")


# STUDIES
def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise MarginError(f"{path}: missing extracted netlist of {cell} (signoff extract)")
    return path


def point(process, vdd, netlist, cell, cells, folder, options):
    """Hold of cell in netlist, and the write deck on cells, at one process and supply."""
    corner = Corner(f"{process}_{TEMP:03d}C_{round(vdd * 1000):d}mV", process, vdd, TEMP)
    folder = Path(folder) / corner.name
    header = header_file(folder, corner, options)
    found = hold(netlist, header, folder / "hold", vdd, cell)
    written = write(cells, header, folder / "write", vdd)
    return found, written


def supply_sweep(options, folder):
    """Prints a row for each supply from TOP down to the first at which the write or the hold fails,
    and returns the lowest supply at which both held, for each process."""
    latch, load = extracted(CELL), extracted(LOAD)
    print("| process | supply (V) | hold (mV) | stored 1 / 0 (mV) | hold (% of supply) | write 0 to 1 (us) | "
          "write 1 to 0 (us) | met |")
    print("|---|---|---|---|---|---|---|---|")
    lowest = {}
    for process in PROCESSES:
        lowest[process] = None
        for k in range(round((TOP - FLOOR) / STEP) + 1):
            vdd = round(TOP - k * STEP, 3)
            found, written = point(process, vdd, latch, CELL, [latch, load], folder, options)
            met = hold_met(found.margin, vdd) and written.written
            print(f"| {process} | {vdd:.2f} | {found.margin * 1e3:.1f} | {found.one * 1e3:.1f} / {found.zero * 1e3:.1f} | "
                  f"{found.margin / vdd * 100:.1f} | "
                  f"{_us(written.up_us)} | {_us(written.down_us)} | {'yes' if met else 'no'} |", flush=True)
            if not met:
                break
            lowest[process] = vdd
        else:
            print(f"{process}: both still hold at {FLOOR:.2f} V, the end of the sweep")
    return lowest


def _us(value):
    return "not written" if value is None else f"{value:.1f}"


def compare(options, folder):
    """The clocked-feedback latch against the unclocked variant, both from their schematics, at SS."""
    folder = Path(folder)
    clocked = ROOT / "cells" / CELL / f"{CELL}.spice"
    load = ROOT / "cells" / LOAD / f"{LOAD}.spice"
    if not VARIANT.is_file():
        raise MarginError(f"{VARIANT}: missing")
    # The write deck instantiates nb_latch_1, so the variant is wrapped under that name.
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "unclocked_as_nb_latch_1.spice"
    wrapper.write_text(f"* {VARIANT_CELL} in the place of {CELL}\n.include \"{VARIANT}\"\n"
                       f".subckt {CELL} D GATE Q VPWR VGND VPB VNB\n"
                       f"xvariant D GATE Q VPWR VGND VPB VNB {VARIANT_CELL}\n.ends {CELL}\n")
    print("| latch | supply (V) | hold (mV) | hold stored 1 / 0 (mV) | write 0 to 1 (us) | write 1 to 0 (us) | written |")
    print("|---|---|---|---|---|---|---|")
    for vdd in COMPARED:
        for name, netlist, cell, latch in (("clocked feedback", clocked, CELL, clocked),
                                           ("unclocked feedback", VARIANT, VARIANT_CELL, wrapper)):
            found, written = point("ss", vdd, netlist, cell, [latch, load], folder / cell, options)
            print(f"| {name} | {vdd:.2f} | {found.margin * 1e3:.1f} | {found.one * 1e3:.1f} / {found.zero * 1e3:.1f} | "
                  f"{_us(written.up_us)} | {_us(written.down_us)} | {'yes' if written.written else 'no'} |", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", nargs="?", default="sweep", choices=["sweep", "hold", "compare"])
    args = parser.parse_args(argv)
    try:
        if args.task == "hold":
            bench()
            return 0
        options = setup.spice_options()
        folder = ROOT / "build" / "study" / "latch_margins"
        if args.task == "compare":
            compare(options, folder / "compare")
            return 0
        lowest = supply_sweep(options, folder / "sweep")
        for process in PROCESSES:
            found = "none" if lowest[process] is None else f"{lowest[process]:.2f} V"
            print(f"lowest supply at {process}, {TEMP} C: {found}")
        return 0
    except (MarginError, setup.SetupError) as error:
        print(f"latch_margins: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
