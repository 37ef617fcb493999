# nb_fa_zbb_1

The mirror full adder with zero body bias, one leg at the library's unit widths: a carry gate
(cob), a sum gate (sb) and an output inverter for each, 28 devices. It is 8.74 by 6.12 um (19
sites of `nb_core`, 53.49 um2), and brings its bodies out as VPB and VNB for `nb_tap_1` to tie. Up
to commit e0619a0 this name held the six-leg twin at the GLBB adder's leakage, in one 46.46 um row
with two tap columns; that cell is now `nb_fa_zbb_6`, double height, without taps
(`cells/nb_fa_zbb_6/README.md`).

`layout.py` draws one row of `nudgebody/layout/rowcell.py`: the carry inverter, a break, the leg in its
Euler order from nc1 to VGND, and the sum inverter on the leg's last VGND contact. nc1 and ns1
(pc1 and ps1) are joined on li1 beside the diffusion, and the gate nets on met1 tracks in the
channel. The twin draws its rows from this cell's `LEG`, `TRACKS`, `OUTPUT_TRACK` and `fits`.

The diffusion steps in width at two contact columns, from XNCA2 (1.55 um) to the 1.83 um stack
XNSA3, and from XNSC (1.55 um) to the 1.17 um XNSO. The kit's poly.7 asks for 0.25 um of diffusion
past a gate, which a step counts against, so the generator gives such a column the wide gap on the
wider device's side and the step lies 0.27 um past that gate. The narrower gate keeps 0.155 um to
the step, over the 0.075 um of poly on field to diffusion. The two steps cost the cell one site.

`signoff run signoff/nudgebody.toml` passes these checks on it on the poly.7 landing: drc with no
violation between taps, 28 devices and 9 ports in lvs, and 18.61 fF of wiring in pex. `make feol`
finds no poly.7 or npc.4 marker in it on the npc.4 landing.
