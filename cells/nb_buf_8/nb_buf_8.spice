* nb_buf_8: word-line buffer, X = A, two inverters of two and eight fingers of nb_inv_1
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
* SIZING
* A word line reaches 16 latch GATE pins (4.91 fF each in lib/nudgebody__tt_027C_0v30.lib) and about
* 90 um of met1 along the row (16 latches of 5.52 um, 0.1 fF/um estimated), so about 88 fF. With the
* nb_inv_1 input at 2.29 fF in the same file, eight fingers present 18 fF, a stage effort of 5 on the
* output stage, and two fingers present 4.6 fF, a stage effort of 4 on the first, so each stage
* works near FO4.
.subckt nb_buf_8 A X VPWR VGND VPB VNB
* FIRST STAGE, two fingers
XN1 ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN2 ab A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT STAGE, eight fingers
XN3 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN4 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN5 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN6 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN7 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN8 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN9 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XN10 X ab VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XP3 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP9 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
