import math
from pathlib import Path

import pytest

from nudgebody.characterise import body

CASES = Path(__file__).resolve().parent / "cases"


# BODY NETS

def test_body_nets_are_the_nets_of_junction_capacitors():
    assert body.body_nets(CASES / "body_nets.spice") == ["vb_n", "vb_p"]


def test_zbb_netlist_has_no_body_net():
    assert body.body_nets(CASES / "junction_cell.spice") == []


def test_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(body.BodyError, match="absent.spice"):
        body.body_nets(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cjunction_well_vb_n VGND VPWR 2e-15", "Cjunction_well_vb_n vb_n"])
def test_garbled_junction_capacitor_fails_naming_its_line(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt nb_bodies A Y VPWR VGND\n{line}\n.ends nb_bodies\n")
    with pytest.raises(body.BodyError, match="garbled.spice:2"):
        body.body_nets(path)


# FOLLOWING

TIMES = [10.0, 20.0, 30.0, 40.0]


@pytest.mark.parametrize("before, after", [(0.2, 0.1), (0.1, 0.2)])
def test_followed_time_interpolates_in_both_directions(before, after):
    swing = after - before
    levels = [before + share * swing for share in (0.5, 0.8, 0.95, 1.0)]
    # 20 % of the swing is left at 20 ns and 5 % at 30 ns, so 10 % is left at 26.7 ns
    assert body.followed_time(TIMES, levels, before, after, "case") == pytest.approx(20 + 10 * 10 / 15)


def test_net_exactly_at_the_followed_share_is_timed_there():
    levels = [0.15, 0.19, 0.2, 0.2]
    assert body.followed_time(TIMES, levels, 0.1, 0.2, "case") == pytest.approx(20.0)


def test_net_just_short_of_the_followed_share_at_the_end_fails():
    levels = [0.15, 0.17, 0.18, 0.18999]
    with pytest.raises(body.BodyError, match="case: still 10.0 % of its swing away"):
        body.followed_time(TIMES, levels, 0.1, 0.2, "case")


@pytest.mark.parametrize("swing, timed", [(0.0099, False), (0.0101, True)])
def test_net_that_barely_moves_is_not_timed(swing, timed):
    levels = [0.1 + swing] * 4
    found = body.followed_time(TIMES, levels, 0.1, 0.1 + swing, "case")
    assert (found is not None) == timed


@pytest.mark.parametrize("first, second", [(300.0, 700.0), (700.0, 300.0)])
def test_slowest_net_of_any_edge_sets_the_window(first, second):
    followed = {"Ar": {"vb_a": first, "vb_b": None}, "Af": {"vb_a": second, "vb_b": 100.0}}
    assert body.slowest(followed, "case") == 700.0


def test_cell_with_no_timed_net_fails():
    with pytest.raises(body.BodyError, match="case: no body net moves 10 mV"):
        body.slowest({"Ar": {"vb_a": None}}, "case")


def test_time_constant_of_an_exponential():
    # an exponential reaches 90 % of its swing after ln 10 time constants
    assert body.time_constant(230.2585) == pytest.approx(100.0, rel=1e-5)
    assert body.time_constant(100.0 * math.log(10)) * body.WINDOW_CONSTANTS == pytest.approx(500.0)
