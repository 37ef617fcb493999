import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from nudgebody import junctions
from nudgebody.characterise import cells as cell_info
from nudgebody.characterise import setup
from nudgebody.characterise.fixture import netlist
from nudgebody.spice.session import Session
from nudgebody.studies import body_swing as swing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "body_swing_inverter.spice"
ADDER = "nb_fa_glbb_1"
needs_build = pytest.mark.usefixtures("built")


# SWEEP

def test_sweep_runs_from_0v2_to_0v5_in_steps_of_50_mv():
    points = swing.sweep()
    assert [p.name for p in points[:7]] == ["tt_027C_0v20", "tt_027C_0v25", "tt_027C_0v30", "tt_027C_0v35",
                                            "tt_027C_0v40", "tt_027C_0v45", "tt_027C_0v50"]
    assert [p.vdd for p in points[7:]] == [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    assert {(p.process, p.temp) for p in points[7:]} == {("ss", 27.0)}


# BODY NETWORKS

def test_bbg_and_its_loads_are_found():
    found = swing.networks(INVERTER, "nb_bbg_inv")
    network = found["vb_y"]
    assert network.driver == "Y"
    assert sorted(d.name for d in network.followers) == ["XBN", "XBP"]
    assert sorted(d.name for d in network.loads) == ["XN", "XP"]
    assert network.terminals() == ["A", "VGND", "VPWR", "Y"]


@needs_build
def test_adder_has_four_bbgs_on_their_gate_outputs():
    found = swing.networks(ROOT / "build/annotated" / f"{ADDER}.spice", ADDER)
    assert {net: n.driver for net, n in found.items()} == {"vb_carry": "cob", "vb_cout": "COUT",
                                                          "vb_sout": "SUM", "vb_sum": "sb"}
    assert [len(found[net].loads) for net in ("vb_carry", "vb_sum", "vb_cout", "vb_sout")] == [10, 14, 2, 2]


def test_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(swing.SwingError, match="absent.spice"):
        swing.networks(tmp_path / "absent.spice", "nb_bbg_inv")


@pytest.mark.parametrize("old, new, words", [
    ("XP Y A VPWR vb_y sky130_fd_pr__pfet_01v8", "XP Y A VPWR vb_y", "garbled.spice:4: cannot read a transistor"),
    (".ends nb_bbg_inv", "", "garbled.spice: .subckt nb_bbg_inv has no .ends"),
    ("XBP VGND Y vb_y", "XBP VGND A vb_y", "vb_y has 2 followers on 2 gate nets"),
    ("XBP VGND Y vb_y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "", "vb_y has 1 followers"),
    (".subckt nb_bbg_inv", ".subckt nb_other", "garbled.spice: 0 .subckt nb_bbg_inv"),
])
def test_garbled_netlist_fails_naming_it(tmp_path, old, new, words):
    path = tmp_path / "garbled.spice"
    text = INVERTER.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(swing.SwingError, match=words):
        swing.networks(path, "nb_bbg_inv")


@needs_build
def test_garbled_annotated_netlist_stops_the_study_naming_it(tmp_path):
    for name in swing.CELLS:
        (tmp_path / "cells" / name).mkdir(parents=True)
        for suffix in (".v", ".lef"):
            shutil.copy(ROOT / "cells" / name / f"{name}{suffix}", tmp_path / "cells" / name)
    (tmp_path / "build/annotated").mkdir(parents=True)
    text = (ROOT / "build/annotated" / f"{ADDER}.spice").read_text()
    (tmp_path / "build/annotated" / f"{ADDER}.spice").write_text(text.replace(" sky130_fd_pr__nfet_01v8_lvt ad", " ad", 1))
    with pytest.raises(swing.SwingError, match=rf"{tmp_path}/build/annotated/{ADDER}.spice:\d+: cannot read"):
        swing.study(swing.sweep(("tt",), (500,)), root=tmp_path, work=tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_body_net_without_a_load_fails(tmp_path):
    path = tmp_path / "unloaded.spice"
    path.write_text(INVERTER.read_text().replace("VGND vb_y sky130_fd_pr__nfet", "VGND VGND sky130_fd_pr__nfet")
                    .replace("VPWR vb_y sky130_fd_pr__pfet", "VPWR VPWR sky130_fd_pr__pfet"))
    with pytest.raises(swing.SwingError, match="unloaded.spice: no transistor of nb_bbg_inv has its bulk on vb_y"):
        swing.networks(path, "nb_bbg_inv")


def test_deck_pins_every_net_but_the_body():
    network = swing.networks(INVERTER, "nb_bbg_inv")["vb_y"]
    loaded = swing.deck(network, "c")
    assert "vc_a c_a 0 0" in loaded and "vc_y c_y 0 0" in loaded
    assert "xc_XN c_y c_a 0 c_body sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15" in loaded
    assert "xc_XBN c_vpwr c_y c_bbg 0 sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15" in loaded
    assert "vc_sense c_bbg c_body 0" in loaded
    bare = swing.deck(network, "b", loaded=False)
    assert not any(line.startswith(("xb_XN", "xb_XP", "vb_a")) for line in bare)
    assert sum(line.startswith("xb_") for line in bare) == 2
    assert "xb_XBP 0 b_y b_body b_vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in bare


# PICKING LEVELS

@pytest.mark.parametrize("level, expected, off", [(0.0299, 0, False), (0.0301, 0, True), (0.2701, 1, False),
                                                  (0.2699, 1, True), (0.3, 0, True), (0.0, 1, True)])
def test_level_just_past_a_tenth_of_the_supply_is_off_its_rail(level, expected, off):
    assert swing.off_rail(level, expected, 0.3) == off


class Inverter:
    name, outputs = "nb_case", ["Y"]

    def evaluate(self, output, state):
        return 1 - state["A"]


@pytest.mark.parametrize("low, high, fails", [(0.0299, 0.2701, None), (0.0301, 0.2701, "A=1: Y at 0.0301 V"),
                                              (0.0299, 0.2699, "A=0: Y at 0.2699 V")])
def test_output_off_its_truth_table_is_a_cell_that_does_not_switch(low, high, fails):
    levels = [({"A": 0}, {"Y": high}), ({"A": 1}, {"Y": low})]
    if fails:
        with pytest.raises(swing.SwingError, match=f"case {fails}, not within 10% of the supply"):
            swing.check_outputs(Inverter(), levels, 0.3, "case")
    else:
        swing.check_outputs(Inverter(), levels, 0.3, "case")


@pytest.mark.parametrize("level, expected", [(0.1499, 0), (0.15, 1)])
def test_driver_is_taken_against_half_the_supply(level, expected):
    assert swing.side(level, 0.3) == expected


def test_weak_drivers_are_listed_with_their_state():
    network = swing.networks(INVERTER, "nb_bbg_inv")
    levels = [({"A": 0}, {"Y": 0.2701}), ({"A": 1}, {"Y": 0.0301})]
    rails = swing.drivers(network, levels, 0.3)
    assert rails == [{"Y": 1}, {"Y": 0}]
    assert swing.weak_drivers(network, levels, rails, 0.3) == [("A=1", "Y", 0.0301)]


@pytest.mark.parametrize("first, second", [(0.20, 0.18), (0.18, 0.20)])
def test_high_level_is_the_least_with_the_driver_high(first, second):
    high, _ = swing.worst([("s0", 1, first), ("s1", 1, second), ("s2", 0, 0.05)], "case")
    assert high == (0.18, "s0" if first == 0.18 else "s1")


@pytest.mark.parametrize("first, second", [(0.05, 0.07), (0.07, 0.05)])
def test_low_level_is_the_greatest_with_the_driver_low(first, second):
    _, low = swing.worst([("s0", 0, first), ("s1", 0, second), ("s2", 1, 0.2)], "case")
    assert low == (0.07, "s0" if first == 0.07 else "s1")


@pytest.mark.parametrize("driver, words", [(1, "never low"), (0, "never high")])
def test_driver_that_never_reaches_one_rail_fails(driver, words):
    with pytest.raises(swing.SwingError, match=f"case: the driver is {words}"):
        swing.worst([("s0", driver, 0.1), ("s1", driver, 0.12)], "case")


@pytest.mark.parametrize("difference, agreed", [(0.00149, True), (0.00151, False), (-0.00151, False)])
def test_loaded_bbg_agrees_within_half_a_percent_of_the_supply(difference, agreed):
    assert swing.agrees(0.1, 0.1 + difference, 0.3) == agreed


def test_factor_of_two_is_caught():
    assert not swing.agrees(0.05, 0.1, 0.5)


@pytest.mark.parametrize("first, second", [(0.1, 0.102), (0.102, 0.1)])
def test_cross_check_fails_on_any_state_that_misses(first, second):
    crossed = [({"A": 0}, {"vb": (0.1, first, 0.2, 0.0)}), ({"A": 1}, {"vb": (0.1, second, 0.2, 0.0)})]
    with pytest.raises(swing.SwingError, match=f"case vb at A={0 if first == 0.102 else 1}: .* 0.102 V against 0.1 V"):
        swing.check_cross(crossed, 0.3, "case")
    swing.check_cross([({"A": 0}, {"vb": (0.1, 0.1014, 0.2, 0.0)})], 0.3, "case")


@pytest.mark.parametrize("first, second", [(0.101, 0.104), (0.104, 0.101)])
def test_cross_summary_keeps_the_greatest_difference_and_the_ratio_range(first, second):
    crossed = [("s0", {"vb": (0.1, first, 0.05, 1e-12 if first < second else -3e-12)}),
               ("s1", {"vb": (0.1, second, 0.2, -3e-12 if first < second else 1e-12)})]
    difference, low, high, current = swing.cross_summary(crossed)["vb"]
    assert difference == pytest.approx(0.004)
    assert (low, high) == pytest.approx((0.5, 2.0))
    assert current == pytest.approx(3e-12)


# WELL JUNCTIONS

VALUES = {"js": 1e-17, "jsw": 5e-18, "n": 1.0, "eg": 1.17, "xti": 3.0, "tref": 27.0}


def test_hand_current_saturates_at_its_reference_temperature():
    assert swing.hand_current(VALUES, 10.0, 4.0, 1.0, 27.0) == pytest.approx(1.2e-16, rel=1e-9)
    assert swing.hand_current(VALUES, 10.0, 4.0, 0.0, 27.0) == 0.0


def test_hand_current_falls_below_its_reference_temperature():
    # 3 K below the reference, exp(-eg/k (1/T - 1/Tref)) (T/Tref)^xti is 0.62
    cooler = swing.hand_current(dict(VALUES, tref=30.0), 10.0, 4.0, 1.0, 27.0)
    assert cooler / 1.2e-16 == pytest.approx(0.6206, rel=1e-3)


class Wells:
    island_area, island_perimeter, well_area, well_perimeter = 10.0, 4.0, 2.0, 6.0


@pytest.mark.parametrize("first, second", [(-1e-16, -3e-16), (-3e-16, -1e-16)])
def test_junction_rows_keep_the_greatest_current(first, second):
    taken = [({"A": 0}, {"vb": (0.2, {"island": first})}), ({"A": 1}, {"vb": (0.1, {"island": second})})]
    levels = [({"A": 0}, {"vb": 0.2001}), ({"A": 1}, {"vb": 0.1})]
    cards = {"island": VALUES}
    row = swing.junction_rows(taken, levels, {"vb": Wells()}, cards, 0.5, 27.0)["vb"]
    assert row["island"][0] == -3e-16
    assert row["island"][2] == ("A=0" if first == -3e-16 else "A=1")
    assert row["shift"] == pytest.approx(1e-4)


@pytest.mark.parametrize("share, fails", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
def test_junction_current_just_past_a_tenth_from_hand_fails(share, fails):
    rows = {"vb": {"shift": 0.0, "island": (-share * 2e-16, 2e-16, "A=0")}}
    if fails:
        with pytest.raises(swing.SwingError, match="case vb: island junction current"):
            swing.check_junctions(rows, "case")
    else:
        swing.check_junctions(rows, "case")


def test_netlist_without_junction_diodes_fails_naming_it():
    with pytest.raises(swing.SwingError, match="body_swing_inverter.spice: no junction diode"):
        swing.diode_instances(INVERTER)


# FO4 GUESS

@pytest.mark.parametrize("measured, runs", [(1.99, 1), (2.01, 2), (0.501, 1), (0.499, 2)])
def test_fo4_far_from_its_guess_is_measured_again(monkeypatch, measured, runs):
    where = swing.corner("tt", 300)
    guesses = []

    def measure(root, corner, folder, guess, options):
        guesses.append(guess)
        return {"fo4_ns": guess * measured if len(guesses) == 1 else guess}

    monkeypatch.setattr(swing.fo4, "measure", measure)
    inputs = swing.Inputs(ROOT, ROOT, "", {}, {}, {})
    swing.fo4_ns(inputs, where, ROOT)
    assert len(guesses) == runs
    assert guesses[0] == pytest.approx(swing.GUESS_NS["tt"])


def test_fo4_still_off_after_its_runs_fails(monkeypatch):
    monkeypatch.setattr(swing.fo4, "measure", lambda root, corner, folder, guess, options: {"fo4_ns": guess * 3})
    with pytest.raises(swing.SwingError, match="ss_027C_0v20: FO4 .* after 2 runs"):
        swing.fo4_ns(swing.Inputs(ROOT, ROOT, "", {}, {}, {}), swing.corner("ss", 200), ROOT)


# TABLES

def test_cell_that_does_not_switch_is_a_row_with_its_reason():
    row = {"dc_high": (0.2, "A=0"), "dc_low": (0.05, "A=1"), "period_high": (0.18, "A rising"),
           "period_low": (0.07, "A falling"), "cross_v": 1e-6, "bare_ratio": (0.5, 1.5), "bare_swing": 0.3,
           "network_current": 2e-12}
    common = {"fo4_ns": 1.0, "period_ns": 80.0, "slew_ns": 1.0, "wall_s": 1.0}
    switching = dict(common, corner="ss_027C_0v25", process="ss", vdd=0.25,
                     cells={name: {"switches": True, "nets": {"vb": row}} for name in swing.CELLS})
    point = dict(common, corner="ss_027C_0v20", process="ss", vdd=0.2,
                 cells={name: {"switches": False, "reason": "cob at 0.1 V", "levels": []} for name in swing.CELLS})

    class Out:
        text = ""

        def write(self, text):
            self.text += text

    out = Out()
    swing.print_tables([point, switching], out)
    assert "| ss | vb | does not switch | 0.200 / 0.050 |" in out.text
    assert "| ss | vb | does not switch | 0.180 / 0.070 |" in out.text
    assert "does not switch: cob at 0.1 V" in out.text
    assert "| ss_027C_0v20 | no cell switches | |" in out.text
    assert "| ss_027C_0v25 | 0.001 | 0.50 to 1.50 | 2.00 to 2.00 |" in out.text


# SIMULATIONS AT TT 0.5 V

@pytest.fixture(scope="module")
def adder():
    where = swing.corner("tt", 500)
    cell = cell_info.load(ROOT, ADDER)
    return where, cell, swing.networks(cell.netlist, ADDER)


@pytest.fixture(scope="module")
def adder_levels(adder, tmp_path_factory):
    where, cell, found = adder
    folder = tmp_path_factory.mktemp("adder")
    with Session(folder, where, netlist([cell], swing.LOAD_FF), setup.spice_options()) as session:
        return swing.dc_levels(session, cell, found, where.vdd)


@needs_build
def test_loaded_bbg_meets_the_whole_cell_and_a_bare_one_does_not(adder, adder_levels, tmp_path):
    where, cell, found = adder
    with Session(tmp_path, where, swing.cross_netlist(cell, found), setup.spice_options()) as session:
        crossed = swing.cross_levels(session, cell, found, adder_levels)
    rails = swing.drivers(found, adder_levels, where.vdd)
    missed = set()
    for (state, entry), sides in zip(crossed, rails):
        for net, (whole, loaded, bare, current) in entry.items():
            assert swing.agrees(whole, loaded, where.vdd), f"{net} at {state}: {loaded} V against {whole} V"
            if not swing.agrees(whole, bare, where.vdd):
                missed.add(net)
            # the NMOS follower feeds a high body and the PMOS follower drains a low one
            assert (current > 0) == (sides[found[net].driver] == 1), f"{net} at {state}: {current} A"
    # the bare BBG is no check, so the limit must tell it apart on every net
    assert missed == set(found)


@needs_build
def test_junction_current_at_0v5_meets_the_hand_value(adder, adder_levels, tmp_path):
    where, cell, found = adder
    gds = ROOT / "build/gds" / f"{ADDER}.gds"
    target = tmp_path / f"{ADDER}_diode.spice"
    wells = junctions.annotate(ROOT / "build/extracted" / f"{ADDER}.spice", gds, junctions.record_path(gds),
                               target, form="diode")
    diodes = swing.diode_instances(target)
    diode_cell = replace(cell, netlist=target)
    with Session(tmp_path / "run", where, netlist([diode_cell], swing.LOAD_FF), setup.spice_options()) as session:
        taken = swing.junction_levels(session, diode_cell, diodes, where.vdd)
    rows = swing.junction_rows(taken, adder_levels, wells, swing.card_currents("tt"), where.vdd, where.temp)
    swing.check_junctions(rows, "adder")
    # the island of vb_sum leaks about 0.23 fA at 0.21 V of reverse bias
    assert -rows["vb_sum"]["island"][0] == pytest.approx(0.23e-15, rel=0.2)
    assert max(row["shift"] for row in rows.values()) < 1e-4


@needs_build
def test_body_follows_part_of_its_swing_in_one_period(adder, adder_levels, tmp_path):
    where, cell, found = adder
    rails = swing.drivers(found, adder_levels, where.vdd)
    start = next(k for k, (state, _) in enumerate(adder_levels) if state == {"A": 0, "B": 0, "CIN": 0})
    after = next(k for k, (state, _) in enumerate(adder_levels) if state == {"A": 1, "B": 0, "CIN": 0})
    # A rising from 000 turns SUM on and sb off, so vb_sout rises and vb_sum falls
    assert (start, "A", after, ["vb_sout", "vb_sum"]) in swing.edges(cell, found, adder_levels, rails)
    rises = {"vb_sout": True, "vb_sum": False}
    job = swing.period_job("edge", cell, found, adder_levels[start][0], "A", list(rises), rises, where.vdd,
                           200e-9, 13.5e-6)
    with Session(tmp_path, where, netlist([cell], swing.LOAD_FF), setup.spice_options()) as session:
        found_levels = session.run([job])["edge"]
    for net, rising in rises.items():
        before, target = adder_levels[start][1][net], adder_levels[after][1][net]
        share = (found_levels[f"v_{net}"] - before) / (target - before)
        assert (target > before) == rising
        assert 0.3 < share < 0.95, f"{net} moved {share:.0%} of its swing"
