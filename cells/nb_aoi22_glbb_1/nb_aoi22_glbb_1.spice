* nb_aoi22_glbb_1: AOI22 read-select stage with gate-level body bias
* W values are rewritten by the sizing script; until it runs, NMOS is three times the PMOS width
* and the BBG devices are minimum size.
.subckt nb_aoi22_glbb_1 A1 A2 B1 B2 Y VPWR VGND
* PULL-DOWN, Y = !(A1 A2 + B1 B2)
XNA1 Y A1 na vb_y sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNA2 na A2 VGND vb_y sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNB1 Y B1 nb vb_y sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNB2 nb B2 VGND vb_y sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
* PULL-UP
XPA1 pm A1 VPWR vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 pm A2 VPWR vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 Y B1 pm vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 Y B2 pm vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* BODY-BIAS GENERATOR, followers from Y to the body net
XBN VPWR Y vb_y VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XBP VGND Y vb_y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
