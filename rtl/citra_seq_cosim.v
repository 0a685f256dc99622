// Flat-vector shell around the sequencer for ngspice's d_cosim.

// The top level's ports are reordered by Verilator, so the shell has one input and one output vector.
// In d_cosim the first node of each bracket list is the highest bit:
//   din[2] pd, din[1] rst_n, din[0] clk
//   dout[3] ready, dout[2] clamp, dout[1] cm_rst, dout[0] bias_en
module citra_seq_cosim (
  input  wire [2:0] din,
  output wire [3:0] dout
);

  citra_seq sequencer (
    .clk(din[0]),
    .rst_n(din[1]),
    .pd(din[2]),
    .bias_en(dout[0]),
    .cm_rst(dout[1]),
    .clamp(dout[2]),
    .ready(dout[3])
  );

endmodule
