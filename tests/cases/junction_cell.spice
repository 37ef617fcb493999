* a cell with two body nets, written for the test
.subckt nb_wells A Y VPWR VGND
XN Y A VGND vb_a sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP Y A VPWR vb_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 vb_a VPWR 1e-15
.ends nb_wells
