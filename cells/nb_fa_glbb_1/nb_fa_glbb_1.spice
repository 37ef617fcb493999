* nb_fa_glbb_1: mirror full adder with gate-level body bias
* W values written by python -m nudgebody.sizing --write: each network is sized as a stack of
* its depth for equal rise and fall at TT 0.3 V, the narrower device at 0.42 um.
* The BBG followers have the widths kept by the sweep at equal leakage.
.subckt nb_fa_glbb_1 A B CIN COUT SUM VPWR VGND
* CARRY GATE, cob = !(A B + CIN (A + B))
XNCA nc1 A VGND vb_carry sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNCB nc1 B VGND vb_carry sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNCC cob CIN nc1 vb_carry sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNCA2 nc2 A VGND vb_carry sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNCB2 cob B nc2 vb_carry sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XPCA pc1 A VPWR vb_carry sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCB pc1 B VPWR vb_carry sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCC cob CIN pc1 vb_carry sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCA2 pc2 A VPWR vb_carry sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPCB2 cob B pc2 vb_carry sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SUM GATE, sb = !(A B CIN + cob (A + B + CIN))
XNSA ns1 A VGND vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNSB ns1 B VGND vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNSC ns1 CIN VGND vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNSX sb cob ns1 vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.55 l=0.15
XNSA3 ns2 A VGND vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15
XNSB3 ns3 B ns2 vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15
XNSC3 sb CIN ns3 vb_sum sky130_fd_pr__nfet_01v8_lvt w=1.83 l=0.15
XPSA ps1 A VPWR vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSB ps1 B VPWR vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSC ps1 CIN VPWR vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSX sb cob ps1 vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSA3 ps2 A VPWR vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSB3 ps3 B ps2 vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSC3 sb CIN ps3 vb_sum sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT INVERTERS
XNCO COUT cob VGND vb_cout sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPCO COUT cob VPWR vb_cout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNSO SUM sb VGND vb_sout sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15
XPSO SUM sb VPWR vb_sout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* BODY-BIAS GENERATORS, one a stage: followers from the stage output to its body net
XBNC VPWR cob vb_carry VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBPC VGND cob vb_carry VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBNS VPWR sb vb_sum VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBPS VGND sb vb_sum VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBNCO VPWR COUT vb_cout VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBPCO VGND COUT vb_cout VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XBNSO VPWR SUM vb_sout VGND sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
XBPSO VGND SUM vb_sout VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
