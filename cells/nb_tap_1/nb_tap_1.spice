* nb_tap_1: well and substrate tap; VPB is tied to VPWR and VNB to VGND in the layout
.subckt nb_tap_1 VPWR VGND VPB VNB
.ends
