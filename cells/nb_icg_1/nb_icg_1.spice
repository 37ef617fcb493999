* nb_icg_1: write clock gate, GCLK = CLK and GATE latched while CLK is low
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
.subckt nb_icg_1 CLK GATE GCLK VPWR VGND VPB VNB
* CLOCK INVERSION
XNC cb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPC cb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* ENABLE LATCH, transparent while CLK is low
XNT m cb GATE VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPT m CLK GATE VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNF eb m VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPF eb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNK1 nk CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.15
XNK2 m eb nk VNB sky130_fd_pr__nfet_01v8_lvt w=1.53 l=0.15
XPK1 pk cb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPK2 m eb pk VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* GCLK = !(cb | eb)
XNA GCLK cb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XNE GCLK eb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPA pn cb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPE GCLK eb pn VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
