* a full-adder carry gate whose XNCB width cannot be read
.subckt carry A B CIN cob VPWR VGND VPB VNB
XNCA nc1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNCB nc1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.2x6 l=0.15
XNCC cob CIN nc1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
.ends
