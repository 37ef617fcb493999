# nb_fa_zbb_6

The zero-body-bias twin of `nb_fa_glbb_1` at equal leakage: six legs of the mirror full adder of
`nb_fa_zbb_1` in parallel, each with its own carry gate, sum gate and output inverter fingers. The
legs share only A, B, CIN, the stage outputs cob and sb, COUT and SUM; the devices and internal nets
of leg k end in `_k`. The sizing script writes the widths (NMOS 1.60 um, 1.83 um in the sum gate's
three-stack and 1.20 um in the inverters, every PMOS 0.43 um). The layout does not change them.

## Layout

The cell is double height on the site `nb_dbl`, 12.24 um, with VGND at y = 0 and 12.24 um and
VPWR at 6.12 um. Legs 1 to 3 are one row of `nudgebody/layout/rowcell.py` in the lower half, and legs 4 to
6 the same row drawn mirrored about VPWR in the upper half. Each row is a `RowCell` over that
subset of the schematic's devices, with the rails, n-well edge, implants and LVTN of any
single-height cell, so the two halves meet around VPWR as two abutted rows would and their n-wells
form one well from 2.9 to 9.34 um.

In each row, from the left: the three carry inverter fingers, a break, legs 1 and 2 (the second in
mirror order, so that they share a VGND contact), a break, leg 3 and the three sum inverter fingers
on its last VGND contact. Each leg keeps the Euler order and met1 tracks of `nb_fa_zbb_1`; COUT and
SUM get a met1 track (12) of their own as their fingers alternate with the supply. Two breaks are
the fewest a row of three legs can have: each leg's nc1 is an end of its diffusion path, and with
COUT and SUM there are six nodes of odd degree.

The two rows' copies of each shared net are joined inside the cell by one met2 vertical from its
met1 track in the lower row to its mirror in the upper row, over the VPWR rail. Its via sits on the
track where the met1 of the fewest other nets lies between the track and VPWR, nearest the middle
of the track. Every signal pin is the lower row's, once, on li1 on the template's tracks.

There is no tap diffusion in the cell. VPB and VNB are pins, labelled in each row as in any
single-height ZBB cell (`nwell.pin` beside VPWR, `pwell.pin` beside VGND); both VPB labels sit on
the one n-well. `nb_tap_1` cells beside the adder tie the bodies, one in each half. `signoff`'s drc
lays the cell between two stacks of them, the upper one flipped, and Magic's latch-up rules (LU.2,
LU.3, 15 um from a tap contact) pass: the middle of the cell is 12.19 um from the tap contacts on
either side. With the library's tap cell unset, in a scratch configuration, the same check reports
104 LU.2 and 90 LU.3 markers on the twin, so the rules are in force.

## Size

| cell | rows | width x height (um) | area (um2) |
|---|---|---|---|
| `nb_fa_zbb_6` | 2, three legs each | 23.46 x 12.24 | 287.15 |
| six-leg `nb_fa_zbb_1` of e0619a0, two tap columns inside | 1 | 46.46 x 6.12 | 284.34 |
| `nb_fa_glbb_1` | 2 | 31.74 x 12.24 | 388.50 |

The areas are the `area_um2` figures of the signoff runs named below. The twin needs `nb_tap_1`
cells beside it, 0.92 um wide in each half, where the old cell had its taps inside.

The width of a row, from the left:

| part | um |
|---|---|
| left edge to the first contact column, the first start at which A, B and CIN have a pad on a site track | 0.40 |
| 42 gates at 0.46 um, contact to contact | 19.32 |
| 8 contacts of cob, sb, COUT and SUM whose straps cross the channel, 0.23 um wider for the pads beside them | 1.84 |
| 4 contacts where the diffusion steps in width, 0.115 um wider on the wider device's side for the kit's poly.7 | 0.46 |
| 2 breaks, 0.52 um of diffusion spacing each | 1.04 |
| last contact to the right edge: diffusion end 0.125, 0.135 um clear, rounded up to 51 sites | 0.40 |
| total | 23.46 |

## Wiring

Each figure is the sum of every capacitor of the extracted netlist that has the net on one of its
terminals: to the rails and bodies and, whole, to every other net. The netlists are Magic's, from
`signoff extract` with parasitics "c" (no resistors).

| net | `nb_fa_zbb_6` (fF) | six-leg `nb_fa_zbb_1` (fF) | `nb_fa_glbb_1` (fF) |
|---|---|---|---|
| A | 24.10 | 23.54 | 9.86 |
| B | 24.05 | 23.73 | 8.88 |
| CIN | 17.02 | 16.38 | 7.68 |
| cob | 18.38 | 17.55 | 10.56 |
| sb | 14.72 | 14.97 | 7.49 |
| COUT | 3.00 | 2.50 | 6.13 |
| SUM | 3.08 | 2.56 | 5.04 |
| all capacitors of the cell | 105.72 | 98.60 | 83.68 |

The shared nets of the twin carry 0.3 to 0.8 fF more than in the single row, sb 0.25 fF less, and
the cell 7.2 % more in all. Each net runs on two met1 tracks of a row of three legs and a met2
vertical between them, where the single row had one track over six legs and two tap columns:

| net | `nb_fa_zbb_6`: met1 + met2 (um) | six-leg `nb_fa_zbb_1`: met1 (um) |
|---|---|---|
| cob | 2 x 19.10 + 6.46 = 44.65 | 40.05 |
| A | 2 x 17.43 + 5.78 = 40.63 | 36.54 |
| sb | 2 x 16.16 + 5.10 = 37.42 | 37.52 |
| B | 2 x 17.43 + 4.42 = 39.27 | 37.46 |
| CIN | 2 x 17.43 + 3.06 = 37.91 | 35.62 |
| COUT, SUM | 2 x 1.21 + 3.74 = 6.15 | 3.52 |

The vertical of a net on a low track is longer, since the two rows mirror each other. The
GLBB adder has one leg, so its nets carry 37 to 57 % of the twin's; its own figure in `signoff`'s pex
(136.64 fF) is on its annotated netlist, which adds the well junctions.

## How it was measured

- `nb_fa_zbb_6` and `nb_fa_glbb_1`: `make gds lef extract annotate` on the poly.7 landing, which
  runs `signoff extract -D annotated= signoff/nudgebody.toml` and writes
  `build/extracted/CELL.spice`, then `signoff run signoff/nudgebody.toml`. Its netlist of the
  twin holds the same capacitors, and its `nb_fa_zbb_6.wiring_fF` is 105.72.
- The six-leg cell: `cells/nb_fa_zbb_1/layout.py`, `nb_fa_zbb_1.spice`, `.v` and `.lef` of commit
  e0619a0 in a scratch folder outside the project, built with this branch's `nudgebody`, and
  `signoff extract` and `signoff run --only lvs,pex` there on a configuration of that one cell
  (lvs passed, `nb_fa_zbb_1.wiring_fF` 98.60, `area_um2` 284.34). The layout that the test fixture
  `tapped_adder` (`tests/conftest.py`) builds in memory has the same shapes.
- The per-net sums and the wire lengths were read from those netlists and from the generators'
  tracks with a short script that is not in the project.
