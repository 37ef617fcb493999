// Mirror full adder with zero body bias.
`timescale 1ns / 1ps
`celldefine
module nb_fa_zbb_1 (
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    assign COUT = (A & B) | (CIN & (A | B));
    assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
