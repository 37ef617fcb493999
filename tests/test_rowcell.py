import copy
from pathlib import Path

import pytest

from nudgebody.build import generator
from nudgebody.drawing import write_gds
from nudgebody.rowcell import BREAK, LayoutError, Plan, RowCell
from nudgebody.template import ROW

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def adder_plan():
    return copy.deepcopy(generator("nb_fa_zbb_1").PLAN)


def build(plan):
    return RowCell("nb_fa_zbb_1", ROOT / "cells/nb_fa_zbb_1/nb_fa_zbb_1.spice", plan).build()


def on_track(box):
    x = (box[0] + box[2]) // 2
    y = (box[1] + box[3]) // 2
    return (x - ROW.site // 2) % ROW.site == 0 and (y - ROW.track // 2) % ROW.track == 0


@pytest.mark.parametrize("cell, sites", [("nb_inv_1", 3), ("nb_tap_1", 2), ("nb_fa_zbb_1", 18)])
def test_cells_fill_whole_sites(cell, sites):
    layout = generator(cell).draw()
    assert layout.width == sites * ROW.site
    assert layout.height == ROW.height


@pytest.mark.parametrize("cell", ["nb_inv_1", "nb_fa_zbb_1"])
def test_signal_pins_sit_on_li1_tracks(cell):
    layout = generator(cell).draw()
    pins = layout.shapes["li.pin"]
    assert pins and all(on_track(box) for box in pins)


def test_rails_are_at_least_the_template_width():
    layout = generator("nb_inv_1").draw()
    rails = [b for b in layout.shapes["m1"] if b[2] - b[0] == layout.width]
    assert len(rails) == 2 and all(b[3] - b[1] >= 480 for b in rails)


def test_missing_device_is_refused():
    plan = adder_plan()
    plan.n.remove("XNSC")
    plan.p.remove("XPSC")
    with pytest.raises(LayoutError, match="XNSC"):
        build(plan)


def test_colliding_pads_are_refused():
    plan = adder_plan()
    plan.tracks["B"] = plan.tracks["A"]
    with pytest.raises(LayoutError, match="collide"):
        build(plan)


def test_wrong_order_is_refused():
    plan = adder_plan()
    index = plan.n.index("XNSA3")
    plan.n[index], plan.n[index + 1] = plan.n[index + 1], plan.n[index]
    with pytest.raises(LayoutError):
        build(plan)


def test_failed_write_leaves_no_file(tmp_path):
    layout = generator("nb_inv_1").draw()
    layout.shapes["nolayer"].append((0, 0, 10, 10))
    target = tmp_path / "nb_inv_1.gds"
    with pytest.raises(KeyError):
        write_gds([layout], target)
    assert list(tmp_path.iterdir()) == []


def test_straps_of_two_nets_that_cross_the_channel_are_refused():
    # f sits under D at one end of the first run and D under f at the other, so no track order
    # lets both straps share their column
    plan = Plan(n=["XNT", "XNB", BREAK, "XNI", "XNF", BREAK, "XNG", "XNO"],
                p=["XPB", "XPT", BREAK, "XPI", "XPF", BREAK, "XPG", "XPO"],
                tracks={"GATE": 6, "gb": 8, "m": 10, "f": 11, "qb": 12, "D": 14},
                pins={"D": 14, "GATE": 6, "Q": 9}, start=460)
    with pytest.raises(LayoutError, match="straps of D and f overlap"):
        RowCell("nb_crossed", CASES / "latch_crossed_gates.spice", plan).build()
