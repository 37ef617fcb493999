// Three GLBB adders in a carry chain, a small routed block for the timing study's tests.
module acc16 (a, x, cout, sum);
    input  [2:0] a;
    input  [2:0] x;
    output       cout;
    output [2:0] sum;

    wire carry_in;
    wire carry1;
    wire carry2;

    nb_tie_1 tie (.LO(carry_in));
    nb_fa_glbb_1 bit0 (.A(a[0]), .B(x[0]), .CIN(carry_in), .COUT(carry1), .SUM(sum[0]));
    nb_fa_glbb_1 bit1 (.A(a[1]), .B(x[1]), .CIN(carry1), .COUT(carry2), .SUM(sum[1]));
    nb_fa_glbb_1 bit2 (.A(a[2]), .B(x[2]), .CIN(carry2), .COUT(cout), .SUM(sum[2]));
endmodule
