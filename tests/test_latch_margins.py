"""Hold and write margins of nb_latch_1."""

import re
from pathlib import Path

import pytest

from nudgebody.characterise import setup
from nudgebody.spice.session import Corner
from nudgebody.studies import latch_margins
from nudgebody.studies.latch_margins import Hold, MarginError, hold_met, largest_squares

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted/nb_latch_1.spice"
SCHEMATIC = ROOT / "cells/nb_latch_1/nb_latch_1.spice"
V = 0.3
RAMP = 1e-5                     # V across which a hand-made half switches
TOLERANCE = 1e-4                # V


# HAND-MADE BUTTERFLIES
def _step(threshold):
    """(input, output) points of a half whose output falls from V to 0 just past threshold."""
    grid = [k * V / 3000 for k in range(3001)]
    inputs = sorted([x for x in grid if abs(x - threshold - RAMP / 2) > RAMP] + [threshold, threshold + RAMP])
    return [(x, V if x <= threshold else 0.0 if x >= threshold + RAMP else V * (1 - (x - threshold) / RAMP))
            for x in inputs]


@pytest.mark.parametrize("forward, feedback, one, zero", [
    (0.12, 0.14, 0.14, 0.12),   # lobe of m high the larger
    (0.17, 0.15, 0.13, 0.15),   # lobe of m low the larger
])
def test_squares_of_step_butterflies(forward, feedback, one, zero):
    # With steps at m = a and qb = b the lobes are rectangles, (V - a) by b and a by (V - b).
    found = largest_squares(_step(forward), _step(feedback))
    assert found[0] == pytest.approx(one, abs=TOLERANCE)
    assert found[1] == pytest.approx(zero, abs=TOLERANCE)


@pytest.mark.parametrize("side, met", [(0.0302, True), (0.0298, False)])
def test_square_just_inside_and_just_past_ten_percent(side, met):
    one, zero = largest_squares(_step(side), _step(0.14))
    assert zero == pytest.approx(side, abs=TOLERANCE / 10)
    assert one > zero
    assert hold_met(min(one, zero), V) is met


def test_closed_lobe_gives_zero():
    # A forward step at m = 0.1 against a feedback half of gain 0.5, m = 0.26 - qb / 2, leaves only
    # the m-high state. Its square sits on the step's foot, where 0.1 + s = 0.26 - s / 2.
    feedback = [(k * V / 3000, 0.26 - k * V / 6000) for k in range(3001)]
    one, zero = largest_squares(_step(0.1), feedback)
    assert zero == 0.0
    assert one == pytest.approx(0.16 / 1.5, abs=TOLERANCE)


@pytest.mark.parametrize("one, zero", [(0.05, 0.06), (0.06, 0.05)])
def test_hold_is_the_smaller_stored_value(one, zero):
    assert Hold(one, zero, {}).margin == 0.05


def test_rising_half_fails():
    rising = [(x, V - y) for x, y in _step(0.15)]
    with pytest.raises(MarginError, match="rises"):
        largest_squares(rising, _step(0.15))


# SWEEP FILES
def _write_sweeps(folder, forward, feedback):
    for stored in latch_margins.STORED:
        for name, curve in ((latch_margins.FORWARD_FILES[stored], forward),
                            (latch_margins.FEEDBACK_FILES[stored], feedback)):
            (folder / name).write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in curve))


def _sweep_curve(threshold):
    return [(x, y) for x, y in _step(threshold) if round(x / V * 1000, 6).is_integer()]


def test_hold_from_hand_made_sweeps(tmp_path):
    _write_sweeps(tmp_path, _sweep_curve(0.12), _sweep_curve(0.14))
    found = latch_margins.hold_from_sweeps(tmp_path, V)
    assert found.one == pytest.approx(0.14, abs=1e-3)
    assert found.zero == pytest.approx(0.12, abs=1e-3)


def test_missing_sweep_output_names_its_file(tmp_path):
    _write_sweeps(tmp_path, _sweep_curve(0.12), _sweep_curve(0.14))
    (tmp_path / latch_margins.FEEDBACK_FILES["zero"]).unlink()
    with pytest.raises(MarginError, match=re.escape(str(tmp_path / latch_margins.FEEDBACK_FILES["zero"]))):
        latch_margins.hold_from_sweeps(tmp_path, V)


@pytest.mark.parametrize("line", [" 1.5e-01  nan \n", " 1.5e-01  0.2  1.5e-01 \n", " 1.5e-01  0.2x \n",
                                  "Error: no such vector\n"])
def test_garbled_sweep_output_names_its_line(tmp_path, line):
    _write_sweeps(tmp_path, _sweep_curve(0.12), _sweep_curve(0.14))
    path = tmp_path / latch_margins.FORWARD_FILES["one"]
    rows = path.read_text().splitlines(keepends=True)
    rows[450] = line
    path.write_text("".join(rows))
    with pytest.raises(MarginError, match=re.escape(f"{path}:451")):
        latch_margins.hold_from_sweeps(tmp_path, V)


def test_cut_sweep_output_fails(tmp_path):
    _write_sweeps(tmp_path, _sweep_curve(0.12)[:700], _sweep_curve(0.14))
    with pytest.raises(MarginError, match="does not rise from 0 to 0.3 V"):
        latch_margins.hold_from_sweeps(tmp_path, V)


# a feedback half overwhelmed by the input gate's leakage, as in one mismatch sample of the cut latch
def test_half_that_does_not_switch_holds_one_state(tmp_path):
    flat = [(x, 0.7 * V + 0.2 * y) for x, y in _sweep_curve(0.14)]
    _write_sweeps(tmp_path, _sweep_curve(0.12), flat)
    found = latch_margins.hold_from_sweeps(tmp_path, V)
    assert found.margin == 0.0
    assert max(found.one, found.zero) > 0.1 * V


def test_half_that_does_not_respond_fails(tmp_path):
    flat = [(x, 0.5 * V + 0.04 * y) for x, y in _sweep_curve(0.14)]
    _write_sweeps(tmp_path, _sweep_curve(0.12), flat)
    with pytest.raises(MarginError, match="m of the stored-one cell does not respond"):
        latch_margins.hold_from_sweeps(tmp_path, V)


@pytest.mark.parametrize("swing, fails", [(0.051, False), (0.049, True)])
def test_response_limit(tmp_path, swing, fails):
    inputs = [k * V / 1000 for k in range(1001)]
    curve = [(x, V * (1 + swing) / 2 - swing * x) for x in inputs]
    if fails:
        with pytest.raises(MarginError, match="does not respond"):
            latch_margins.check_curve(tmp_path / "sweep.txt", "qb", curve, V)
    else:
        latch_margins.check_curve(tmp_path / "sweep.txt", "qb", curve, V)


@pytest.mark.parametrize("excess, fails", [(0.049, False), (0.051, True)])
def test_rail_limit(tmp_path, excess, fails):
    curve = _sweep_curve(0.15)
    curve[0] = (0.0, V + excess)
    if fails:
        with pytest.raises(MarginError, match=re.escape(f"{tmp_path / 'sweep.txt'}: qb is 0.351 V at 0 V in, outside")):
            latch_margins.check_curve(tmp_path / "sweep.txt", "qb", curve, V)
    else:
        latch_margins.check_curve(tmp_path / "sweep.txt", "qb", curve, V)


# OPENING THE LOOP
def test_schematic_opens_at_both_inverters():
    text = latch_margins.open_loop(SCHEMATIC)
    assert ".subckt nb_latch_1_open D GATE Q VPWR VGND VPB VNB m qb forward_in feedback_in" in text
    for line in ("XNF qb forward_in VGND", "XPF qb forward_in VPWR", "XNK2 m feedback_in nk", "XPK2 m feedback_in pk",
                 "XNO Q qb VGND", "XNT m GATE D"):
        assert line in text


@pytest.mark.parametrize("old, new, words", [
    (" qb ", " qx ", "has no net qb"),
    ("XPK2 m qb pk", "XPK2 m qx pk", "has no pfet of the feedback inverter"),
])
def test_netlist_without_the_loop_names_its_file(tmp_path, old, new, words):
    path = tmp_path / "nb_latch_1.spice"
    path.write_text(SCHEMATIC.read_text().replace(old, new))
    with pytest.raises(MarginError, match=re.escape(f"{path}: nb_latch_1 ") + ".*" + words):
        latch_margins.open_loop(path)


def test_missing_netlist_names_its_file(tmp_path):
    with pytest.raises(MarginError, match=re.escape(str(tmp_path / "missing.spice"))):
        latch_margins.open_loop(tmp_path / "missing.spice")


def test_bench_exits_non_zero_naming_the_netlist(tmp_path, monkeypatch, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.read_text().replace(" m ", " n "))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.3")
    assert latch_margins.main(["hold"]) == 1
    captured = capsys.readouterr()
    assert f"{path}: nb_latch_1 has no net m" in captured.err
    assert captured.out == ""
    assert not (tmp_path / "run").exists()


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(MarginError, match="ngspice failed"):
        latch_margins.hold(SCHEMATIC, tmp_path / "missing_header.spice", tmp_path / "run", V)


# WRITE LOG
WRITTEN = """write_up_us         =  4.54808e+01
write_down_us       =  4.20814e+01
written_up          =  1.00000e+00
written_down        =  1.00000e+00
"""
NOT_WRITTEN = """write_up_us         =   failed
write_down_us       =  4.20814e+01
written_up          =  0.00000e+00
written_down        =  1.00000e+00
"""


@pytest.mark.parametrize("up, down, slower", [(45.4808, 42.0814, 45.4808), (42.0814, 45.4808, 45.4808)])
def test_write_log_in_both_orders(tmp_path, up, down, slower):
    path = tmp_path / "write.log"
    path.write_text(WRITTEN.replace("4.54808e+01", "UP").replace("4.20814e+01", "DOWN")
                    .replace("UP", f"{up:e}").replace("DOWN", f"{down:e}"))
    found = latch_margins.read_write(path)
    assert found.written and found.time_us == pytest.approx(slower)


def test_write_log_not_written(tmp_path):
    path = tmp_path / "write.log"
    path.write_text(NOT_WRITTEN)
    found = latch_margins.read_write(path)
    assert not found.written and found.up_us is None and found.time_us is None


@pytest.mark.parametrize("text, words", [
    (WRITTEN.replace("written_down        =  1.00000e+00\n", ""), "written_down is None"),
    (WRITTEN.replace("write_up_us         =  4.54808e+01", "write_up_us = failed"), "holds its new value with no"),
    (WRITTEN.replace("4.20814e+01", "4.2x"), "not a number"),
])
def test_garbled_write_log_names_its_file(tmp_path, text, words):
    path = tmp_path / "write.log"
    path.write_text(text)
    with pytest.raises(MarginError, match=re.escape(str(path)) + ".*" + words):
        latch_margins.read_write(path)


# SECOND METHOD
# Each stored value has its own noise source, swept alone: in one sweep the jump of one cell at its
# flip dragged the other cell over with it. Both series sources of a cell follow that one source,
# so that they move together in opposite senses; for stored 1 the noise lowers the forward
# inverter's input and raises the feedback inverter's.
NOISE = """* nb_latch_1 hold with opposing noise sources in series with the inverter gates
.include "{header}"
.include "{opened}"
vpwr vpwr 0 {vdd}
vgate gate 0 0
vlow low 0 0
vhigh high 0 {vdd}
vnoise_one noise_one 0 0
vnoise_zero noise_zero 0 0
xone low gate q_one vpwr 0 vpwr 0 m_one qb_one f_one k_one nb_latch_1_open
eforward_one f_one m_one noise_one 0 -1
efeedback_one k_one qb_one noise_one 0 1
xzero high gate q_zero vpwr 0 vpwr 0 m_zero qb_zero f_zero k_zero nb_latch_1_open
eforward_zero f_zero m_zero noise_zero 0 1
efeedback_zero k_zero qb_zero noise_zero 0 -1
.end
"""
NOISE_STEPS = 5000


def _flips(curve, vdd, stored):
    """The noise at which m leaves the stored state, interpolated at half the supply."""
    # The sweep starts at minus half the supply, where the noise forces the stored state.
    if (curve[0][1] > vdd / 2) != stored:
        raise AssertionError(f"the sweep does not start in the stored-{stored} state")
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if (y1 > vdd / 2) != stored:
            return x0 + (x1 - x0) * (y0 - vdd / 2) / (y0 - y1)
    raise AssertionError(f"stored {stored} never flips up to {curve[-1][0]:g} V of noise")


@pytest.mark.parametrize("vdd", [0.3, 0.2])
def test_noise_sources_agree_with_the_butterfly(tmp_path, vdd):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED}: missing, run signoff extract")
    corner = Corner("ss_027C", "ss", vdd, 27)
    header = latch_margins.header_file(tmp_path, corner, setup.spice_options())
    butterfly = latch_margins.hold(EXTRACTED, header, tmp_path / "butterfly", vdd)

    folder = tmp_path / "noise"
    folder.mkdir()
    (folder / "opened.spice").write_text(latch_margins.open_loop(EXTRACTED))
    deck = NOISE.format(header=header, opened="opened.spice", vdd=vdd)
    sweep = f"{-vdd / 2:.6g} {vdd / 2:.6g} {vdd / NOISE_STEPS:.6g}"
    latch_margins.simulate(folder, "noise", deck, [f"dc vnoise_one {sweep}", "wrdata one.txt v(m_one)",
                                                   f"dc vnoise_zero {sweep}", "wrdata zero.txt v(m_zero)"], vdd)
    noise = {"one": _flips(latch_margins.read_sweep(folder / "one.txt", 1, -vdd / 2, vdd / 2)[0], vdd, True),
             "zero": _flips(latch_margins.read_sweep(folder / "zero.txt", 1, -vdd / 2, vdd / 2)[0], vdd, False)}
    print(f"SS {vdd:g} V: butterfly {butterfly.one * 1e3:.2f} / {butterfly.zero * 1e3:.2f} mV, "
          f"noise sources {noise['one'] * 1e3:.2f} / {noise['zero'] * 1e3:.2f} mV (stored 1 / 0)")
    assert noise["one"] == pytest.approx(butterfly.one, rel=0.25)
    assert noise["zero"] == pytest.approx(butterfly.zero, rel=0.25)


def test_write_deck_writes_at_ss(tmp_path):
    netlists = [EXTRACTED, ROOT / "build/extracted/nb_inv_1.spice"]
    missing = [path for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"{missing[0]}: missing, run make and signoff extract")
    corner = Corner("ss_027C_0v30", "ss", V, 27)
    header = latch_margins.header_file(tmp_path, corner, setup.spice_options())
    found = latch_margins.write(netlists, header, tmp_path / "write", V)
    assert found.written and 0 < found.time_us < 532


# MISMATCH
def _mismatch_hold(folder, seed):
    corner = Corner("ss_027C_0v20", "ss_mm", 0.2, 27)
    header = latch_margins.header_file(folder, corner, f"{setup.spice_options()} seed={seed}")
    return latch_margins.hold(SCHEMATIC, header, folder / "hold", 0.2)


def test_mismatch_seeds_differ_and_a_sample_is_one_latch(tmp_path):
    first = _mismatch_hold(tmp_path / "first", 1)
    other = _mismatch_hold(tmp_path / "other", 2)
    assert other.one != first.one and other.zero != first.zero

    # D reaches only the feedback half, so the forward sweeps of both stored values agree to the
    # solver's tolerance when they run on the same devices. Two instances differed by 33 mV.
    folder = tmp_path / "first" / "hold"
    one, zero = (latch_margins.read_sweep(folder / latch_margins.FORWARD_FILES[stored], 1, 0.0, 0.2)[0]
                 for stored in latch_margins.STORED)
    assert max(abs(a[1] - b[1]) for a, b in zip(one, zero)) < 1e-6
