* nb_latch_unclocked: latch bit with an always-on minimum feedback inverter, for the topology
* study of nb_latch_1 only; it is no library cell.
.subckt nb_latch_unclocked D GATE Q VPWR VGND VPB VNB
* LOCAL GATE INVERSION
XNG gb GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPG gb GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* INPUT TRANSMISSION GATE, on while GATE is high
XNT m GATE D VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPT m gb D VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* STORING LOOP, the feedback inverter at minimum width and always on
XNF qb m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPF qb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK m qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPK m qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT
XNO Q qb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPO Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
