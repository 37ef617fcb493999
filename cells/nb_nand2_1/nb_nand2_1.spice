* nb_nand2_1: two-input NAND
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
.subckt nb_nand2_1 A B Y VPWR VGND VPB VNB
XNA Y A nn VNB sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNB nn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
