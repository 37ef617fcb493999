"""The sizing searches, the schematic checks and one k against the extracted devices' currents."""

import re
from pathlib import Path

import pytest

from nudgebody import sizing
from nudgebody.characterise import setup
from nudgebody.schematic import SchematicError
from nudgebody.spice.session import Corner, Job, Session

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = Corner("tt_027C_0v30", "tt", 0.3, 27)


# SEARCHES

def stepped(offset, k0=0.37):
    """rise over fall is offset below k0 and 1/offset from it on, so the search ends offset from one."""
    def measure(ratios):
        return {d: ((offset, 1.0) if k < k0 else (1.0, offset)) for d, k in ratios.items()}
    return measure


@pytest.mark.parametrize("offset, fits", [(1.019, True), (1.021, False)])
def test_k_search_tolerance(offset, fits):
    if fits:
        ratios, _ = sizing.balance(stepped(offset), (1, 2))
        assert ratios[1] == pytest.approx(0.37, rel=0.01)
    else:
        with pytest.raises(sizing.SizingError, match="stack of 1: rise over fall is (1.0210|0.9794) .* past 2%"):
            sizing.balance(stepped(offset), (1, 2))


def test_k_search_that_does_not_bracket_fails():
    with pytest.raises(sizing.SizingError, match="k=20 does not bracket"):
        sizing.balance(lambda ratios: {d: (2.0, 1.0) for d in ratios}, (1,))


@pytest.mark.parametrize("offset, fits", [(0.019, True), (0.021, False)])
def test_leakage_match_tolerance(offset, fits):
    def ratio(fingers):
        return 1 - offset if fingers < 6.3 else 1 + offset
    if fits:
        fingers, found = sizing.match(ratio)
        assert fingers == pytest.approx(6.3, rel=0.01) and abs(found - 1) <= 0.02
    else:
        with pytest.raises(sizing.SizingError, match="leakage ratio (0.9790|1.0210) .* past 2%"):
            sizing.match(ratio)


def test_leakage_match_outside_its_range_fails():
    with pytest.raises(sizing.SizingError, match="does not cross one"):
        sizing.match(lambda fingers: fingers / 64)


@pytest.mark.parametrize("candidates", [{"1_1": 5.0e-6, "4_2": 4.2e-6}, {"4_2": 4.2e-6, "1_1": 5.0e-6}])
def test_the_faster_candidate_is_kept_in_both_orders(candidates):
    assert sizing.better(candidates) == "4_2"
    assert sizing.better({name: -value for name, value in candidates.items()}) == "1_1"


def test_no_candidate_fails():
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.better({})


# SCHEMATICS

def test_garbled_width_names_its_file():
    path = CASES / "sizing_garbled_w.spice"
    with pytest.raises(SchematicError, match=re.escape(f"{path}:4: cannot read the value '1.2x6'")):
        sizing.check_stacks(path)


def test_unequal_stack_names_its_file():
    path = CASES / "sizing_unequal_stack.spice"
    with pytest.raises(sizing.SizingError, match=re.escape(f"{path}: the stack at nc1 has unequal widths")):
        sizing.check_stacks(path)


def test_drawn_adders_have_equal_stacks():
    for name in ("nb_fa_zbb_1", "nb_fa_glbb_1"):
        sizing.check_stacks(ROOT / "cells" / name / f"{name}.spice")


@pytest.mark.usefixtures("built")
def test_followers_of_the_glbb_adder_are_found():
    text = (ROOT / "build/annotated/nb_fa_glbb_1.spice").read_text()
    marked = sizing.followers(text, "nb_fa_glbb_1")
    assert marked.count("m={bbgn}") == 4 and marked.count("m={bbgp}") == 4


@pytest.mark.usefixtures("built")
def test_netlist_without_followers_fails():
    text = (ROOT / "build/extracted/nb_inv_1.spice").read_text()
    with pytest.raises(sizing.SizingError, match="nb_inv_1: found 0 BBG NMOS"):
        sizing.followers(text, "nb_inv_1")


# ONE k BY HAND

# the extracted inverter's devices with the output held half way, for the on currents
PROBE = """vdd vdd 0 {vdd}
vin_n in_n 0 {vdd}
vout_n out_n 0 {half}
xn in_n out_n vdd 0 vdd 0 nb_inv_1
vin_p in_p 0 0
vout_p out_p 0 {half}
xp in_p out_p vdd 0 vdd 0 nb_inv_1
"""


@pytest.mark.usefixtures("built")
def test_k_of_one_device_against_the_on_currents(tmp_path):
    # Equal rise and fall asks for equal currents, so the PMOS width is the NMOS width times the
    # NMOS current per micron over the PMOS current per micron.
    deck = f".include \"{ROOT / 'build/extracted/nb_inv_1.spice'}\"\n" + PROBE.format(vdd=0.3, half=0.15)
    with Session(tmp_path / "probe", CORNER, deck, setup.spice_options()) as session:
        found = session.run([Job("i", analysis="op", measures=[("n", "let abs(i(vout_n))"),
                                                              ("p", "let abs(i(vout_p))")])])["i"]
    hand = (found["n"] / 1.26) / (found["p"] / 0.42)
    ratios, _, _ = sizing.stack_ratios(tmp_path / "stacks", CORNER, setup.spice_options())
    assert ratios[1] == pytest.approx(hand, rel=0.25)


@pytest.mark.usefixtures("built")
def test_variant_netlists_are_named_by_absolute_paths(tmp_path, monkeypatch):
    # a session runs in a folder of its own, where a relative include would not be found
    monkeypatch.chdir(tmp_path)
    cells = sizing.adders(Path("build/sizing/variant"), 2.0, (2, 1))
    assert all(Path(cell.netlist).is_absolute() and Path(cell.netlist).exists() for cell in cells)
    assert "m={bbgn}" in Path(cells[1].netlist).read_text()
