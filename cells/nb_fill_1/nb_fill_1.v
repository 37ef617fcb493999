// Filler.
`celldefine
module nb_fill_1 (
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
);
endmodule
`endcelldefine
