"""FO4 delay of nb_inv_1: one inverter driving four, each from the extracted netlist."""

from pathlib import Path

from ..spice.session import Job, Session

NETLIST = """.include "{netlist}"
.param r = 1n t1 = 1n t2 = 2n
vdd vdd 0 {{vdd}}
vin in 0 pwl(0 0 {{t1}} 0 {{t1+r}} {{vdd}} {{t2}} {{vdd}} {{t2+r}} 0)
x0 in a vdd 0 vdd 0 nb_inv_1
x1 a b vdd 0 vdd 0 nb_inv_1
x2 b c vdd 0 vdd 0 nb_inv_1
x3 b d1 vdd 0 vdd 0 nb_inv_1
x4 b d2 vdd 0 vdd 0 nb_inv_1
x5 b d3 vdd 0 vdd 0 nb_inv_1
x6 c e0 vdd 0 vdd 0 nb_inv_1
x7 c e1 vdd 0 vdd 0 nb_inv_1
x8 c e2 vdd 0 vdd 0 nb_inv_1
x9 c e3 vdd 0 vdd 0 nb_inv_1
"""


def measure(root, corner, folder, guess_ns):
    """FO4 rise and fall of stage b, and their mean, in ns. guess_ns only sizes the time window."""
    netlist = Path(root).resolve() / "build" / "extracted" / "nb_inv_1.spice"
    ramp = guess_ns * 1e-9
    t1, t2 = ramp, ramp + 40 * guess_ns * 1e-9
    stop = t2 + 40 * guess_ns * 1e-9
    half = corner.vdd / 2
    job = Job("fo4", {"r": ramp, "t1": t1, "t2": t2}, f"tran {stop / 4000:.4g} {stop:.4g} 0 {guess_ns * 1e-10:.4g}", [
        ("rise", f"tran {{key}} trig v(a) val={half} fall=1 td={t1} targ v(b) val={half} rise=1 td={t1}"),
        ("fall", f"tran {{key}} trig v(a) val={half} rise=1 td={t2} targ v(b) val={half} fall=1 td={t2}"),
    ])
    with Session(folder, corner, NETLIST.format(netlist=netlist)) as session:
        result = session.run([job])["fo4"]
    rise, fall = result["rise"] * 1e9, result["fall"] * 1e9
    return {"rise_ns": rise, "fall_ns": fall, "fo4_ns": (rise + fall) / 2}
