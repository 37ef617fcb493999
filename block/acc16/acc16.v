// Accumulator acc16: an 8 by 16 latch register file read into three 16-bit ripple-carry adders.
module acc16 (
    input         clk,
    input         we,
    input  [2:0]  waddr,
    input  [2:0]  raddr,
    input  [15:0] x,
    output [15:0] sum,
    output        cout,
    output [15:0] sum_zbb,
    output        cout_zbb,
    output [15:0] sum_unit,
    output        cout_unit
);
    // CLOCKS
    wire       clk_n;          // master row gate, high while clk is low
    wire [7:0] write_enable;
    wire [7:0] gated_clock;
    wire [7:0] word_gate;      // buffered gated clock, 16 latch GATEs

    nb_inv_4 master_clock (.A(clk), .Y(clk_n));

    assign write_enable = we ? 8'b1 << waddr : 8'b0;

    genvar w, i, p;
    generate
        for (w = 0; w < 8; w = w + 1) begin : write_port
            nb_icg_1 clock_gate (.CLK(clk), .GATE(write_enable[w]), .GCLK(gated_clock[w]));
            nb_buf_8 clock_driver (.A(gated_clock[w]), .X(word_gate[w]));
        end
    endgenerate

    // REGISTER FILE
    reg  [15:0] master;
    wire [15:0] word [0:7];

    always @(*)
        if (clk_n)
            master = sum;

    generate
        for (w = 0; w < 8; w = w + 1) begin : words
            reg [15:0] bits;

            always @(*)
                if (word_gate[w])
                    bits = master;

            assign word[w] = bits;
        end
    endgenerate

    // READ SELECT
    wire [7:0] read_decode;
    wire [7:0] read_select;    // 16 AOI22 select inputs each

    assign read_decode = 8'b1 << raddr;

    generate
        for (w = 0; w < 8; w = w + 1) begin : read_port
            nb_buf_8 select_driver (.A(read_decode[w]), .X(read_select[w]));
        end
    endgenerate

    // READ MERGE AND ADDERS
    wire [16:0] carry_glbb;
    wire [16:0] carry_zbb;
    wire [16:0] carry_unit;
    wire        carry_in;

    nb_tie_1 carry_tie (.HI(), .LO(carry_in));

    assign carry_glbb[0] = carry_in;
    assign carry_zbb[0]  = carry_in;
    assign carry_unit[0] = carry_in;

    generate
        for (i = 0; i < 16; i = i + 1) begin : slices
            wire [3:0] pair_n;     // low when either word of the pair is selected and holds a one
            wire [1:0] half;
            wire       operand_n;
            wire       operand;
            wire       twin_a;
            wire       twin_b;
            wire       late_n;
            wire       late;

            for (p = 0; p < 4; p = p + 1) begin : pairs
                nb_aoi22_glbb_1 read_select_gate (
                    .A1(word[2 * p][i]), .A2(read_select[2 * p]),
                    .B1(word[2 * p + 1][i]), .B2(read_select[2 * p + 1]),
                    .Y(pair_n[p])
                );
            end

            nb_nand2_1 merge_low (.A(pair_n[0]), .B(pair_n[1]), .Y(half[0]));
            nb_nand2_1 merge_high (.A(pair_n[2]), .B(pair_n[3]), .Y(half[1]));
            nb_nor2_1 merge (.A(half[0]), .B(half[1]), .Y(operand_n));
            nb_inv_1 polarity (.A(operand_n), .Y(operand));

            // The GLBB adder takes x through two inverters, so that a new x, which changes at the
            // rising clk edge, reaches the master row only after clk_n has closed it
            nb_inv_1 hold_delay_first (.A(x[i]), .Y(late_n));
            nb_inv_1 hold_delay_second (.A(late_n), .Y(late));

            nb_fa_glbb_1 adder_glbb (
                .A(operand), .B(late), .CIN(carry_glbb[i]),
                .COUT(carry_glbb[i + 1]), .SUM(sum[i])
            );

            // The twin's inputs are six legs wide, so they get their own drivers
            nb_buf_8 twin_a_driver (.A(operand), .X(twin_a));
            nb_buf_8 twin_b_driver (.A(x[i]), .X(twin_b));
            nb_fa_zbb_6 adder_zbb (
                .A(twin_a), .B(twin_b), .CIN(carry_zbb[i]),
                .COUT(carry_zbb[i + 1]), .SUM(sum_zbb[i])
            );

            nb_fa_zbb_1 adder_unit (
                .A(operand), .B(x[i]), .CIN(carry_unit[i]),
                .COUT(carry_unit[i + 1]), .SUM(sum_unit[i])
            );
        end
    endgenerate

    assign cout      = carry_glbb[16];
    assign cout_zbb  = carry_zbb[16];
    assign cout_unit = carry_unit[16];
endmodule
