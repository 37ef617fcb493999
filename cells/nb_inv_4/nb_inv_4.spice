* nb_inv_4: inverter, four fingers of nb_inv_1
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
.subckt nb_inv_4 A Y VPWR VGND VPB VNB
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
