// Mirror full adder with gate-level body bias.
`timescale 1ns / 1ps
`celldefine
module nb_fa_glbb_1 (
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM,
    inout  VPWR,
    inout  VGND
);
    assign COUT = (A & B) | (CIN & (A | B));
    assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
