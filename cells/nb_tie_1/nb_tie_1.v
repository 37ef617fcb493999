// Tie-high and tie-low.
`celldefine
module nb_tie_1 (
    output HI,
    output LO,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
