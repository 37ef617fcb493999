* a four-input NAND, deeper than the stacks that the sizing study sizes
.subckt nand4 A B C D Y VPWR VGND VPB VNB
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XN3 n2 C n3 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XN4 n3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
