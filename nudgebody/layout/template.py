from dataclasses import dataclass
from functools import lru_cache

# CANVAS VALUES
ROW_HEIGHT = 6.12
TRACK_PITCH = 0.34
SITE_WIDTH = 0.46
RAIL_WIDTH = 0.48
WELL_EDGE = 2.9
MIN_WIDTH = 0.42
GATE_LENGTH = 0.15


@lru_cache(maxsize=None)
def canvas():
    from c4m.flexcell import factory
    from c4m.pdk.sky130 import tech

    primitives = tech.primitives
    return factory.StdCellCanvas(
        tech=tech,
        nmos=primitives["nfet_01v8_lvt"], nmos_min_w=MIN_WIDTH,
        pmos=primitives["pfet_01v8"], pmos_min_w=MIN_WIDTH,
        l=GATE_LENGTH,
        cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
        m1_vssrail_width=RAIL_WIDTH, m1_vddrail_width=RAIL_WIDTH,
        well_edge_height=WELL_EDGE,
    )


@dataclass(frozen=True)
class Rules:
    """Rule values in nm, taken from the canvas where it holds them."""

    diff_width: int
    diff_space: int
    diff_poly_space: int
    nwell_enclose_pdiff: int
    nwell_space_ndiff: int
    implant_enclose_diff: int
    gate_length: int
    poly_space: int = 210
    poly_endcap: int = 130
    diff_past_gate: int = 250
    contact: int = 170
    contact_space: int = 170
    diff_enclose_contact: int = 40
    diff_enclose_contact_end: int = 60
    tap_enclose_contact_end: int = 120
    contact_gate_space: int = 55
    poly_enclose_contact: int = 50
    poly_enclose_contact_end: int = 80
    poly_contact_diff_space: int = 190
    poly_contact_pdiff_space: int = 235
    npc_enclose_contact: int = 100
    npc_width: int = 270
    npc_gate_space: int = 90
    li_width: int = 170
    li_space: int = 170
    li_enclose_contact_end: int = 80
    mcon: int = 170
    mcon_space: int = 190
    m1_width: int = 140
    m1_space: int = 140
    m1_enclose_mcon: int = 30
    m1_enclose_mcon_end: int = 60
    lvtn_enclose_gate: int = 180
    nwell_width: int = 840
    nwell_space: int = 1270


def nm(value_um):
    return int(round(value_um * 1000))


@lru_cache(maxsize=None)
def rules():
    drawn = canvas()
    return Rules(
        diff_width=nm(drawn._min_active_width),
        diff_space=nm(drawn._min_active_space),
        diff_poly_space=nm(drawn._min_active_poly_space),
        nwell_enclose_pdiff=nm(drawn._min_active_nwell_enclosure),
        nwell_space_ndiff=nm(drawn._min_active_nwell_space),
        implant_enclose_diff=nm(drawn._min_nsd_enc.max()),
        gate_length=nm(drawn.l),
    )


@dataclass(frozen=True)
class Row:
    """Row geometry in nm, shared by every single-height cell."""

    height: int = nm(ROW_HEIGHT)
    site: int = nm(SITE_WIDTH)
    track: int = nm(TRACK_PITCH)
    rail: int = nm(RAIL_WIDTH)
    well_edge: int = nm(WELL_EDGE)
    ndiff_bottom: int = 400          # n diffusion grows up from here
    pdiff_top: int = 5720            # p diffusion grows down from here
    lvtn_top: int = 2700             # 0.38 um clear of any p diffusion
    edge_clear: int = 190            # implants and LVTN stop short of the rails' edges
    li_rail: int = 170

    def track_x(self, index):
        return self.site // 2 + index * self.site

    def track_y(self, index):
        return self.track // 2 + index * self.track


ROW = Row()
