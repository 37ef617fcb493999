* nb_inv_1: inverter
* W values are rewritten by the sizing script; until it runs, NMOS is three times the PMOS width.
.subckt nb_inv_1 A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
