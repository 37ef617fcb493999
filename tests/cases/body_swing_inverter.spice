* a GLBB inverter with its BBG on vb_y, written for the body-swing tests
.subckt nb_bbg_inv A Y VPWR VGND
XN Y A VGND vb_y sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XP Y A VPWR vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBN VPWR Y vb_y VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBP VGND Y vb_y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 A vb_y 1e-16
Cjunction_island_vb_y vb_y VPWR 5e-15 m={sw_func_pw_dnw_cj}
Cjunction_well_vb_y VGND vb_y 2e-15 m={sw_func_nw_pw_cj}
.ends nb_bbg_inv
