"""FO4 delay of nb_inv_1 inside a chain in which every stage drives four copies of itself."""

from pathlib import Path

from ..spice.session import Job, Session, SpiceError

CELL = "nb_inv_1"
STAGES = 6              # chain stages 0 .. 5, between n0 (the ramp) and n6
MEASURED = 3            # n3 to n4
SIDES = 3               # side copies per chain stage, each driving FANOUT inverters
FANOUT = 4
WINDOW = 40             # each edge gets this many guesses of time to ripple through and settle
STEP = 0.1              # time step cap, in guesses
SETTLED = 0.1           # the chain output must be this share of VDD from its rail before the next edge
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


def netlist_path(root):
    return Path(root).resolve() / "build" / "extracted" / f"{CELL}.spice"


def chain(path):
    """The chain's netlist: parameters r (ramp, 0-100 %), t1 (rising edge of n0), t2 (falling)."""
    # Each side copy drives four inverters of its own, so that it loads its driver with the Miller
    # charge of a switching gate. Left free, the side copies made FO4 3 to 5 % longer.
    lines = [f".include \"{path}\"",
             ".param r = 1n t1 = 1n t2 = 2n",
             "vdd vdd 0 {vdd}",
             "vin n0 0 pwl(0 0 {t1} 0 {t1+r} {vdd} {t2} {vdd} {t2+r} 0)"]

    def inverter(name, a, y):
        lines.append(f"x{name} {a} {y} vdd 0 vdd 0 {CELL}")

    for k in range(STAGES):
        inverter(f"s{k}", f"n{k}", f"n{k + 1}")
        for j in range(SIDES):
            inverter(f"d{k}_{j}", f"n{k + 1}", f"d{k}_{j}")
            for m in range(FANOUT):
                inverter(f"e{k}_{j}_{m}", f"d{k}_{j}", f"e{k}_{j}_{m}")
    for m in range(FANOUT):
        inverter(f"t{m}", f"n{STAGES}", f"t{m}")
    return "\n".join(lines) + "\n"


def measure(root, corner, folder, guess_ns, options):
    """FO4 rise and fall of chain stage MEASURED, their mean, and the 20-80 % slew of its input at
    each edge, all in ns. guess_ns (about one FO4) only sizes the time window and the step cap;
    a window in which the chain output does not settle before the next edge fails."""
    path = netlist_path(root)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing extracted netlist of {CELL} (make extract)")
    vdd = corner.vdd
    guess = guess_ns * 1e-9
    ramp = guess
    t1 = guess
    t2 = t1 + WINDOW * guess
    stop = t2 + WINDOW * guess
    a, y, out = f"n{MEASURED}", f"n{MEASURED + 1}", f"n{STAGES}"
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    # n0 rises at t1, so n{MEASURED} falls there when MEASURED is odd
    first = "fall" if MEASURED % 2 else "rise"
    second = "rise" if first == "fall" else "fall"
    # output of the measured stage rising (its input falling) on the edge where its input falls
    at = {first: t1, second: t2}
    measures = [
        ("rise", f"tran {{key}} trig v({a}) val={half:.6g} fall=1 td={at['fall']:.6g} "
                 f"targ v({y}) val={half:.6g} rise=1 td={at['fall']:.6g}"),
        ("fall", f"tran {{key}} trig v({a}) val={half:.6g} rise=1 td={at['rise']:.6g} "
                 f"targ v({y}) val={half:.6g} fall=1 td={at['rise']:.6g}"),
        ("slew_in_fall", f"tran {{key}} trig v({a}) val={high:.6g} fall=1 td={at['fall']:.6g} "
                         f"targ v({a}) val={low:.6g} fall=1 td={at['fall']:.6g}"),
        ("slew_in_rise", f"tran {{key}} trig v({a}) val={low:.6g} rise=1 td={at['rise']:.6g} "
                         f"targ v({a}) val={high:.6g} rise=1 td={at['rise']:.6g}"),
        ("out_first", f"tran {{key}} find v({out}) at={t2:.6g}"),
        ("out_second", f"tran {{key}} find v({out}) at={stop:.6g}"),
    ]
    job = Job("fo4", {"r": ramp, "t1": t1, "t2": t2},
              f"tran {stop / 4000:.6g} {stop:.6g} 0 {STEP * guess:.6g}", measures)
    try:
        with Session(folder, corner, chain(path), options) as session:
            result = session.run([job])["fo4"]
    except SpiceError as error:
        raise SpiceError(f"{corner.name}: FO4 chain with a window of {WINDOW * guess_ns:g} ns per edge "
                         f"(guess {guess_ns:g} ns): {error}") from None
    # n{STAGES} after the rising edge of n0: high when STAGES is even
    expected_first = vdd if STAGES % 2 == 0 else 0.0
    for key, when, expected in (("out_first", t2, expected_first), ("out_second", stop, vdd - expected_first)):
        if abs(result[key] - expected) > SETTLED * vdd:
            raise SpiceError(f"{corner.name}: chain output {out} is {result[key]:.4g} V at {when * 1e9:.6g} ns, "
                             f"more than {SETTLED:.0%} of VDD from {expected:g} V: the window of "
                             f"{WINDOW * guess_ns:g} ns per edge is too short for a guess of {guess_ns:g} ns")
    rise, fall = result["rise"] * 1e9, result["fall"] * 1e9
    return {"rise_ns": rise, "fall_ns": fall, "fo4_ns": (rise + fall) / 2,
            "slew_in_fall_ns": result["slew_in_fall"] * 1e9, "slew_in_rise_ns": result["slew_in_rise"] * 1e9}


# about one FO4 per corner, to size each window
GUESS_NS = {"tt_027C_0v30": 3000, "ss_027C_0v30": 12000, "tt_027C_0v50": 200}


def main():
    from ..characterise import setup

    root = setup.ROOT
    options = setup.spice_options()
    print("| corner | FO4 rise (ns) | FO4 fall (ns) | FO4 mean (ns) | input slew falling / rising (ns) |")
    print("|---|---|---|---|---|")
    for corner in setup.corners():
        if corner.name not in GUESS_NS:
            raise SystemExit(f"fo4: no guess of the FO4 of corner {corner.name} in GUESS_NS")
        guess = GUESS_NS[corner.name]
        folder = root / "build" / "study" / "fo4" / corner.name
        found = measure(root, corner, folder, guess, options)
        print(f"| {corner.name} | {found['rise_ns']:.4g} | {found['fall_ns']:.4g} | {found['fo4_ns']:.4g} | "
              f"{found['slew_in_fall_ns']:.4g} / {found['slew_in_rise_ns']:.4g} |", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
