module citra_seq (bias_en,
    clamp,
    clk,
    ...);
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(gate_enable),
    .GCLK(gated_clock),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__or2b_1 sync_clock_cell (.A(clknet_1_0__leaf_clk),
    .B_N(net9),
    .X(sync_clock));
endmodule
