from pathlib import Path

from nudgebody.blocks import RowSpec
from nudgebody.glbb import BodyRow, GlbbCell, Island, Plan

SITE = "nb_dbl"

PLAN = Plan(
    islands=[
        Island(["XNCB", "XNCA", "XNCC", "XNCB2", "XNCA2"], "vb_carry"),
        Island(["XNSA3", "XNSB3", "XNSC3", "XNSX", "XNSA", "XNSB", "XNSC"], "vb_sum"),
        Island(["XNCO"], "vb_cout"),
        Island(["XNSO"], "vb_sout"),
    ],
    # BBG pairs share their gate pads. The NMOS sit in the substrate 0.38 um clear of the edges,
    # so that their implants and LVTN keep their spacing to any neighbour's.
    bbg=[
        RowSpec("n", ["XBNC", "XBNS"], 920, 560, "above", (4, 6), tap="VGND"),
        RowSpec("p", ["XBPC", "XBPS"], 920, 3500, "below", (4, 6), tap="VPWR", own_pads=False),
        RowSpec("n", ["XBNCO", "XBNSO"], 920, 11680, "below", (31, 29), tap="VGND"),
        RowSpec("p", ["XBPCO", "XBPSO"], 920, 8740, "above", (31, 29), tap="VPWR", own_pads=False),
    ],
    body=[
        BodyRow(["XPCO"], "vb_cout", 3080, "below", (6,)),
        BodyRow(["XPCB", "XPCA", "XPCC", "XPCB2", "XPCA2"], "vb_carry", 5220, "below", (12, 10)),
        BodyRow(["XPSA3", "XPSB3", "XPSC3", "XPSX", "XPSA", "XPSB", "XPSC"], "vb_sum", 6930, "above", (23, 25)),
        BodyRow(["XPSO"], "vb_sout", 9040, "above", (29,)),
    ],
    outputs={"COUT": (46, 10), "SUM": (48, 24)},
)


def draw():
    return GlbbCell("nb_fa_glbb_1", Path(__file__).with_name("nb_fa_glbb_1.spice"), PLAN).build()
