import copy
from pathlib import Path

import pytest

from nudgebody.layout.cells import generator
from nudgebody.layout.drawing import write_gds
from nudgebody.layout.rowcell import BREAK, TAP, LayoutError, Plan, RowCell, npc_band
from nudgebody.layout.template import ROW, rules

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


# NPC AND THE GATES

NPC_RULES = rules()


def band(pads, gates, left=135, right=3000):
    return npc_band("case", pads, gates, left, right, NPC_RULES)


def test_npc_steps_back_from_a_gate_below_it():
    # the pad at y = 2210 puts the band's lower edge at 2025, 0.075 um above a gate that ends at 1950,
    # as in nb_latch_1; the band steps up to 2040 over the gate and 0.09 um either side of it
    spans = band([(2070, 2210, "a")], [(615, 400, 765, 1950, "n")])
    assert spans == [(135, 525, 2025, 2395), (525, 855, 2040, 2395), (855, 3000, 2025, 2395)]


@pytest.mark.parametrize("gate_top, steps", [(1935, False), (1940, True)])
def test_npc_steps_only_within_the_gate_space(gate_top, steps):
    # the band's lower edge is at 2025: 0.09 um from a gate ending at 1935 keeps, 0.085 um does not
    spans = band([(2070, 2210, "a")], [(615, 400, 765, gate_top, "n")])
    assert (len(spans) > 1) == steps
    assert min(s[2] for s in spans) == 2025


def test_npc_steps_down_from_a_gate_above_it():
    spans = band([(2070, 4250, "a")], [(615, 4500, 765, 5720, "p")])
    assert spans == [(135, 525, 4065, 4435), (525, 855, 4065, 4410), (855, 3000, 4065, 4435)]


def bottom_at(spans, x):
    [bottom] = [s[2] for s in spans if s[0] <= x < s[1]]
    return bottom


@pytest.mark.parametrize("gap, filled", [(265, True), (270, False)])
@pytest.mark.parametrize("order", ["higher_left", "higher_right"])
def test_npc_tooth_between_two_steps(gap, filled, order):
    # two gates whose cleared boxes lie gap apart leave a tooth of NPC between them; under the least
    # NPC width (0.27 um) the tooth is filled in to the lower of the two steps, whichever side it is on
    tops = [1950, 1945] if order == "higher_left" else [1945, 1950]
    first = (615, 400, 765, tops[0], "n")
    x = 765 + 90 + gap + 90
    second = (x, 400, x + 150, tops[1], "n")
    spans = band([(2070, 2210, "a")], [first, second])
    assert bottom_at(spans, 860) == (2035 if filled else 2025)
    assert (bottom_at(spans, 600), bottom_at(spans, x)) == (tops[0] + 90, tops[1] + 90)


@pytest.mark.parametrize("gap, filled", [(265, True), (270, False)])
def test_npc_tooth_at_the_end_of_the_band(gap, filled):
    gate = (135 + gap + 90, 400, 135 + gap + 240, 1950, "n")
    spans = band([(2070, 2210, "a")], [gate])
    assert spans[0][2] == (2040 if filled else 2025)


# the contact of pad a at x = 690 needs the band down to y = 2025 from x = 505 to 875; pad b makes the
# band tall enough that only the enclosure can fail
@pytest.mark.parametrize("gate, bared", [
    ((615, 400, 765, 1935, "n"), False),      # under the pad, its step 0.09 um above the gate is at 2025
    ((615, 400, 765, 1940, "n"), True),       # 2030
    ((965, 400, 1115, 1950, "n"), False),     # beside the pad, its step begins at x = 875
    ((960, 400, 1110, 1950, "n"), True),      # 870
])
def test_npc_step_that_bares_a_pad_is_refused(gate, bared):
    pads = [(690, 2210, "a"), (2500, 3570, "b")]
    if bared:
        with pytest.raises(LayoutError, match="cannot enclose the contact of the a pad at x=690, y=2210"):
            band(pads, [gate])
    else:
        assert bottom_at(band(pads, [gate]), 690) == 2025


@pytest.mark.parametrize("x, bared", [(320, False), (315, True)])
def test_npc_band_ends_enclose_the_pads(x, bared):
    if bared:
        with pytest.raises(LayoutError, match="cannot enclose the contact of the a pad at x=315"):
            band([(x, 2210, "a")], [])
    else:
        assert band([(x, 2210, "a")], []) == [(135, 3000, 2025, 2395)]


@pytest.mark.parametrize("p_bottom, thin", [(2400, False), (2395, True)])
def test_npc_too_thin_between_gates_is_refused(p_bottom, thin):
    # an n gate ending at 1950 and a p gate beginning at p_bottom in one column leave the band
    # p_bottom - 0.09 - 2040 between their cleared boxes: 0.27 um keeps, 0.265 um does not
    gates = [(615, 400, 765, 1950, "n"), (615, p_bottom, 765, 5720, "p")]
    if thin:
        with pytest.raises(LayoutError, match="265 nm high, under 270 nm"):
            band([(2070, 2210, "a")], gates)
    else:
        assert band([(2070, 2210, "a")], gates)[1] == (525, 855, 2040, 2310)


def test_latch_npc_keeps_the_kits_npc4(tmp_path):
    layout = generator("nb_latch_1").draw()
    assert _feol_markers(layout, tmp_path) == []
    assert sorted(layout.shapes["npc"]) == [(135, 2025, 525, 4435), (525, 2040, 855, 4435),
                                            (855, 2025, 1215, 4435), (1215, 2040, 1545, 4435),
                                            (1545, 2025, 5385, 4435)]


def test_latch_npc_as_one_band_breaks_npc4(tmp_path, monkeypatch):
    # a copy of the cell drawn with the NPC band as it was before it kept clear of the gates
    def whole_band(self):
        low = min(y for _, y, _ in self.pads) - 185
        high = max(y for _, y, _ in self.pads) + 185
        self.layout.rect("npc", 135, low, self.width - 135, high)

    monkeypatch.setattr(RowCell, "_npc", whole_band)
    markers = _feol_markers(generator("nb_latch_1").draw(), tmp_path)
    assert sorted((m.rule, m.box) for m in markers) == [("npc.4", (0.565, 1.95, 0.815, 2.025)),
                                                        ("npc.4", (1.255, 1.95, 1.505, 2.025))]
