import re
import shutil
import subprocess

import pytest

from nudgebody.spice.models import library
from nudgebody.studies import agreement
from nudgebody.studies.agreement import AgreementError, Case, Path_, Result
from nudgebody.studies.routed import RoutedError, levels, read_netlist, read_spef

ROOT = agreement.ROOT
CASES = ROOT / "tests" / "cases" / "agreement"
CHAIN = {"chain3": Path_("chain3", "x[0]", "cout")}
CORNER = "tt_027C_0v50"


def chain_vector(a, x):
    ports = {f"a[{bit}]": (a >> bit) & 1 for bit in range(3)}
    ports.update({f"x[{bit}]": (x >> bit) & 1 for bit in range(3)})
    return ports, {}


RISING = Case("rising", "chain3", chain_vector(0, 0), chain_vector(7, 1))


@pytest.fixture
def results(tmp_path):
    """The three-stage chain as the routed block's netlist and SPEF."""
    folder = tmp_path / "results"
    folder.mkdir()
    shutil.copy(CASES / "chain3.v", folder / "6_final.v")
    shutil.copy(CASES / "chain3.spef", folder / "6_final.spef")
    return folder


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def cells():
    return agreement.load_cells(ROOT, ["nb_fa_glbb_1", "nb_tie_1"])


# SPEF
def test_spef_nets_and_grounded_coupling():
    nets = read_spef(CASES / "chain3.spef")
    assert sorted(nets) == ["carry1", "carry2", "cout", "sum[0]", "sum[1]", "sum[2]", "x[0]"]
    assert nets["x[0]"].pins == ["x[0]", "bit0:B"]
    assert nets["x[0]"].caps == [("x[0]", 0.001), ("bit0:B", 0.002), ("bit0:B", 0.001)]
    assert nets["carry1"].resistors == [("bit0:COUT", "carry1:1", 40.0), ("carry1:1", "bit1:CIN", 60.0)]


def test_spef_missing(tmp_path):
    with pytest.raises(RoutedError, match=re.escape(str(tmp_path / "none.spef"))):
        read_spef(tmp_path / "none.spef")


@pytest.mark.parametrize("old, new, message", [
    ("2 *4:1 0.001", "2 *4:1 0.00x1", r"chain3.spef:\d+: cannot read"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 FF", "C_UNIT is 1 FF"),
    ("*D_NET *5 0.006", "*D_NET *5 0.007", "add up to 0.006"),
    ("*I *3:CIN I", "*I *9:CIN I", r"\*9:CIN is not in the name map"),
    ("*SPEF", "SPEF", "no \\*SPEF header"),
    ("*D_NET cout 0.003", "cout 0.003", r"chain3.spef:\d+: cannot read"),
])
def test_spef_garbled(tmp_path, old, new, message):
    path = tmp_path / "chain3.spef"
    shutil.copy(CASES / "chain3.spef", path)
    garble(path, old, new)
    with pytest.raises(RoutedError, match=message):
        read_spef(path)


# NETLIST AND LEVELS
def test_netlist_and_levels():
    netlist = read_netlist(CASES / "chain3.v", "acc16")
    assert netlist.inputs == ["a[0]", "a[1]", "a[2]", "x[0]", "x[1]", "x[2]"]
    assert netlist.instances["bit1"].pins == {"A": "a[1]", "B": "x[1]", "CIN": "carry1", "COUT": "carry2",
                                              "SUM": "sum[1]"}
    found = levels(netlist, cells(), *chain_vector(7, 1))
    assert (found["carry1"], found["carry2"], found["cout"]) == (1, 1, 1)
    assert (found["sum[0]"], found["sum[1]"], found["sum[2]"]) == (0, 0, 0)


def test_netlist_garbled(tmp_path):
    path = tmp_path / "chain3.v"
    shutil.copy(CASES / "chain3.v", path)
    garble(path, ".SUM(sum[1]));", ".SUM(sum[1]) garbage);")
    with pytest.raises(RoutedError, match=re.escape(str(path))):
        read_netlist(path, "acc16")


def test_levels_need_every_input():
    netlist = read_netlist(CASES / "chain3.v", "acc16")
    ports, stored = chain_vector(7, 1)
    del ports["x[2]"]
    with pytest.raises(RoutedError, match=r"x\[2\]"):
        levels(netlist, cells(), ports, stored)


# INPUTS OF THE STUDY
def test_missing_spef_fails(results, tmp_path):
    (results / "6_final.spef").unlink()
    corner = {c.name: c for c in agreement.setup.corners()}[CORNER]
    with pytest.raises(AgreementError, match="6_final.spef: SPEF is missing"):
        agreement.plans(corner, [RISING], tmp_path / "work", results, ROOT, CHAIN)


def test_garbled_spef_fails(results, tmp_path):
    garble(results / "6_final.spef", "1 *2:COUT 0.002", "1 *2:COUT 0.0q2")
    corner = {c.name: c for c in agreement.setup.corners()}[CORNER]
    with pytest.raises(RoutedError, match=r"6_final.spef:\d+: cannot read"):
        agreement.plans(corner, [RISING], tmp_path / "work", results, ROOT, CHAIN)


def test_path_that_does_not_switch_fails(results, tmp_path):
    still = Case("still", "chain3", chain_vector(0, 0), chain_vector(6, 0))
    corner = {c.name: c for c in agreement.setup.corners()}[CORNER]
    with pytest.raises(AgreementError, match=r"the end cout does not switch \(at 0 before and after\)"):
        agreement.plans(corner, [still], tmp_path / "work", results, ROOT, CHAIN)


def test_node_that_does_not_switch_fails_with_levels():
    trace = [(0.0, 0.0), (1e-6, 0.0), (2e-6, 0.12), (3e-6, 0.12)]
    with pytest.raises(AgreementError, match="does not switch: 0.000 V at the launch and 0.120 V at the end"):
        agreement.switched(trace, 1, 0.3, 1e-6, 3e-6, "cout")


def test_node_that_ends_by_the_wrong_edge_fails():
    trace = [(0.0, 0.3), (1e-6, 0.3), (2e-6, 0.0), (2.5e-6, 0.3), (3e-6, 0.0), (4e-6, 0.0)]
    assert agreement.switched(trace, 0, 0.3, 1e-6, 4e-6, "cout") == pytest.approx(2.75e-6)
    with pytest.raises(AgreementError, match="must end at 0.3 V"):
        agreement.switched(trace, 1, 0.3, 1e-6, 4e-6, "cout")


def test_node_still_rippling_at_the_launch_is_timed_by_its_last_edge():
    trace = [(0.0, 0.0), (1e-6, 0.0), (2e-6, 0.3), (3e-6, 0.0), (4e-6, 0.0)]
    assert agreement.switched(trace, 0, 0.3, 1e-6, 4e-6, "cout") == pytest.approx(2.5e-6)


def test_sta_report_garbled(tmp_path):
    path = tmp_path / "sta.txt"
    path.write_text("path chain3_rising\npoint x[0] 0.0\npoint cout twelve\nend\n")
    with pytest.raises(AgreementError, match=r"sta.txt:3: cannot parse"):
        agreement.parse_sta(path)
    path.write_text("nopath chain3_rising\nend\n")
    with pytest.raises(AgreementError, match="finds no path for chain3_rising"):
        agreement.parse_sta(path)
    path.write_text("path chain3_rising\npoint x[0] 0.0\npoint cout 12.0\n")
    with pytest.raises(AgreementError, match="without its end line"):
        agreement.parse_sta(path)


# CROSSINGS
def test_last_crossing_is_the_last():
    trace = [(0, 0.0), (1, 0.3), (2, 0.0), (3, 0.3)]
    assert agreement.last_crossing(trace, 0.15, 0) == (2.5, 1)
    assert agreement.last_crossing(trace[:3], 0.15, 0) == (1.5, 0)
    assert agreement.last_crossing(trace, 0.15, 3) is None
    assert agreement.last_crossing([(0, 0.0), (1, 0.1)], 0.15, 0) is None


# WORST PICKS
def chain_result(name, delays, directions=None):
    """A result whose stage k takes delays[k] ns from CIN to COUT."""
    points, time = [], 0.0
    for stage, delay in enumerate(delays):
        direction = 1 if directions is None else directions[stage]
        points.append((f"slices[{stage}].adder_glbb/CIN", time, direction))
        time += delay
        points.append((f"slices[{stage}].adder_glbb/COUT", time, direction))
    return Result(name, "glbb", "tt_027C_0v30", time, time, points)


@pytest.mark.parametrize("delays, stage", [([110, 130], 1), ([130, 110], 0)])
def test_excess_takes_the_slowest_stage(delays, stage):
    share, worst = agreement.excess(chain_result("late", delays), chain_result("reference", [100, 100]))
    assert worst == stage
    assert share == pytest.approx(0.3)


def test_excess_needs_the_same_edge():
    late = chain_result("late", [150, 120], [0, 1])
    assert agreement.excess(late, chain_result("reference", [100, 100])) == (pytest.approx(0.2), 1)


@pytest.mark.parametrize("alternating, period, case", [(120, 110, "alternating_falling"),
                                                       (110, 120, "period_rising")])
def test_derate_takes_the_larger_excess(alternating, period, case):
    results = [chain_result("falling", [100, 100]), chain_result("rising", [100, 100]),
               chain_result("alternating_falling", [100, alternating]), chain_result("period_rising", [period, 100]),
               chain_result("period_falling", [100, 100]), chain_result("review_rising", [100, 100])]
    value, name, _ = agreement.derate(results, "tt_027C_0v30")
    assert name == case
    assert value == pytest.approx(1.2)


def test_derate_never_below_one():
    results = [chain_result(name, [100, 100]) for name in ("falling", "rising")]
    results += [chain_result(name, [90, 90]) for name in agreement.DERATE_CASES]
    assert agreement.derate(results, "tt_027C_0v30")[0] == 1.0


# HAND-WRITTEN DECK
def hand_delay_ns(tmp_path):
    library("tt")
    run = subprocess.run(["ngspice", "-b", str(CASES / "chain3.sp")], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^delay\s*=\s*(\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found.group(1)) * 1e9


def test_study_matches_the_hand_deck(results, tmp_path):
    found = agreement.study((CORNER,), work=tmp_path / "work", results=results, cases=[RISING], paths=CHAIN)
    assert len(found) == 1
    hand = hand_delay_ns(tmp_path)
    assert found[0].sim_ns == pytest.approx(hand, rel=0.02)
    assert found[0].sta_ns > 0


def test_waveforms_missing_or_garbled(tmp_path):
    with pytest.raises(AgreementError, match=re.escape(str(tmp_path / "traces.txt"))):
        agreement.read_traces(tmp_path / "traces.txt")
    path = tmp_path / "traces.txt"
    path.write_text("time v(n1) v(n2)\n0 0 0\n1e-6 0.1\n2e-6 0.3 0.3\n")
    with pytest.raises(AgreementError, match=r"traces.txt:3: 2 values where the header has 3"):
        agreement.read_traces(path)
    path.write_text("time v(n1)\n0 0\n1e-6 nan\n")
    with pytest.raises(AgreementError, match=r"traces.txt:3: cannot read"):
        agreement.read_traces(path)
