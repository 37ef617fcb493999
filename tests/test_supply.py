from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.characterise.cells import Cell, CellError
from nudgebody.spice.session import Corner, SpiceError
from nudgebody.studies import supply

ROOT = Path(__file__).resolve().parent.parent
KIT_NETLIST = ROOT / supply.KIT_NETLISTS / f"{supply.KIT_CELL}.spice"
needs_build = pytest.mark.usefixtures("built")


@pytest.fixture
def kit_adder():
    if not KIT_NETLIST.exists():
        pytest.fail(f"{KIT_NETLIST}: missing, run make extract first")


def inverter():
    return Cell("nokit_inv", ["A", "Y", "VPWR", "VGND"], ["A"], ["Y"], trees={"Y": ("!", "A")})


def or_gate():
    return Cell("nokit_or2", ["A", "B", "Y", "VPWR", "VGND"], ["A", "B"], ["Y"], trees={"Y": ("|", "A", "B")})


# CORNERS

def test_sweep_corners_are_named_by_process_and_supply():
    corners = supply.sweep_corners()
    assert len(corners) == 14
    assert [c.name for c in corners[:2]] == ["tt_027C_0v20", "tt_027C_0v25"]
    assert corners[-1] == Corner("ss_027C_0v50", "ss", 0.5, 27.0)


# TRUTH TABLE: 10 % of 0.3 V is 30 mV

@pytest.mark.parametrize("offset, switches", [(0.0299, True), (0.0301, False)])
def test_high_level_just_inside_and_just_past_the_limit(offset, switches):
    rows = [({"A": 0}, {"Y": 0.3 - offset}), ({"A": 1}, {"Y": 0.0})]
    assert (supply.does_not_switch(inverter(), rows, 0.3) is None) == switches


@pytest.mark.parametrize("offset, switches", [(0.0299, True), (0.0301, False)])
def test_low_level_just_inside_and_just_past_the_limit(offset, switches):
    rows = [({"A": 0}, {"Y": 0.3}), ({"A": 1}, {"Y": offset})]
    assert (supply.does_not_switch(inverter(), rows, 0.3) is None) == switches


def test_a_cell_that_does_not_switch_gives_its_levels():
    rows = [({"A": 0}, {"Y": 0.00125}), ({"A": 1}, {"Y": 0.0012})]
    text = supply.does_not_switch(inverter(), rows, 0.2)
    assert text.startswith("does not switch: 1 of 2 levels past 10% of 0.2 V, worst Y 1.2 mV at A=0")
    assert "Y high levels from 1.2 mV, low levels up to 1.2 mV" in text


@pytest.mark.parametrize("order", [0, 1])
def test_worst_miss_and_level_spans_in_both_orders(order):
    rows = [({"A": 0, "B": 0}, {"Y": 0.01}), ({"A": 0, "B": 1}, {"Y": 0.2}),
            ({"A": 1, "B": 0}, {"Y": 0.15}), ({"A": 1, "B": 1}, {"Y": 0.29})]
    rows = rows if order == 0 else rows[::-1]
    text = supply.does_not_switch(or_gate(), rows, 0.3)
    assert "2 of 4 levels" in text and "worst Y 150.0 mV at A=1 B=0" in text
    assert supply.level_spans(or_gate(), rows) == {"Y": (0.15, 0.01)}


# FO4

CORNER = Corner("tt_027C_0v50", "tt", 0.5, 27.0)


def fake_fo4(result_ns, calls, shortest_ns=0.0):
    def measure(root, corner, folder, guess_ns, options):
        calls.append(guess_ns)
        if guess_ns < shortest_ns:
            raise SpiceError("chain output n6 is 0.3 V: the window is too short")
        return {"fo4_ns": result_ns}
    return measure


@pytest.mark.parametrize("guess, runs", [(500.0, 1), (499.0, 2), (2000.0, 1), (2001.0, 2)])
def test_fo4_is_measured_again_when_its_guess_is_more_than_twice_off(tmp_path, guess, runs):
    calls = []
    assert supply.corner_fo4(tmp_path, CORNER, "", fake_fo4(1000.0, calls), guess) == 1000.0
    assert calls == [guess, 1000.0][:runs]


def test_fo4_with_too_short_a_window_is_measured_with_four_times_the_guess(tmp_path):
    calls = []
    assert supply.corner_fo4(tmp_path, CORNER, "", fake_fo4(300.0, calls, shortest_ns=100.0), 50.0) == 300.0
    assert calls == [50.0, 200.0]


def test_fo4_that_never_settles_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="tt_027C_0v50: no FO4 after 4 runs"):
        supply.corner_fo4(tmp_path, CORNER, "", fake_fo4(1.0, [], shortest_ns=1e9), 50.0)


# PERIOD

@pytest.mark.parametrize("order", [0, 1])
def test_slowest_arc_in_both_orders(order):
    pairs = [("A-SUM", 3e-6), ("CIN-COUT", 5e-6)]
    assert supply.slowest(dict(pairs if order == 0 else pairs[::-1])) == 5e-6
    assert supply.slowest(dict(pairs + [("B-SUM", None)])) is None


@pytest.mark.parametrize("slowest, multiple", [(39.999e-6, 1), (40.001e-6, 2), (79.999e-6, 2), (80.001e-6, 4)])
def test_period_is_doubled_until_the_slowest_arc_fits_half_of_it(slowest, multiple):
    period, found = supply.energy_period(1e-6, slowest)
    assert found == multiple and period == pytest.approx(80e-6 * multiple)


@pytest.mark.parametrize("offset, late", [(0.0299, []), (0.0301, [(2, "Y")])])
def test_output_late_at_a_period_end(offset, late):
    sequence = [{"A": 1}, {"A": 0}]
    values = {"s1_y": 0.0, "s2_y": 0.3 - offset}
    assert supply.late_outputs(inverter(), sequence, values, 0.3) == late


@pytest.mark.parametrize("history, expected", [(1095768.0, 1090000), (400000.0, 400000), (13517.4, 13500)])
def test_history_is_rounded_down_to_three_digits(history, expected):
    assert supply.rounded(history) == pytest.approx(expected)


@pytest.mark.parametrize("history", [1095768.0, 13517.4, 400000.0, 9876543.2])
def test_delay_measure_starts_before_the_input_crossing(history):
    """At ss_027C_0v30 an 80 FO4 history of 1095768 ns wrote the measure's start 0.3 ns past the
    end of the 0.83 ns ramp, and the delay had no value."""
    cell = inverter()
    job = supply.transition_job("d", [cell], supply.Edge(cell, "A", 0, {}), CORNER, 0.5, {"Y": 1.2}, 1.2,
                                supply.rounded(history), 50, [("delay", "Y", False)])
    start = float(job.measures[0][1].split("td=")[1].split()[0])
    assert start < job.times["t2"] + job.times["ramp"] / 2


def test_end_probe_lies_inside_a_stop_rounded_down():
    """The kit's adder at tt_027C_0v25: a stop of 0.015640915 s is written as 0.0156409."""
    cell = inverter()
    job = supply.transition_job("d", [cell], supply.Edge(cell, "A", 0, {}), CORNER, 0.5, {"Y": 1.2}, 1.2,
                                7820000.0, 200, [], window_ns=7820914.0)
    assert job.analysis.split()[2] == "0.0156409"
    probe = supply.probe_end(job, cell, "Y").measures[0]
    assert probe[0] == "level" and float(probe[1].split("at=")[1]) < 0.0156409


class StoppingSession:
    """Stops every run whose cap is coarser than finest steps, as ngspice does on a step too small."""

    def __init__(self, finest, error="no value for level"):
        self.finest, self.error, self.steps = finest, error, []

    def run(self, jobs):
        steps = jobs[0].params["steps"]
        self.steps.append(steps)
        if steps < self.finest:
            raise SpiceError(f"job {jobs[0].name}: {self.error} (ngspice: Error: &level: no such variable.)")
        return {jobs[0].name: {"level": 0.1}}


def stopping_job(steps):
    return supply.Job("d0", params={"steps": steps}, measures=[("level", ""), ("delay_y", "")])


@pytest.mark.parametrize("finest, used", [(200, [200]), (20000, [200, 20000])])
def test_a_run_that_stops_early_is_made_once_more_with_a_finer_cap(finest, used):
    session = StoppingSession(finest)
    assert supply.to_the_end(session, stopping_job, 200) == ({"level": 0.1}, used[-1])
    assert session.steps == used


def test_a_run_that_stops_with_the_finer_cap_fails():
    session = StoppingSession(10 ** 9)
    with pytest.raises(SpiceError, match="no value for level"):
        supply.to_the_end(session, stopping_job, 200)
    assert session.steps == [200, 20000]


def test_another_missing_value_is_not_run_again():
    session = StoppingSession(10 ** 9, error="no value for delay_y")
    with pytest.raises(SpiceError, match="delay_y"):
        supply.to_the_end(session, stopping_job, 200)
    assert session.steps == [200]


# VECTORS

def test_vectors_are_fixed_by_their_seed():
    first = supply.vectors(["A", "B", "CIN"], 0.2, 50)
    assert first == supply.vectors(["A", "B", "CIN"], 0.2, 50) and len(first) == 51
    assert len({tuple(v.values()) for v in supply.vectors(["A", "B"], 0.0, 20)}) == 1
    toggled = supply.vectors(["A"], 1.0, 4)
    assert [v["A"] for v in toggled] == [toggled[0]["A"] ^ (k % 2) for k in range(5)]


def test_each_input_changes_over_a_ramp_at_its_period():
    sequence = [{"A": 0}, {"A": 1}, {"A": 1}, {"A": 0}]
    assert supply.drives(inverter(), sequence, 10.0, 1.0) == {
        ("nokit_inv", "A"): [(0.0, 0), (10.0, 0), (11.0, 1), (30.0, 1), (31.0, 0)]}
    assert supply.rises(inverter(), sequence) == {"Y": 1}


# HAND CHECKS

SUBCIRCUIT = """.subckt nokit_buf A Y VPWR VGND
X1 n A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X2 n A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X3 Y n VGND VGND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=2
X4 Y n VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
C1 Y VGND 1f
C2 n A 0.5e-15
.ends
"""


def test_switched_capacitance_by_hand(tmp_path):
    """Y: 1 fF of load, 1 fF of wiring and 5 um of diffusion; n: 0.5 fF of wiring, 5 um of gate and
    1.5 um of diffusion; at 1 fF/um that is 14 fF."""
    path = tmp_path / "nokit_buf.spice"
    path.write_text(SUBCIRCUIT)
    nets = supply.switched_nets(path, "nokit_buf", ["Y"])
    assert nets == {"Y": {"Y": [1e-15, 0.0, 5.0], "n": [0.5e-15, 5.0, 1.5]}}
    assert supply.hand_capacitance(nets, 1e-15, 1e-15)["Y"] == pytest.approx(14e-15)


@pytest.mark.parametrize("line, message", [("C1 Y VGND 1x", "nokit_buf.spice:6: cannot read"),
                                           ("C1 Y VGND", "nokit_buf.spice:6: garbled capacitor")])
def test_garbled_capacitor_names_its_line(tmp_path, line, message):
    path = tmp_path / "nokit_buf.spice"
    path.write_text(SUBCIRCUIT.replace("C1 Y VGND 1f", line))
    with pytest.raises(supply.SupplyError, match=message):
        supply.switched_nets(path, "nokit_buf", ["Y"])


def test_missing_netlist_of_the_hand_check_names_its_file(tmp_path):
    with pytest.raises(supply.SupplyError, match="missing.spice"):
        supply.switched_nets(tmp_path / "missing.spice", "nokit_buf", ["Y"])
    path = tmp_path / "nokit_buf.spice"
    path.write_text(SUBCIRCUIT)
    with pytest.raises(supply.SupplyError, match="no device of nokit_buf drives Z"):
        supply.switched_nets(path, "nokit_buf", ["Z"])


def test_missing_liberty_names_its_file(tmp_path):
    with pytest.raises(supply.SupplyError, match="nudgebody__nokit_027C_0v50.lib"):
        supply.gate_capacitance("nokit_027C_0v50", tmp_path)


def test_gate_capacitance_from_the_committed_liberty():
    """nb_inv_1's A is 2.35953 fF at TT 0.5 V over 1.17 + 0.42 um of gate."""
    assert supply.gate_capacitance("tt_027C_0v50") == pytest.approx(2.35953e-15 / 1.59)


@pytest.mark.parametrize("ratio, fits", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_hand_check_limit(ratio, fits):
    assert supply.within(ratio) == fits


def test_fit_needs_two_activities():
    assert supply.fit([(1.0, 3.0), (2.0, 5.0), (3.0, 7.0)]) == pytest.approx((2.0, 1.0))
    with pytest.raises(supply.SupplyError):
        supply.fit([(1.0, 3.0), (1.0, 5.0)])


# NETLISTS

def test_missing_kit_netlist_names_its_file(tmp_path):
    with pytest.raises(CellError, match=f"{supply.KIT_CELL}.spice"):
        supply.kit_cell(tmp_path)


def test_garbled_kit_netlist_names_its_file(tmp_path):
    path = tmp_path / supply.KIT_NETLISTS / f"{supply.KIT_CELL}.spice"
    path.parent.mkdir(parents=True)
    path.write_text("* cut short\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
    with pytest.raises(CellError, match=f"{path}: no .subckt {supply.KIT_CELL}"):
        supply.kit_cell(tmp_path)


def test_missing_adder_netlist_names_its_file(tmp_path):
    with pytest.raises(CellError, match="build/annotated/nb_fa_zbb_1.spice"):
        supply.adder(tmp_path, "nb_fa_zbb_1")


@pytest.mark.usefixtures("kit_adder")
def test_kit_adder_from_its_extracted_netlist_and_the_kit_views():
    cell = supply.kit_cell(ROOT)
    assert cell.inputs == ["A", "B", "CIN"] and cell.outputs == ["COUT", "SUM"]
    assert cell.area == pytest.approx(7.36 * 2.72)
    for state in cell.states():
        total = sum(state.values())
        assert (cell.evaluate("COUT", state), cell.evaluate("SUM", state)) == (total // 2, total % 2)


# SIMULATIONS

@needs_build
@pytest.mark.usefixtures("kit_adder")
def test_kit_adder_at_ss_0v20_switches_only_with_the_projects_gmin(tmp_path):
    """The design review saw fa_1's SUM at 1.25 mV of 0.2 V at SS; the kit's own gmin of 1e-12 S
    swamps its off currents there, and the project's 1e-18 S does not."""
    corner = supply.sweep_corners(("ss",), [0.2])[0]
    cell = supply.adder(ROOT, supply.KIT_CELL)
    _, rows, _ = supply.dc_states(tmp_path / "project", corner, setup.spice_options(), cell)
    assert supply.does_not_switch(cell, rows, corner.vdd) is None
    _, rows, _ = supply.dc_states(tmp_path / "kit", corner, "gmin=1e-12", cell)
    text = supply.does_not_switch(cell, rows, corner.vdd)
    assert text.startswith("does not switch: 16 of 16 levels past 10% of 0.2 V") and "SUM high levels from" in text


@needs_build
def test_energy_against_c_v_squared_and_leakage_times_the_period(tmp_path):
    """nb_fa_zbb_1 at TT 0.5 V, at 13.5 us, 80 of the 169 ns FO4 of the supply run: the energy
    line's slope against the hand C V squared per output rise, and the held run against its state's
    leakage times the period, each within 30 %; twice the capacitance or twice the period is caught."""
    corner = supply.sweep_corners(("tt",), [0.5])[0]
    cell = supply.adder(ROOT, "nb_fa_zbb_1")
    options = setup.spice_options()
    _, rows, leakages = supply.dc_states(tmp_path / "dc", corner, options, cell)
    runs = {activity: supply.energy_run(tmp_path / f"e{activity:g}", corner, options, cell, activity, 13.5e-6, 1,
                                        count=24, warmup=2) for activity in (0.0, 0.1, 0.3)}
    held = runs[0.0]
    leakage = dict((supply.state_text(state), value) for (state, _), value in zip(rows, leakages))
    capacitance = supply.hand_capacitance(supply.switched_nets(cell.netlist, cell.name, cell.outputs),
                                          supply.gate_capacitance(corner.name), 1.2e-15)
    results = [runs[0.1], runs[0.3]]
    slope, leak = supply.hand_check(results, held, leakage[supply.state_text(held["held"])], capacitance, corner.vdd)
    print(f"measured over hand slope {slope:.3f}, held over leakage x period {leak:.3f}")
    assert supply.within(slope) and supply.within(leak)
    doubled = {output: 2 * value for output, value in capacitance.items()}
    slope, _ = supply.hand_check(results, held, leakage[supply.state_text(held["held"])], doubled, corner.vdd)
    assert not supply.within(slope)
    _, leak = supply.hand_check(results, dict(held, period=2 * held["period"]),
                                leakage[supply.state_text(held["held"])], capacitance, corner.vdd)
    assert not supply.within(leak)
