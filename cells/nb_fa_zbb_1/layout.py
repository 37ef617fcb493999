from pathlib import Path

from nudgebody.rowcell import BREAK, TAP, WIDE_GAP, LayoutError, Plan, RowCell
from nudgebody.schematic import read
from nudgebody.template import ROW

SCHEMATIC = Path(__file__).with_name("nb_fa_zbb_1.spice")

# Euler path of one leg, the carry gate and then the sum gate, from nc1 to VGND. Odd legs are
# drawn as listed and even legs mirrored, so each pair shares VGND and a break separates pairs.
# SX keeps clear of SA, because cob's track neighbours A's.
LEG = ["CB", "CA", "CC", "CB2", "CA2", "SA3", "SB3", "SC3", "SX", "SB", "SA", "SC"]

# Pads stay off track 7 beside the nc1 and ns1 jumpers and off track 14 next to the p
# diffusion, because both come closer to the channel as the devices widen. Nets whose pads or
# vias face each other across one gap keep a free track between them.
TRACKS = {"cob": 8, "A": 9, "sb": 10, "B": 11, "CIN": 13}
OUTPUT_TRACK = 12
FIRST_START = 345     # COUT's end strap on the first site track


def leg_count(schematic=SCHEMATIC):
    devices = read(schematic, "nb_fa_zbb_1").devices
    return sum(1 for name in devices if name == "XNCO" or name.startswith("XNCO_"))


def plan(legs, start=FIRST_START):
    def name(device, leg):
        return f"{device}_{leg}" if legs > 1 else device

    # CARRY INVERTERS, LEGS, SUM INVERTERS
    order = [name("CO", leg) for leg in range(1, legs + 1)] + [BREAK]
    for leg in range(1, legs + 1):
        order += [name(device, leg) for device in (LEG if leg % 2 else LEG[::-1])]
        if leg % 2 == 0:
            order.append(TAP if leg < legs else BREAK)
    order += [name("SO", leg) for leg in range(1, legs + 1)]

    # The inverter fingers alternate output and supply, with COUT first and SUM last, so that
    # both outputs own an end strap for their pins. A single finger needs no output track.
    tracks = dict(TRACKS)
    if legs > 1:
        tracks.update(COUT=OUTPUT_TRACK, SUM=OUTPUT_TRACK)
    suffixes = [f"_{leg}" for leg in range(1, legs + 1)] if legs > 1 else [""]
    return Plan(
        n=["XN" + entry if entry not in (BREAK, TAP) else entry for entry in order],
        p=["XP" + entry if entry not in (BREAK, TAP) else entry for entry in order],
        tracks=tracks,
        jumpers={"n": {net + suffix for net in ("nc1", "ns1") for suffix in suffixes},
                 "p": {net + suffix for net in ("pc1", "ps1") for suffix in suffixes}},
        pins={"COUT": OUTPUT_TRACK, "SUM": OUTPUT_TRACK},
        start=start,
        flip={"XN" + name("CO", 1), "XP" + name("CO", 1), "XN" + name("SO", 1), "XP" + name("SO", 1)},
    )


def fits(cell):
    """Every input has a pad on a site track, and SUM's end strap has a site track to land on."""
    on_site = {column.device["n"].gate for column in cell.columns if column.x % ROW.site == ROW.site // 2}
    last_gate = cell.columns[-1].x
    return {"A", "B", "CIN"} <= on_site and cell.columns_width() - ROW.site // 2 >= last_gate + WIDE_GAP


def row_cell(schematic=SCHEMATIC):
    legs = leg_count(schematic)

    # Breaks move the columns off the 115 nm grid of the gaps, so the start is searched.
    for start in range(FIRST_START, FIRST_START + ROW.site, 5):
        cell = RowCell("nb_fa_zbb_1", schematic, plan(legs, start))
        if fits(cell):
            return cell
    raise LayoutError(f"nb_fa_zbb_1: no start within one site fits {legs} legs")


PLAN = row_cell().plan


def draw():
    return row_cell().build()
