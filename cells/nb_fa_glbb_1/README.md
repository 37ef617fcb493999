# nb_fa_glbb_1

The GLBB mirror full adder is the 28-device mirror adder of `nb_fa_zbb_1` with four body-bias
generators, one for each stage. Each stage's NMOS sit in a p-well island of their own inside one
deep n-well, and its PMOS in an n-well of their own. The BBG of a stage drives both wells from the
stage output through two followers, `XBN*` in the substrate and `XBP*` in the ring n-well, whose
widths (1.26 and 0.42 um) the sizing study's sweep keeps. The plan places the follower rows and the
island pads from the schematic's widths.

| stage | output | body net | island | body n-well |
|---|---|---|---|---|
| carry gate | cob | vb_carry | 1 | second from the bottom |
| sum gate | sb | vb_sum | 2 | third from the bottom |
| carry inverter | COUT | vb_cout | 3 | bottom |
| sum inverter | SUM | vb_sout | 4 | top |

## Size

| cell | width x height (um) | area (um2) | against fa_1 |
|---|---|---|---|
| `nb_fa_glbb_1` | 31.74 x 12.24 | 388.5 | 19.4 |
| `nb_fa_zbb_1` | 8.74 x 6.12 | 53.5 | 2.7 |
| `sky130_fd_sc_hd__fa_1` | 7.36 x 2.72 | 20.02 | 1 |

The areas are the `area_um2` figures of `signoff run signoff/nudgebody.toml` on the poly.7 landing, and fa_1's is the
kit's LEF size.

## What sets the size

The height is two rows. The deep n-well must keep 3.15 um from the top and bottom edges, half of
the 6.3 um deep n-well spacing (dnwell.2), so that a GLBB cell in the row pair above or below
stays legal. With its 3.0 um minimum width (dnwell.1) it needs 9.3 um, more than one 6.12 um row.
In 12.24 um the deep n-well is 5.64 um tall: its ring (0.4 um outside, nwell.5a) ends at 2.9 um
from the edges, where a single-height neighbour's n-well meets it.

The width, from the left:

| part | um | rule |
|---|---|---|
| edge to deep n-well, holding the four BBGs | 3.15 | dnwell.2 (half of 6.3) |
| ring inside the deep n-well | 1.03 | nwell.6 |
| four islands and three strips | 15.59 | n+ to n-well 0.34 (difftap.9), strip 0.84 (nwell.1), p-tap to n-well 0.13 (difftap.11) |
| ring inside the deep n-well | 1.03 | nwell.6 |
| deep n-well to the body n-wells, with the body rows' first contact column on the router's 0.46 um grid | 4.66 | nwell.7 (4.5) |
| body n-well column (sum PMOS row and its tap) | 4.48 | p+ in n-well 0.18 (difftap.8) |
| body n-well to the right edge, and rounding to 69 sites | 1.81 | nwell.2a (1.27 against a neighbour's n-well), at least 1.35 kept |

The sum gate's island is one pitch (0.46 um) longer than its seven devices need. Its 1.83 um
stack meets the 1.55 um XNSX at a contact column, and the kit's poly.7 keeps the step in the
diffusion 0.25 um past the wider gate while the narrower gate's poly keeps 0.075 um from it, which
one pitch of 0.46 um between the gates cannot hold. The generator gives that column one more pitch
and puts the step halfway between the gates, 0.385 um from each.

Two thirds of the width is spacing that the rules ask for and no device uses. A cell that puts
several GLBB gates on one deep n-well would share it.

## Layout

`layout.py` places the rows and `nudgebody/layout/glbb.py` draws the wells, rails and rows and joins
them with the grid router of `nudgebody/layout/router.py` on li1 and met1. The BBGs sit in the 3.15 um
left margin that the deep n-well spacing asks for anyway, not in the gap between the deep n-well
and the body n-wells: their PMOS in the ring's left part, which is VPWR n-well already, and their
NMOS in the substrate below and above it, with the substrate taps. The gap is left to the li1
wires that cross under the middle VPWR rail. The BBG NMOS keep 0.38 um
from the top, bottom and left edges, so their implants and LVTN clear any neighbour's. The ring
reaches the left edge between 2.9 and 9.34 um, where a single-height neighbour's n-well joins it.
The cell ties its own substrate (p-taps on VGND) and ring (n-taps on VPWR) and has no VPB or VNB.

## Double height in the tools

Before the cell was drawn, `tests/cases/double_height/run.sh` built a probe: `nb_inv_1` and its
mirror image stacked on the site `nb_dbl`. `signoff run` passed drc, abutment (a 12.24 um row set
beside the 6.12 um rows), lvs and lef on it. OpenROAD 26Q2 placed three probes FIRM in a small
floorplan with `-additional_sites nb_dbl`, then `tapcell -distance 14`, global and detailed
placement; `check_placement` reported nothing. No fallback to CLASS BLOCK was needed, and
`nb_fa_glbb_1` is a CORE cell on `nb_dbl`.

## Faults

| fault | patch | caught by |
|---|---|---|
| carry island's body tap on VGND instead of vb_carry | `tests/faults/glbb_body_to_vgnd.patch` | lvs |
| strip between the carry and sum islands removed | `tests/faults/pwell_islands_merged.patch` | lvs |

Both are `[[fault]]` entries of `signoff/nudgebody.toml`, planted by `signoff run` in a copy of
the project on every CI run.

## Well junctions

The schematic holds MOS devices only, so the extracted netlist carries no well junction on the body
nets. The layout generator writes the net of every island and body n-well beside the GDS, and
`python -m nudgebody.junctions` adds the island to deep n-well and n-well to substrate junctions,
sized from the drawn wells, to the netlist that the characteriser and the studies simulate. From
`python -m nudgebody.studies.well_junctions` on the sizing landing (hand value of both junctions with
the net at half the supply, TT):

| body net | island (um2 / um) | n-well (um2 / um) | extracted to VPWR / VGND (fF) | junctions (fF) |
|---|---|---|---|---|
| vb_carry | 14.62 / 15.33 | 2.99 / 8.80 | 2.74 / 1.73 | 15.66 |
| vb_cout | 6.87 / 11.00 | 1.44 / 5.12 | 3.34 / 1.02 | 9.24 |
| vb_sout | 6.87 / 11.00 | 1.44 / 5.12 | 1.63 / 0.73 | 9.24 |
| vb_sum | 16.75 / 16.52 | 3.76 / 10.64 | 2.99 / 1.63 | 17.90 |

The junctions add 9 to 18 fF to each body net. On vb_sum an AC probe read 23.4 fF without them
and 41.4 fF with them (`tests/test_junctions.py`, before the sizing landing), and the adder's arcs
come out 3 to 6 % slower at 0.3 V with the history H. The netlist that the Liberty and `signoff`
both simulate carries them as linear capacitors at 0.15 V of reverse bias. The delays without
them, with the capacitors and with the kit's diode cards are in `doc/characterisation.md`.
