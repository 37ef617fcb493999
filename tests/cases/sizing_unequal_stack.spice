* a full-adder carry gate whose series device XNCC is narrower than the pair below it
.subckt carry A B CIN cob VPWR VGND VPB VNB
XNCA nc1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNCB nc1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNCC cob CIN nc1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XPCA pc1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCB pc1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCC cob CIN pc1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
