// Wake-up sequencer that brings the filter out of power-down.

module citra_seq #(
  parameter int BIAS_CYCLES = 40,     // bias on, common-mode reset and clamp held
  parameter int RELEASE_CYCLES = 16,  // common-mode reset released, clamp held
  parameter int SETTLE_CYCLES = 16    // clamp released, settling
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic bias_en,
  output logic cm_rst,
  output logic clamp,
  output logic ready
);

  // RESET AND CLOCKS
  localparam int SYNC_CYCLES = 3;  // two synchroniser edges and the first gated edge
  localparam int WAKE_CYCLES = SYNC_CYCLES + BIAS_CYCLES + RELEASE_CYCLES + SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(BIAS_CYCLES);

  logic run_n;         // asynchronous reset, active low
  logic sync_clock;
  logic gated_clock;
  logic gate_enable;

  assign run_n = rst_n & ~pd;

  // The synchroniser's clock is clk forced high in reset. Its flops then see no edge in power-down,
  // where a free clock would cost 0.7 uA a flop at fast_hot, and a release never makes a rising
  // edge. Both cells are instances so that synthesis keeps them and only their clock pins toggle.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2b_1 sync_clock_cell (.A(clk), .B_N(run_n), .X(sync_clock));
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clock));
`else
  logic gate_latched;

  assign sync_clock = clk | ~run_n;

  always_latch begin
    if (!clk) gate_latched = gate_enable;
  end

  assign gated_clock = clk & gate_latched;
`endif

  // PD RELEASE SYNCHRONISER
  logic sync_first;
  logic sync_done;

  always_ff @(posedge sync_clock or negedge run_n) begin
    if (!run_n) begin
      sync_first <= 1'b0;
      sync_done <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      sync_done <= sync_first;
    end
  end

  // The enable changes just after a rising clk edge, so the gate's latch takes it while clk is low
  // and the first gated pulse is whole. The gate closes again once ready is set, so the counter
  // stays quiet beside the filter.
  assign gate_enable = sync_done & ~ready;

  // PHASE COUNTER
  // Every flop resets to zero, so a two-state simulator that starts in reset is already there.
  logic [COUNT_BITS-1:0] count;
  logic cm_released;
  logic clamp_released;

  always_ff @(posedge gated_clock or negedge run_n) begin
    if (!run_n) begin
      bias_en <= 1'b0;
      cm_released <= 1'b0;
      clamp_released <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (!bias_en) begin
      bias_en <= 1'b1;
      count <= COUNT_BITS'(BIAS_CYCLES - 1);
    end else if (count != '0) begin
      count <= count - 1'b1;
    end else if (!cm_released) begin
      cm_released <= 1'b1;
      count <= COUNT_BITS'(RELEASE_CYCLES - 1);
    end else if (!clamp_released) begin
      clamp_released <= 1'b1;
      count <= COUNT_BITS'(SETTLE_CYCLES - 1);
    end else begin
      ready <= 1'b1;
    end
  end

  assign cm_rst = ~cm_released;
  assign clamp = ~clamp_released;

  // PARAMETER CHECK
  if (RELEASE_CYCLES > BIAS_CYCLES || SETTLE_CYCLES > BIAS_CYCLES || WAKE_CYCLES * 31.25 > 3000.0) begin : gen_phase_check
    $error("phase lengths do not fit the counter or the 3 us wake-up");
  end

endmodule
