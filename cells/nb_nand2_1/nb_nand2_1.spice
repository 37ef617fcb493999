* nb_nand2_1: two-input NAND
* W values are rewritten by the sizing script; until it runs, NMOS is three times the PMOS width and
* the series NMOS keep equal widths.
.subckt nb_nand2_1 A B Y VPWR VGND VPB VNB
XNA Y A nn VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XNB nn B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
