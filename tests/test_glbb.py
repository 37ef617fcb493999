import dataclasses

import pytest

from nudgebody.layout import wells
from nudgebody.layout.blocks import RowSpec, draw_row
from nudgebody.layout.cells import generator
from nudgebody.layout.drawing import Layout
from nudgebody.layout.glbb import GlbbCell, follower_rows, island_pads
from nudgebody.layout.router import Router
from nudgebody.layout.rowcell import LayoutError
from nudgebody.schematic import read


@pytest.fixture(scope="module")
def adder():
    return generator("nb_fa_glbb_1").draw()


def test_double_height_and_whole_sites(adder):
    assert adder.height == 12240
    assert adder.width % 460 == 0


def test_deep_well_keeps_the_insets(adder):
    x0, y0, x1, y1 = adder.bbox("dnwell")
    assert x0 >= wells.EDGE_INSET and y0 >= wells.EDGE_INSET and adder.height - y1 >= wells.EDGE_INSET
    body = [b for b in adder.shapes["nwell"] if b[0] > x1]
    assert len(body) == 4
    for bx0, by0, bx1, by1 in body:
        assert bx0 - x1 >= wells.WELL_TO_DEEP
        assert by0 >= wells.BODY_WELL_INSET and adder.height - by1 >= wells.BODY_WELL_INSET
        assert adder.width - bx1 >= wells.BODY_WELL_INSET


def test_no_body_ports(adder):
    labels = {text for _, text, _, _ in adder.labels}
    assert {"A", "B", "CIN", "COUT", "SUM", "VPWR", "VGND"} <= labels
    assert not {"VPB", "VNB"} & labels


def test_deep_well_too_near_an_edge_is_refused():
    layout = Layout("inset_test", 30000, wells.DOUBLE)
    with pytest.raises(ValueError, match="closer than"):
        wells.draw_deep_well(layout, wells.DeepWell(x1=20000, x0=wells.EDGE_INSET - 1), [])


# row 4 puts the pad's contact at 1445 nm, so a 420 nm diffusion from 835 nm ends exactly 190 nm below it
@pytest.mark.parametrize("edge, fits", [(835, True), (836, False)])
def test_pad_clearance_to_its_diffusion(edge, fits):
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    for name in ("XBNC", "XBNS"):
        circuit.devices[name].w = 0.42
    spec = RowSpec("n", ["XBNC", "XBNS"], 920, edge, "above", (4, 6), tap="VGND")
    layout = Layout("clearance_test", 6000, wells.DOUBLE)
    router = Router(6000, wells.DOUBLE)
    contacted = {"vb_carry", "vb_sum", "VPWR"}
    if fits:
        draw_row(layout, router, circuit, spec, contacted)
    else:
        with pytest.raises(LayoutError, match="too close"):
            draw_row(layout, router, circuit, spec, contacted)


# a single-height neighbour's li1 rail on VPWR reaches the shared edge at 6.035 to 6.205 um
def test_li_keeps_clear_of_the_neighbours_rail(adder):
    for x0, y0, x1, y1 in adder.shapes["li"]:
        if y0 < 6205 + 170 and y1 > 6035 - 170:
            assert x0 >= 170 and adder.width - x1 >= 170


def test_wide_followers_keep_their_pad_clearance():
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    for name in ("XBNC", "XBNS", "XBPC", "XBPS", "XBNCO", "XBNSO", "XBPCO", "XBPSO"):
        circuit.devices[name].w = 1.68
    lower = follower_rows(circuit.devices, ["XBNC", "XBNS"], ["XBPC", "XBPS"])
    upper = follower_rows(circuit.devices, ["XBNCO", "XBNSO"], ["XBPCO", "XBPSO"], top=True)
    assert lower[0].pad_rows == (7, 9) and upper[0].pad_rows == (28, 26)
    assert [a.edge + b.edge for a, b in zip(lower, upper)] == [wells.DOUBLE, wells.DOUBLE]
    layout = Layout("follower_test", 6000, wells.DOUBLE)
    router = Router(6000, wells.DOUBLE)
    contacted = {"vb_carry", "vb_sum", "vb_cout", "vb_sout", "VPWR", "VGND"}
    for spec in lower + upper:
        draw_row(layout, router, circuit, spec, contacted)


# row 19 puts the pad's contact at 6545 nm, 190 nm above a 1685 nm diffusion from the island edge
@pytest.mark.parametrize("width, rows", [(1.26, (19, 21)), (1.685, (19, 21)), (1.686, (20, 22))])
def test_island_pads_clear_the_widest_device(width, rows):
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    for name in ("XNSA3", "XNSB3", "XNSC3"):
        circuit.devices[name].w = 1.26
    circuit.devices["XNSB3"].w = width
    assert island_pads(circuit.devices, ["XNSA3", "XNSB3", "XNSC3"]) == rows


def test_row_off_the_grid_is_refused():
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    spec = RowSpec("n", ["XBNC", "XBNS"], 920 + 230, 560, "above", (4, 6), tap="VGND")
    with pytest.raises(LayoutError, match="off the grid"):
        draw_row(Layout("grid_test", 6000, wells.DOUBLE), Router(6000, wells.DOUBLE), circuit, spec, set())


# THE READ SELECT

def _aoi22(**changes):
    module = generator("nb_aoi22_glbb_1")
    plan = dataclasses.replace(module.PLAN, **changes)
    return GlbbCell("nb_aoi22_glbb_1", "cells/nb_aoi22_glbb_1/nb_aoi22_glbb_1.spice", plan)


def test_read_select_is_double_height_without_body_ports():
    cell = generator("nb_aoi22_glbb_1").draw()
    assert (cell.height, cell.width % 460) == (12240, 0)
    labels = {text for _, text, _, _ in cell.labels}
    assert {"A1", "A2", "B1", "B2", "Y", "VPWR", "VGND"} <= labels
    assert not {"VPB", "VNB"} & labels
    assert [i["net"] for i in cell.wells["islands"]] == ["vb_y"]
    assert [b["net"] for b in cell.wells["body"]] == ["vb_y"]


# the hole of the deep n-well starts at 4330 nm, and n diffusion keeps 340 nm from the ring
@pytest.mark.parametrize("edge, fits", [(4670, True), (4669, False)])
def test_island_overlapping_the_ring_is_refused(edge, fits):
    module = generator("nb_aoi22_glbb_1")
    island = dataclasses.replace(module.PLAN.islands[0], edge=edge)
    cell = _aoi22(islands=[island])
    if fits:
        cell.build()
    else:
        with pytest.raises(LayoutError, match="island of XNA2 .* reaches the n-well"):
            cell.build()


def test_output_pin_beside_a_strap_is_refused():
    with pytest.raises(LayoutError, match="pin Y .* too close"):
        _aoi22(outputs={"Y": (30, 16)}).build()


# DIFFUSION STEPS

def test_island_step_lies_halfway_between_its_gates():
    # vb_sum's island steps from the 1.83 um stack to the 1.55 um XNSX
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    order = ["XNSA3", "XNSB3", "XNSC3", "XNSX", "XNSA"]
    spec = RowSpec("n", order, 920, 4670, "above", island_pads(circuit.devices, order), tap="vb_sum")
    layout = Layout("step_test", 8000, wells.DOUBLE)
    row = draw_row(layout, Router(8000, wells.DOUBLE), circuit, spec, {"ns2", "sb", "ns1", "VGND"})
    gates = [x for x, _ in row.gates]
    assert [b - a for a, b in zip(gates, gates[1:])] == [460, 460, 920, 460]
    steps = [box for box in layout.shapes["diff"] if box[3] - box[1] == 1830]
    edge = max(box[2] for box in steps)
    assert edge - (gates[2] + 75) == 385 and (gates[3] - 75) - edge == 385
    assert [x for x, _ in row.mids] == [920, 1380, 1840, 2300, 3220, 3680]


def test_island_steps_keep_the_kits_poly7(tmp_path, monkeypatch):
    from nudgebody.layout import blocks
    from nudgebody.layout.drawing import write_gds
    from nudgebody.feol import check

    def markers(name):
        layout = generator("nb_fa_glbb_1").draw()
        write_gds([layout], tmp_path / f"{name}.gds")
        return check(tmp_path / f"{name}.gds", tmp_path)

    assert markers("drawn") == []
    # a copy of the cell drawn with the step at the contact column, as before the steps were given room
    monkeypatch.setattr(blocks, "stepping", lambda widths, index: False)
    monkeypatch.setattr("nudgebody.layout.glbb.stepping", lambda widths, index: False)
    assert [m.rule for m in markers("unstepped")] == ["poly.7"]


def test_followers_whose_gates_miss_their_pads_are_refused():
    module = generator("nb_fa_glbb_1")
    circuit = read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice")
    circuit.devices["XBNS"].w = 1.3
    bbg = follower_rows(circuit.devices, ["XBNC", "XBNS"], ["XBPC", "XBPS"]) + module.PLAN.bbg[2:]
    cell = GlbbCell("nb_fa_glbb_1", "cells/nb_fa_glbb_1/nb_fa_glbb_1.spice", dataclasses.replace(module.PLAN, bbg=bbg))
    cell.circuit = circuit
    with pytest.raises(LayoutError, match=r"gates of \['XBPC', 'XBPS'\] do not meet the pads"):
        cell.build()


def test_followers_with_no_pads_to_run_on_to_are_refused():
    module = generator("nb_fa_glbb_1")
    lower = follower_rows(read("cells/nb_fa_glbb_1/nb_fa_glbb_1.spice").devices, ["XBNC", "XBNS"], ["XBPC", "XBPS"])
    orphan = dataclasses.replace(lower[1], pad_rows=(2, 4))
    cell = GlbbCell("nb_fa_glbb_1", "cells/nb_fa_glbb_1/nb_fa_glbb_1.spice",
                    dataclasses.replace(module.PLAN, bbg=[lower[0], orphan] + module.PLAN.bbg[2:]))
    with pytest.raises(LayoutError, match=r"gates of \['XBPC', 'XBPS'\] do not meet the pads"):
        cell.build()
