module shift_register (
    input clk,
    input reset_n,
    input d,
    output reg [3:0] q
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 4'b0;
        else
            q <= {q[2:0], d};
endmodule

module paths_sample (
    input clk,
    input reset_n,
    input d,
    input enable,
    input scan_enable,
    input scan_in,
    output [3:0] q,
    output high_latch_q,
    output low_latch_q,
    output scan_q
);
    wire gated_clk;

    shift_register shift (.clk(clk), .reset_n(reset_n), .d(d), .q(q));

    // Yosys warns on every latch that it infers, always_latch included, so the
    // two latches are its generic latch cells, which dfflibmap maps all the same.
    \$_DLATCH_P_ high_latch (.E(clk), .D(q[1]), .Q(high_latch_q));
    \$_DLATCH_NN0_ low_latch (.E(clk), .R(reset_n), .D(q[2]), .Q(low_latch_q));

    sg13g2_slgcp_1 clock_gate (.CLK(clk), .GATE(enable), .SCE(scan_enable), .GCLK(gated_clk));
    sg13g2_sdfrbpq_1 scan_flop (.CLK(gated_clk), .D(q[3]), .RESET_B(reset_n), .SCD(scan_in), .SCE(scan_enable), .Q(scan_q));
endmodule
