"""The figures of benches/hold_rise.sp on ideal waveforms in ngspice, without the cells."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "hold_rise.sp"
VDD = 0.3
FO4 = 13.7e-6
TEDGE = 400e-6 + FO4
CLK_N_FALL = 11e-6   # after the edge
SLEW = 2e-6

CASES = [(direction, operand, carry) for direction in ("rise", "fall") for operand in (0, 1) for carry in (0, 1)]


def name(case):
    direction, operand, carry = case
    return f"{direction}_a{operand}_cin{carry}"


def old_sum(case):
    direction, operand, carry = case
    return (direction == "fall") ^ operand ^ carry


def step(net, start, end, at):
    return (f"v{net} {net} 0 pwl(0 {start * VDD} {TEDGE + at} {start * VDD} "
            f"{TEDGE + at + SLEW} {end * VDD})\n")


def figures(tmp_path, sums, ends):
    """Run the deck's timing and figures on ideal nets: sums maps a case to the time of its sum edge
    after the clk edge (None holds the old sum), ends maps it to its master Q level in VDD."""
    text = DECK.read_text()
    timing = "".join(line + "\n" for line in text.splitlines() if line.startswith(".param"))
    measures = text[text.index("* FIGURES"):]

    deck = f"* hold_rise figures\n.param vdd={VDD}\n{timing}"
    deck += f"vport port 0 pwl(0 0 {TEDGE} 0 {TEDGE + FO4 / 20} {VDD})\n"
    deck += step("clk_n", 1, 0, CLK_N_FALL - SLEW / 2)
    for case in CASES:
        old = old_sum(case)
        at = sums.get(case)
        if at is None:
            deck += f"vsum_{name(case)} sum_{name(case)} 0 {old * VDD}\n"
        else:
            deck += step(f"sum_{name(case)}", old, 1 - old, at - SLEW / 2)
        deck += f"vq_{name(case)} q_{name(case)} 0 {ends.get(case, old) * VDD}\n"
    deck += f".tran {FO4 / 100} {TEDGE + 13 * FO4} 0 {FO4 / 5}\n" + measures

    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {"failed": re.findall(r"^(\w+)\s*=\s*failed", run.stdout, re.M)}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M):
        try:
            values[key] = float(value)
        except ValueError:
            pass
    return values


def test_every_case_at_its_old_value_is_kept(tmp_path):
    values = figures(tmp_path, {case: 20e-6 for case in CASES}, {})
    assert values["kept"] == 1
    assert values["margin_us"] == pytest.approx(9.0, abs=0.05)
    assert values["clk_n_us"] == pytest.approx(CLK_N_FALL * 1e6 - FO4 / 40 * 1e6, abs=0.05)


@pytest.mark.parametrize("case", CASES, ids=name)
def test_a_case_at_its_new_value_is_lost(tmp_path, case):
    values = figures(tmp_path, {each: 20e-6 for each in CASES}, {case: 1 - old_sum(case)})
    assert values["kept"] == 0
    assert values[f"kept_{name(case)}"] == 0
    assert sum(values[f"kept_{name(each)}"] for each in CASES) == 7


@pytest.mark.parametrize("old, inside, outside", [(0, 0.099, 0.101), (1, 0.901, 0.899)])
def test_kept_just_inside_and_past_ten_percent(tmp_path, old, inside, outside):
    case = next(case for case in CASES if old_sum(case) == old)
    sums = {each: 20e-6 for each in CASES}
    assert figures(tmp_path / "inside", sums, {case: inside})["kept"] == 1
    assert figures(tmp_path / "outside", sums, {case: outside})["kept"] == 0


@pytest.mark.parametrize("early", [CASES[0], CASES[-1]], ids=name)
def test_margin_is_the_least_case(tmp_path, early):
    sums = {case: 20e-6 for case in CASES}
    sums[early] = 8e-6
    values = figures(tmp_path, sums, {})
    assert values["margin_us"] == pytest.approx(-3.0, abs=0.05)
    assert values[f"margin_{name(early)}_us"] == pytest.approx(-3.0, abs=0.05)


# ngspice still prints a number for margin_us here, so the run must be voided by the failed measure,
# which signoff does, and kept must fail on its own
def test_a_sum_that_never_switches_fails(tmp_path):
    sums = {case: 20e-6 for case in CASES}
    sums[CASES[3]] = None
    values = figures(tmp_path, sums, {})
    assert f"race_{name(CASES[3])}" not in values
    assert f"margin_{name(CASES[3])}_us" in values["failed"]
    assert values[f"kept_{name(CASES[3])}"] == 0
    assert values["kept"] == 0
