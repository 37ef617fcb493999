// Inverter.
`timescale 1ns / 1ps
`celldefine
module nb_inv_1 (
    input  A,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    assign Y = ~A;
endmodule
`endcelldefine
