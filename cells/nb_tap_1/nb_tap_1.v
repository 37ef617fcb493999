// Well and substrate tap.
`celldefine
module nb_tap_1 (
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
);
endmodule
`endcelldefine
