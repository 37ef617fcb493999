"""ngspice runs of the measurement code against hand calculations, on the extracted inverter."""

from pathlib import Path

import pytest

from nudgebody.characterise import fixture, setup
from nudgebody.characterise.cells import load
from nudgebody.characterise.fixture import RAMP_SHARE, Edge, leakage_job, measured_edge, netlist, transition_job
from nudgebody.spice.session import Corner, Job, Session

ROOT = Path(__file__).resolve().parent.parent
FAST = Corner("tt_027C_0v50", "tt", 0.5, 27)
SLOW = Corner("tt_027C_0v30", "tt", 0.3, 27)
LOAD_FF = 200.0
HISTORY_NS = 20000.0

pytestmark = pytest.mark.usefixtures("built")

# the inverter's devices with the output held half way, for the currents of the hand calculation
PROBE = """vprobe_in probe_in 0 {in_level}
vprobe_out probe_out 0 {out_level}
xprobe probe_in probe_out nb_inv_1_vpwr 0 nb_inv_1_vpwr 0 nb_inv_1
"""


@pytest.fixture(scope="module")
def inverter():
    return load(ROOT, "nb_inv_1")


def run(corner, cell, folder, extra, jobs, options=None):
    with Session(folder, corner, netlist([cell], 0.5) + extra, options or setup.spice_options()) as session:
        return session.run(jobs)


def test_gmin_a_thousand_times_lower_moves_leakage_under_one_percent(inverter, tmp_path):
    values = {}
    for gmin in ("1e-18", "1e-21"):
        options = setup.spice_options().replace("gmin=1e-18", f"gmin={gmin}")
        jobs = [leakage_job(f"s{a}", [inverter], inverter, {"A": a}, SLOW) for a in (0, 1)]
        values[gmin] = run(SLOW, inverter, tmp_path / gmin, "", jobs, options)
    for state in ("s0", "s1"):
        before, after = values["1e-18"][state]["leakage_w"], values["1e-21"][state]["leakage_w"]
        assert abs(after - before) / before < 0.01


@pytest.mark.parametrize("before, device", [(0, "nmos"), (1, "pmos")])
def test_delay_against_c_v_over_i(inverter, tmp_path, before, device):
    vdd = FAST.vdd
    # output falls through vdd/2 on the NMOS with the input high, rises on the PMOS with it low
    in_level, out_level = (vdd, 0.75 * vdd) if device == "nmos" else (0, 0.25 * vdd)
    extra = PROBE.format(in_level=in_level, out_level=out_level)
    edge = Edge(inverter, "A", before, {})
    rises = before == 1
    jobs = [transition_job("d", [inverter], edge, FAST, 25, {"Y": LOAD_FF}, 0.5, HISTORY_NS, 200,
                           [("delay", "Y", rises)]),
            Job("i", analysis="op", measures=[("current", "let abs(i(vprobe_out))")])]
    found = run(FAST, inverter, tmp_path, extra, jobs)
    hand = LOAD_FF * 1e-15 * (vdd / 2) / found["i"]["current"]
    assert found["d"]["delay_y"] == pytest.approx(hand, rel=0.25)


def test_switching_energy_against_c_v_squared(inverter, tmp_path):
    vdd = FAST.vdd
    jobs = [transition_job(f"e{before}", [inverter], Edge(inverter, "A", before, {}), FAST, 25, {"Y": LOAD_FF},
                           0.5, HISTORY_NS, 200, [("energy",)]) for before in (0, 1)]
    found = run(FAST, inverter, tmp_path, "", jobs)
    c_v2 = LOAD_FF * 1e-15 * vdd * vdd
    rising = -found["e1"]["charge_vdd"] * vdd
    falling = -found["e0"]["charge_vdd"] * vdd
    assert rising == pytest.approx(c_v2, rel=0.15)
    assert falling < 0.2 * c_v2


# the slowest slew at the least load is the case that the breakpoints along the measured edge mend
@pytest.mark.parametrize("slew_ns, load_ff, before", [(2000, 5.0, 0), (32000, 0.5, 1)])
def test_step_cap_leaves_delay_and_slew(inverter, tmp_path, slew_ns, load_ff, before):
    edge = Edge(inverter, "A", before, {})
    rises = before == 1
    jobs = [transition_job(f"s{steps}", [inverter], edge, SLOW, slew_ns, {"Y": load_ff}, 0.5, 400000.0, steps,
                           [("delay", "Y", rises), ("slew", "Y", rises)]) for steps in (setup.WINDOW_STEPS, 1000)]
    found = run(SLOW, inverter, tmp_path, "", jobs)
    coarse, fine = found[f"s{setup.WINDOW_STEPS}"], found["s1000"]
    assert coarse["delay_y"] == pytest.approx(fine["delay_y"], rel=0.01)
    assert coarse["slew_y"] == pytest.approx(fine["slew_y"], rel=0.02)


# the breakpoints along the edge against two hundred under a cap of H/2000, at the slowest slew
@pytest.mark.parametrize("slew_ns, load_ff, before", [(32000, 0.5, 0), (32000, 0.5, 1), (750, 30.0, 1)])
def test_ramp_points_leave_delay_and_slew(inverter, tmp_path, monkeypatch, slew_ns, load_ff, before):
    edge = Edge(inverter, "A", before, {})
    rises = before == 1
    measures = [("delay", "Y", rises), ("slew", "Y", rises)]
    job = transition_job("coarse", [inverter], edge, SLOW, slew_ns, {"Y": load_ff}, 0.5, 400000.0,
                         setup.WINDOW_STEPS, measures)
    monkeypatch.setattr(fixture, "RAMP_POINTS", 200)
    reference = transition_job("fine", [inverter], edge, SLOW, slew_ns, {"Y": load_ff}, 0.5, 400000.0, 2000,
                               measures)
    found = run(SLOW, inverter, tmp_path, "", [job, reference])
    assert found["coarse"]["delay_y"] == pytest.approx(found["fine"]["delay_y"], rel=0.01)
    assert found["coarse"]["slew_y"] == pytest.approx(found["fine"]["slew_y"], rel=0.03)


@pytest.mark.parametrize("slew_ns", [25.0, 85000.0])
def test_measured_edge_holds_h_after_the_opposite_edge(inverter, slew_ns):
    """With after_ramp the opposite edge ends H before the measured one starts, so their 50 % points
    are H and one ramp apart; without it the two starts are H apart."""
    ramp = slew_ns / RAMP_SHARE * 1e-9
    spaced = transition_job("spaced", [inverter], Edge(inverter, "A", 0, {}), FAST, slew_ns, {"Y": LOAD_FF}, 0.5,
                            400000.0, 200, [], after_ramp=True)
    plain = transition_job("plain", [inverter], Edge(inverter, "A", 0, {}), FAST, slew_ns, {"Y": LOAD_FF}, 0.5,
                           400000.0, 200, [])
    assert spaced.times["t2"] - (spaced.times["t1"] + ramp) == pytest.approx(400000.0 * 1e-9)
    assert plain.times["t2"] - plain.times["t1"] == pytest.approx(400000.0 * 1e-9)
    assert spaced.times["t2"] == pytest.approx(measured_edge(slew_ns, 400000.0, after_ramp=True))
