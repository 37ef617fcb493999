* nb_latch_1: register-file latch bit, transparent while GATE is high
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
.subckt nb_latch_1 D GATE Q VPWR VGND VPB VNB
* LOCAL GATE INVERSION
XNG gb GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPG gb GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* INPUT TRANSMISSION GATE, on while GATE is high
XNT m GATE D VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPT m gb D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* STORING LOOP, the feedback inverter clocked off while GATE is high
XNF qb m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPF qb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK1 nk gb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNK2 m qb nk VNB sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XPK1 pk GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK2 m qb pk VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
