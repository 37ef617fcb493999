import copy
from pathlib import Path

import pytest

from nudgebody.layout.cells import generator
from nudgebody.layout.drawing import write_gds
from nudgebody.layout.rowcell import BREAK, TAP, LayoutError, Plan, RowCell
from nudgebody.layout.template import ROW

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


@pytest.mark.parametrize("cell, sites", [("nb_inv_1", 3), ("nb_tap_1", 2), ("nb_fa_zbb_1", 19), ("nb_inv_4", 7),
                                         ("nb_buf_8", 15), ("nb_nand2_1", 4), ("nb_nor2_1", 4), ("nb_tie_1", 4),
                                         ("nb_fill_1", 1)])
def test_cells_fill_whole_sites(cell, sites):
    layout = generator(cell).draw()
    assert layout.width == sites * ROW.site
    assert layout.height == ROW.height


@pytest.mark.parametrize("cell", ["nb_inv_1", "nb_fa_zbb_1", "nb_fa_zbb_6", "nb_inv_4", "nb_buf_8", "nb_nand2_1",
                                  "nb_nor2_1", "nb_tie_1"])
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
    with pytest.raises(LayoutError, match="devices not placed: \\['XNSC', 'XPSC'\\]"):
        build(plan)


def test_device_missing_from_a_row_of_the_twin_is_refused():
    twin = generator("nb_fa_zbb_6")
    plan = twin.plan((1, 2, 3))
    plan.n.remove("XNSC_2")
    plan.p.remove("XPSC_2")
    with pytest.raises(LayoutError, match="devices not placed: \\['XNSC_2', 'XPSC_2'\\]"):
        RowCell("nb_fa_zbb_6", twin.SCHEMATIC, plan, twin.leg_devices((1, 2, 3)))


def test_device_of_the_other_row_is_refused():
    twin = generator("nb_fa_zbb_6")
    plan = twin.plan((1, 2, 3))
    plan.n[plan.n.index("XNSC_2")] = "XNSC_5"
    with pytest.raises(LayoutError, match="XNSC_5 is not an n-side device of the row's devices"):
        RowCell("nb_fa_zbb_6", twin.SCHEMATIC, plan, twin.leg_devices((1, 2, 3)))


def test_colliding_pads_are_refused():
    plan = adder_plan()
    plan.tracks["B"] = plan.tracks["A"]
    with pytest.raises(LayoutError, match="pads of [AB] and [AB] are closer than 210 nm"):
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


def _plan(cell, **changes):
    plan = copy.deepcopy(generator(cell).PLAN)
    for key, value in changes.items():
        setattr(plan, key, dict(getattr(plan, key), **value))
    return RowCell(cell, ROOT / f"cells/{cell}/{cell}.spice", plan)


# A and ab pads sit on neighbouring gate columns 460 nm apart; one track (340 nm) between their
# centres leaves 10 nm between the 330 nm pads and 190 nm across, under poly.2
@pytest.mark.parametrize("track, fits", [(10, True), (9, False)])
def test_pads_of_two_nets_on_neighbouring_columns(track, fits):
    cell = _plan("nb_buf_8", tracks={"ab": track})
    if fits:
        cell.build()
    else:
        with pytest.raises(LayoutError, match="pads of (ab and A|A and ab) are closer than 210 nm"):
            cell.build()


# the via pads of Y's end strap and of A's nearest gate are 55 nm apart across, so their tracks
# must not be neighbours
@pytest.mark.parametrize("track, fits", [(8, True), (7, False)])
def test_met1_of_two_tracks(track, fits):
    cell = _plan("nb_inv_4", tracks={"A": track}, pins={"A": track})
    if fits:
        cell.build()
    else:
        with pytest.raises(LayoutError, match="met1 tracks of (Y and A|A and Y) are closer than 140 nm"):
            cell.build()


def test_output_strap_ends_at_its_pin():
    layout = generator("nb_tie_1").draw()
    tie = _plan("nb_tie_1")
    tie.build()
    (x, y0, y1), = tie.strap_x["HI"]
    assert y0 == ROW.track_y(tie.plan.pins["HI"]) - 85
    assert layout.width == 4 * ROW.site


def test_output_with_neither_track_nor_pin_is_refused():
    tie = _plan("nb_tie_1")
    del tie.plan.pins["HI"]
    with pytest.raises(LayoutError, match="HI \\(p side\\) needs a track"):
        tie.build()


# TAP COLUMNS

def test_tap_in_a_cell_with_body_ports_is_refused():
    plan = copy.deepcopy(generator("nb_buf_8").PLAN)
    plan.n.insert(2, TAP)
    plan.p.insert(2, TAP)
    with pytest.raises(LayoutError, match="VPB and VNB cannot be ports"):
        RowCell("nb_buf_8", ROOT / "cells/nb_buf_8/nb_buf_8.spice", plan)


def test_taps_at_different_places_in_the_rows_are_refused(tapped_adder):
    plan = tapped_adder.plan
    index = plan.n.index(TAP)
    plan.p[index] = BREAK
    with pytest.raises(LayoutError, match="break or tap at different places"):
        RowCell("nb_fa_zbb_1", tapped_adder.schematic, plan)


def test_tap_columns_keep_clear_of_the_devices(tapped_adder):
    cell = tapped_adder
    layout = cell.build()
    assert len(cell.taps) == 2 and layout.width == 103 * ROW.site
    for x in cell.taps:
        for x0, _, x1, _ in layout.shapes["diff"]:
            assert x0 >= x + 85 + 300 or x1 <= x - 85 - 300
    for n in layout.shapes["nsdm"]:
        for p in layout.shapes["psdm"]:
            assert min(n[2], p[2]) <= max(n[0], p[0]) or min(n[3], p[3]) <= max(n[1], p[1])


# THE SIX-LEG TWIN

def twin_layout():
    return generator("nb_fa_zbb_6").draw()


def test_twin_is_double_height_on_whole_sites():
    twin = generator("nb_fa_zbb_6")
    layout = twin.draw()
    assert twin.SITE == "nb_dbl"
    assert layout.width == 51 * ROW.site and layout.width <= 26000
    assert layout.height == 2 * ROW.height


def test_twin_upper_row_is_the_lower_mirrored_about_vpwr():
    layout = twin_layout()
    height = layout.height
    lower = {box for box in layout.shapes["diff"] if box[3] <= ROW.height}
    upper = {box for box in layout.shapes["diff"] if box[1] >= ROW.height}
    assert lower and len(lower) + len(upper) == len(layout.shapes["diff"])
    assert upper == {(x0, height - y1, x1, height - y0) for x0, y0, x1, y1 in lower}
    rails = sorted((b[1] + b[3]) // 2 for b in layout.shapes["m1"] if b[2] - b[0] == layout.width and b[3] - b[1] >= 480)
    assert rails == [0, ROW.height, height]
    # the two rows' n-wells meet around VPWR
    wells = sorted((b[1], b[3]) for b in layout.shapes["nwell"])
    assert wells == [(ROW.well_edge, ROW.height), (ROW.height, height - ROW.well_edge)]


def test_twin_has_each_signal_pin_once():
    layout = twin_layout()
    signals = [text for layer, text, _, _ in layout.labels if layer == "li.label"]
    assert sorted(signals) == ["A", "B", "CIN", "COUT", "SUM"]
    bodies = {text for layer, text, _, _ in layout.labels if layer in ("nwell.label", "pwell.label")}
    assert bodies == {"VPB", "VNB"}


def test_twin_joins_the_shared_nets_of_its_rows_on_met2():
    twin = generator("nb_fa_zbb_6")
    layout = twin.draw()
    lower = twin.row_cell(twin.ROWS[0])
    lower.build()
    joins = twin.joins(lower)
    assert sorted(joins) == sorted(twin.SHARED)
    vias = layout.shapes["via"]
    for net, x in joins.items():
        y = ROW.track_y(lower.plan.tracks[net])
        for level in (y, layout.height - y):
            assert (x - 75, level - 75, x + 75, level + 75) in vias
        assert (x - 70, y, x + 70, layout.height - y) in layout.shapes["m2"]


# DIFFUSION STEPS

def _feol_markers(layout, tmp_path):
    from nudgebody.feol import check
    path = tmp_path / f"{layout.name}.gds"
    write_gds([layout], path)
    return check(path, tmp_path)


def test_diffusion_steps_keep_the_kits_poly7(tmp_path):
    assert _feol_markers(build(adder_plan()), tmp_path) == []


def test_steps_at_the_contact_column_alone_break_poly7(tmp_path, monkeypatch):
    # a copy of the cell drawn with every gap as it was before the steps were given room
    monkeypatch.setattr(RowCell, "_step_gap", lambda self, gap, *rest: gap)
    markers = _feol_markers(build(adder_plan()), tmp_path)
    assert [m.rule for m in markers] == ["poly.7"] * 2


def test_gap_too_narrow_for_a_step_is_refused(monkeypatch):
    import nudgebody.layout.rowcell as rowcell
    monkeypatch.setattr(rowcell, "WIDE_GAP", 320)       # 245 nm past the gate, under poly.7's 250
    with pytest.raises(LayoutError, match="no gap keeps a diffusion step clear"):
        build(adder_plan())
