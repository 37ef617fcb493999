.subckt nb_bad A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26
.ends
