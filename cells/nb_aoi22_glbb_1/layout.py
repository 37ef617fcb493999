from pathlib import Path

from nudgebody.blocks import RowSpec
from nudgebody.glbb import BodyRow, GlbbCell, Island, Plan

SITE = "nb_dbl"

# Euler paths: VGND A2 na A1 Y B1 nb B2 VGND in the island, Y B1 pm A1 VPWR A2 pm B2 Y in the body
# n-well.
PLAN = Plan(
    islands=[Island(["XNA2", "XNA1", "XNB1", "XNB2"], "vb_y")],
    bbg=[
        RowSpec("n", ["XBN"], 920, 560, "above", (4, 6), tap="VGND"),
        RowSpec("p", ["XBP"], 920, 3500, "below", (4, 6), tap="VPWR", own_pads=False),
    ],
    body=[BodyRow(["XPB1", "XPA1", "XPA2", "XPB2"], "vb_y", 5220, "below", (12, 10))],
    outputs={"Y": (23, 24)},
)


def draw():
    return GlbbCell("nb_aoi22_glbb_1", Path(__file__).with_name("nb_aoi22_glbb_1.spice"), PLAN).build()
