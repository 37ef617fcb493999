* nb_tie_1: tie-high and tie-low outputs
* Each output is the drain of a device whose gate is held by a diode-connected device of the other
* type, so that no gate of the block sits on a rail and the cell has one stable state at power-up.
.subckt nb_tie_1 HI LO VPWR VGND VPB VNB
* TIE HIGH
XND lowg lowg VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP HI lowg VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TIE LOW
XPD highg highg VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN LO highg VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
.ends
