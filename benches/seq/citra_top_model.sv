// Behavioural model of the filter's analog top as its wake-up sequencer sees it.

`timescale 1ns / 1ps

// The times are the wake-up budget's phases less a margin, not transistor figures, except the
// gate short's 0.4 us, which is the main amplifier's own delay.
module citra_top_model #(
  parameter real BIAS_SETTLE_NS = 1000.0,   // bias lines after bias_en
  parameter real GATE_RELEASE_NS = 400.0,   // class AB gate short after cm_rst falls
  parameter real FILTER_SETTLE_NS = 400.0   // outputs after the clamp opens
) (
  input logic bias_en,
  input logic cm_rst,
  input logic clamp,
  input logic ready
);

  int errors = 0;

  // STATE OF THE ANALOG TOP
  logic bias_on = 1'b0;
  logic cm_free = 1'b0;          // common-mode loop running
  logic cm_from_bias = 1'b0;     // ... and released onto settled bias
  logic clamp_open = 1'b0;
  logic clamp_from_cm = 1'b0;    // ... and opened onto a settled common mode
  realtime bias_on_at;
  realtime cm_free_at;
  realtime clamp_open_at;

  function automatic bit bias_settled();
    return bias_on && $realtime - bias_on_at >= BIAS_SETTLE_NS;
  endfunction

  function automatic bit cm_settled();
    return bias_settled() && cm_free && cm_from_bias && $realtime - cm_free_at >= GATE_RELEASE_NS;
  endfunction

  function automatic bit filter_settled();
    return cm_settled() && clamp_open && clamp_from_cm && $realtime - clamp_open_at >= FILTER_SETTLE_NS;
  endfunction

  task automatic complain(input string what);
    errors++;
    $display("FAIL %0.3f ns: analog top: %s", $realtime, what);
  endtask

  // BIAS
  // Only clean levels move the model; unknown levels are the bench's concern.
  always @(bias_en) begin
    if (bias_en === 1'b1 && !bias_on) begin
      bias_on = 1'b1;
      bias_on_at = $realtime;
    end else if (bias_en === 1'b0) begin
      bias_on = 1'b0;
    end
  end

  // COMMON-MODE RESET
  // The main amplifier's gate short falls about 0.4 us after cm_rst, and the common mode is not
  // final before it does.
  always @(cm_rst) begin
    if (cm_rst === 1'b0 && !cm_free) begin
      cm_free = 1'b1;
      cm_free_at = $realtime;
      cm_from_bias = bias_settled();
      if (!cm_from_bias) complain("common-mode reset released before the bias settled");
    end else if (cm_rst === 1'b1) begin
      cm_free = 1'b0;
    end
  end

  // CLAMP
  always @(clamp) begin
    if (clamp === 1'b0 && !clamp_open) begin
      clamp_open = 1'b1;
      clamp_open_at = $realtime;
      clamp_from_cm = cm_settled();
      if (cm_rst !== 1'b0) complain("clamp released while the common-mode reset is held");
      else if (!clamp_from_cm) complain("clamp released before the common mode settled");
    end else if (clamp === 1'b1) begin
      clamp_open = 1'b0;
    end
  end

  // READY
  always @(posedge ready) begin
    if (ready === 1'b1 && !filter_settled()) complain("ready raised before the filter settled");
  end

endmodule
