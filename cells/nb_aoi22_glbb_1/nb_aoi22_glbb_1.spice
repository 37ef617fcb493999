* nb_aoi22_glbb_1: AOI22 read-select stage with gate-level body bias
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
* The BBG followers have the widths kept by the sweep at equal leakage.
.subckt nb_aoi22_glbb_1 A1 A2 B1 B2 Y VPWR VGND
* PULL-DOWN, Y = !(A1 A2 + B1 B2)
XNA1 Y A1 na vb_y sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNA2 na A2 VGND vb_y sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNB1 Y B1 nb vb_y sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNB2 nb B2 VGND vb_y sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
* PULL-UP
XPA1 pm A1 VPWR vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPA2 pm A2 VPWR vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB1 Y B1 pm vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB2 Y B2 pm vb_y sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* BODY-BIAS GENERATOR, followers from Y to the body net
XBN VPWR Y vb_y VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBP VGND Y vb_y VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
