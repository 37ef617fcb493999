* a cell with two body nets carrying junction capacitors, written for the test
.subckt nb_bodies A Y VPWR VGND
XN Y A VGND vb_n sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XP Y A VPWR vb_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 vb_n VPWR 1e-15
Cjunction_island_vb_n vb_n VPWR 9e-15 m={sw_func_pw_dnw_cj}
Cjunction_well_vb_p VGND vb_p 4e-15 m={sw_func_nw_pw_cj}
Cjunction_well_vb_n VGND vb_n 2e-15 m={sw_func_nw_pw_cj}
.ends nb_bodies
