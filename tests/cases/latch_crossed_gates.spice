* a latch whose two transmission gates swap nets across the channel, written for the test
.subckt nb_crossed D GATE Q VPWR VGND VPB VNB
XNG gb GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPG gb GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT m GATE D VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPT m gb D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNF qb m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPF qb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI f qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPI f qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNB m gb f VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPB m GATE f VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
