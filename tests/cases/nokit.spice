.subckt nb_nokit A Y VPWR VGND VPB VNB
XN Y A VGND VNB nokit_fd_pr__nfet w=1.26 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
