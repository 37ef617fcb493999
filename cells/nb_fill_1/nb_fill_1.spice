* nb_fill_1: filler, rails and wells only
.subckt nb_fill_1 VPWR VGND VPB VNB
.ends
