"""Delays of the strong cells against C V / 2I from their extracted devices."""

from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.characterise.cells import load
from nudgebody.characterise.fixture import Edge, netlist, transition_job
from nudgebody.spice.session import Corner, Job, Session

ROOT = Path(__file__).resolve().parent.parent
FAST = Corner("tt_027C_0v50", "tt", 0.5, 27)
LOAD_FF = 200.0
HISTORY_NS = 20000.0
SLEW_NS = 5.0                   # a ramp short against the delay, as the hand value assumes a step
NETLISTS = ROOT / "build/extracted"

pytestmark = pytest.mark.usefixtures("built")

# whole cells with input and output held, for the on currents at half swing
PROBES = """vinv4_in inv4_in 0 {vdd}
vinv4_out inv4_out 0 {three_quarters}
xinv4 inv4_in inv4_out vpwr 0 vpwr 0 nb_inv_4
vbuf_in buf_in 0 {vdd}
vbuf_out buf_out 0 {quarter}
xbuf buf_in buf_out vpwr 0 vpwr 0 nb_buf_8
vinv1_in inv1_in 0 {vdd}
vinv1_out inv1_out 0 {three_quarters}
xinv1 inv1_in inv1_out vpwr 0 vpwr 0 nb_inv_1
vpwr vpwr 0 {vdd}
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    cells = [load(ROOT, name, NETLISTS) for name in ("nb_inv_1", "nb_inv_4", "nb_buf_8")]
    _, inv4, buf8 = cells
    vdd = FAST.vdd
    probes = PROBES.format(vdd=vdd, quarter=0.25 * vdd, three_quarters=0.75 * vdd)
    jobs = [transition_job(name, cells, Edge(cell, "A", 0, {}), FAST, SLEW_NS, {cell.outputs[0]: LOAD_FF}, 0.5,
                           HISTORY_NS, 200, [("delay", cell.outputs[0], rises)])
            for name, cell, rises in (("inv4", inv4, False), ("buf8", buf8, True))]
    jobs.append(transition_job("cap", cells, Edge(inv4, "A", 0, {}), FAST, 25, {"Y": 0.5}, 0.5, HISTORY_NS, 200,
                               [("charge",)]))
    jobs.append(Job("i", analysis="op", measures=[(f"{name}_a", f"let abs(i(v{name}_out))")
                                                   for name in ("inv4", "buf", "inv1")]))
    folder = tmp_path_factory.mktemp("drive")
    with Session(folder, FAST, netlist(cells, 0.5) + probes, setup.spice_options()) as session:
        return session.run(jobs)


def test_inv_4_falling_delay_against_c_v_over_2i(measured):
    hand = LOAD_FF * 1e-15 * FAST.vdd / (2 * measured["i"]["inv4_a"])
    assert measured["inv4"]["delay_y"] == pytest.approx(hand, rel=0.3)


def test_buf_8_rising_delay_against_c_v_over_2i_of_both_stages(measured):
    # The first stage is two fingers of the nb_inv_1 NMOS driving the eight output fingers, whose
    # gates are twice the A pin of nb_inv_4.
    vdd = FAST.vdd
    inner_ff = 2 * abs(measured["cap"]["charge_pin"]) / vdd * 1e15
    first = inner_ff * 1e-15 * vdd / (2 * 2 * measured["i"]["inv1_a"])
    second = LOAD_FF * 1e-15 * vdd / (2 * measured["i"]["buf_a"])
    assert measured["buf8"]["delay_x"] == pytest.approx(first + second, rel=0.3)
    assert second > 2 * first
