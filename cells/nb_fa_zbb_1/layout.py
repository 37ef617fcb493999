from pathlib import Path

from nudgebody.rowcell import BREAK, Plan, RowCell

# Euler path: the carry inverter, then the carry gate and the sum gate on one diffusion,
# then the sum inverter.
ORDER = ["CO", BREAK, "CB", "CA", "CC", "CB2", "CA2", "SA3", "SB3", "SC3", "SX", "SA", "SB", "SC", "SO"]

PLAN = Plan(
    n=["XN" + name if name != BREAK else name for name in ORDER],
    p=["XP" + name if name != BREAK else name for name in ORDER],
    tracks={"cob": 7, "CIN": 9, "B": 11, "A": 13, "sb": 14},
    jumpers={"n": {"nc1", "ns1"}, "p": {"pc1", "ps1"}},
    pins={"COUT": 9, "SUM": 9},
    start=400,
    flip={"XNCO", "XPCO"},
)


def draw():
    return RowCell("nb_fa_zbb_1", Path(__file__).with_name("nb_fa_zbb_1.spice"), PLAN).build()
