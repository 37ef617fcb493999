"""Liberty entries of the GLBB adder, A to SUM in each side state, against a deck written by hand, outside the characteriser."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.characterise.cells import load
from nudgebody.characterise.fixture import Edge, netlist, transition_job
from nudgebody.kit import kit_file
from nudgebody.spice.session import Session

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build/annotated/nb_fa_glbb_1.spice"
LIBERTY = ROOT / "lib/nudgebody__tt_027C_0v30.lib"
POINT = (2, 2)                  # 5 us slew in the tt_027C_0v30 grid, 5 fF in the index of SUM


# hand deck's instances by the side state of their arc
STATES = {"delay_low": "!B&!CIN", "delay_high": "B&CIN", "delay_bc": "!B&CIN", "delay_cb": "B&!CIN"}


def table(liberty, cell, pin, output, kind, when):
    text = Path(liberty).read_text()
    body = re.search(rf"\n  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
    if not body:
        raise ValueError(f"{liberty}: no cell {cell}")
    pin_body = re.search(rf"\n    pin \({output}\) \{{(.*?)\n    \}}", body.group(1), re.S)
    for timing in re.findall(r"timing \(\) \{(.*?)\n      \}", pin_body.group(1), re.S):
        if f'related_pin : "{pin}"' in timing and f'when : "{when}";' in timing:
            values = re.search(rf"{kind} \(\w+\) \{{\s*values \((.*?)\);", timing, re.S).group(1)
            return [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    raise ValueError(f"{liberty}: no {pin} to {output} arc when {when} in {cell}")


def test_deck_by_hand_meets_the_table(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST}: missing, run make first")
    # the deck is drawn at 5 us and 5 fF, so the table must hold that point
    grid = setup.grids()["tt_027C_0v30"]
    assert (grid.slews_ns[POINT[0]], grid.loads("nb_fa_glbb_1", "SUM")[POINT[1]]) == (5000, 5)
    deck = (CASES / "glbb_a_to_sum.sp").read_text()
    deck = deck.replace("MODELS", str(kit_file("libs.tech", "combined", "sky130.lib.spice"))).replace("NETLIST", str(NETLIST))
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(delay_\w+) = ([0-9.eE+-]+)$", run.stdout, re.M))
    assert set(found) == {"delay_low", "delay_high", "delay_bc", "delay_cb"}, run.stdout[-2000:] + run.stderr[-2000:]
    for name, when in STATES.items():
        by_hand = float(found[name]) * 1e9
        entry = table(LIBERTY, "nb_fa_glbb_1", "A", "SUM", "cell_rise", when)[POINT[0]][POINT[1]]
        print(f"A to SUM rising when {when} at 5 us, 5 fF: deck by hand {by_hand:.1f} ns, Liberty {entry:.1f} ns")
        assert by_hand == pytest.approx(entry, rel=0.05), when


def test_settled_job_meets_the_hand_deck(tmp_path):
    """The characteriser's settled job, which starts from the operating point of its before state,
    against a deck written by hand that holds that state for 20 ms (CIN falling to COUT with A high
    and B low at 5 us and 5 fF). The job after H is 7 % slower, so an edge that keeps its history fails."""
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST}: missing, run make first")
    corner = {c.name: c for c in setup.corners()}["tt_027C_0v30"]
    cell = load(ROOT, "nb_fa_glbb_1")
    edge = Edge(cell, "CIN", 1, {"A": 1, "B": 0})
    loads = {"COUT": 5.0, "SUM": 0.5}
    history = setup.history_ns()
    jobs = [transition_job(name, [cell], edge, corner, 5000, loads, 0.5, history, setup.WINDOW_STEPS,
                           [("delay", "COUT", False)], after_ramp=True, settled=name == "settled")
            for name in ("settled", "after_h")]
    assert jobs[0].times["t2"] == pytest.approx(5e-6 / 0.6)
    assert "alter @vnb_fa_glbb_1_cin[pwl] = [ 0 0.3 " in "\n".join(jobs[0].alters)
    with Session(tmp_path / "session", corner, netlist([cell], 0.5), setup.spice_options()) as session:
        found = session.run(jobs)
    deck = (CASES / "glbb_carry_settled.sp").read_text()
    deck = deck.replace("MODELS", str(kit_file("libs.tech", "combined", "sky130.lib.spice"))).replace("NETLIST", str(NETLIST))
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    by_hand = re.search(r"^delay = ([0-9.eE+-]+)$", run.stdout, re.M)
    assert by_hand, run.stdout[-2000:] + run.stderr[-2000:]
    by_hand = float(by_hand.group(1))
    print(f"CIN to COUT falling: settled job {found['settled']['delay_cout'] * 1e9:.1f} ns, after H "
          f"{found['after_h']['delay_cout'] * 1e9:.1f} ns, deck by hand after 20 ms {by_hand * 1e9:.1f} ns")
    assert found["settled"]["delay_cout"] == pytest.approx(by_hand, rel=0.02)
    assert found["after_h"]["delay_cout"] != pytest.approx(by_hand, rel=0.02)
