// Self-checking testbench of the wake-up sequencer around a model of the analog top.

`timescale 1ns / 1ps

module citra_seq_tb;

  // CLOCK AND LIMITS
  localparam real PERIOD = 31.25;           // 32 MHz
  localparam real WAKE_LIMIT_NS = 3000.0;   // pd release to ready
  localparam real TIME_LIMIT_NS = 500000.0;

  logic clk;
  logic rst_n;
  logic pd;
  bit clock_on = 1'b0;

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  // Stopped clocks rest low, and a restart begins with a rising edge on the same grid.
  task automatic stop_clock();
    @(negedge clk);
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  // DESIGN AND MODEL
  logic bias_en;
  logic cm_rst;
  logic clamp;
  logic ready;

  citra_seq dut (
    .clk(clk),
    .rst_n(rst_n),
    .pd(pd),
    .bias_en(bias_en),
    .cm_rst(cm_rst),
    .clamp(clamp),
    .ready(ready)
  );

  citra_top_model analog (
    .bias_en(bias_en),
    .cm_rst(cm_rst),
    .clamp(clamp),
    .ready(ready)
  );

  // A second copy powers on from pd alone, with rst_n tied high as the system bench has it.
  logic pd_only;
  logic [3:0] pd_only_outputs;

  citra_seq pd_only_dut (
    .clk(clk),
    .rst_n(1'b1),
    .pd(pd_only),
    .bias_en(pd_only_outputs[3]),
    .cm_rst(pd_only_outputs[2]),
    .clamp(pd_only_outputs[1]),
    .ready(pd_only_outputs[0])
  );

  // Phase lengths come from the sequencer itself.
  int sync_cycles = dut.SYNC_CYCLES;
  int bias_cycles = dut.BIAS_CYCLES;
  int release_cycles = dut.RELEASE_CYCLES;
  int settle_cycles = dut.SETTLE_CYCLES;
  int wake_cycles = dut.WAKE_CYCLES;

  // Output patterns as {bias_en, cm_rst, clamp, ready}
  localparam logic [3:0] SAFE = 4'b0110;
  localparam logic [3:0] BIAS = 4'b1110;
  localparam logic [3:0] RELEASE = 4'b1010;
  localparam logic [3:0] SETTLE = 4'b1000;
  localparam logic [3:0] READY = 4'b1001;

  wire [3:0] outputs = {bias_en, cm_rst, clamp, ready};

  function automatic string output_name(input int bit_index);
    case (bit_index)
      3: return "bias_en";
      2: return "cm_rst";
      1: return "clamp";
      default: return "ready";
    endcase
  endfunction

  // RESULTS
  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // OUTPUT EDGES SINCE THE LAST MARK
  int clock_edges;
  int bias_rises, bias_falls, cm_rises, cm_falls, clamp_rises, clamp_falls, ready_rises, ready_falls;
  int bias_rise_edge;
  realtime bias_rise_at, cm_fall_at, clamp_fall_at, ready_rise_at;

  task automatic mark();
    clock_edges = 0;
    bias_rises = 0;
    bias_falls = 0;
    cm_rises = 0;
    cm_falls = 0;
    clamp_rises = 0;
    clamp_falls = 0;
    ready_rises = 0;
    ready_falls = 0;
  endtask

  function automatic int output_changes();
    return bias_rises + bias_falls + cm_rises + cm_falls + clamp_rises + clamp_falls + ready_rises + ready_falls;
  endfunction

  always @(posedge clk) clock_edges++;

  always @(bias_en) begin
    if (bias_en === 1'b1) begin
      bias_rises++;
      bias_rise_at = $realtime;
      bias_rise_edge = clock_edges;
    end else if (bias_en === 1'b0) begin
      bias_falls++;
    end
  end

  always @(cm_rst) begin
    if (cm_rst === 1'b0) begin
      cm_falls++;
      cm_fall_at = $realtime;
    end else if (cm_rst === 1'b1) begin
      cm_rises++;
    end
  end

  always @(clamp) begin
    if (clamp === 1'b0) begin
      clamp_falls++;
      clamp_fall_at = $realtime;
    end else if (clamp === 1'b1) begin
      clamp_rises++;
    end
  end

  always @(ready) begin
    if (ready === 1'b1) begin
      ready_rises++;
      ready_rise_at = $realtime;
    end else if (ready === 1'b0) begin
      ready_falls++;
    end
  end

  // INTERNAL ACTIVITY
  int flop_changes = 0;
  int internal_changes = 0;
  int gated_edges = 0;

  always @(posedge dut.gated_clock) gated_edges++;

  always @(dut.sync_first or dut.sync_done or dut.count or dut.bias_en or dut.cm_released
           or dut.clamp_released or dut.ready)
    flop_changes++;

  always @(dut.sync_first or dut.sync_done or dut.count or dut.bias_en or dut.cm_released
           or dut.clamp_released or dut.ready or dut.sync_clock or dut.gate_latched or dut.gated_clock)
    internal_changes++;

  // RULES AT EVERY NANOSECOND
  // Samples sit 0.3 ns off the grid of clock edges and stimuli, so they never share a time step
  // with a change. A broken rule is counted once, when it starts.
  bit sampling = 1'b0;
  bit reset_test = 1'b0;
  logic [7:0] unknown_seen = '0;
  logic [4:0] broken_before = '0;

  initial begin
    #10.3;
    forever begin
      if (sampling) sample();
      #1;
    end
  end

  task automatic sample();
    logic [4:0] broken;
    logic [7:0] unknown;

    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      unknown[bit_index + 4] = $isunknown(outputs[bit_index]);
      unknown[bit_index] = $isunknown(pd_only_outputs[bit_index]);
    end
    broken[0] = $isunknown(outputs);
    broken[1] = cm_rst !== 1'b1 && bias_en !== 1'b1;
    broken[2] = clamp !== 1'b1 && cm_rst !== 1'b0;
    broken[3] = ready !== 1'b0 && clamp !== 1'b0;
    broken[4] = (pd !== 1'b0 || rst_n !== 1'b1) && outputs !== SAFE;

    // Unknown outputs in the reset test go to their own figure, and the rules wait for known levels.
    if (reset_test) begin
      unknown_seen |= unknown;
      if (broken[0]) broken = '0;
    end

    if (broken[0] && !broken_before[0]) check(0, $sformatf("output unknown: %b", outputs));
    if (broken[1] && !broken_before[1]) check(0, "common-mode reset released with the bias off");
    if (broken[2] && !broken_before[2]) check(0, "clamp released while the common-mode reset is held");
    if (broken[3] && !broken_before[3]) check(0, "ready raised while the clamp is held");
    if (broken[4] && !broken_before[4]) check(0, $sformatf("outputs %b in power-down or reset", outputs));
    broken_before = broken;
  endtask

  // WAKE-UP
  function automatic int cycles(input realtime from, input realtime to);
    return $rtoi((to - from) / PERIOD + 0.5);
  endfunction

  // Called with the edges marked at the release (or at the clock's restart).
  task automatic expect_wake(input string name, input realtime start);
    int flops_from;
    int gated_from;

    while (ready !== 1'b1 && $realtime - start < WAKE_LIMIT_NS + 4 * PERIOD) #1;
    check(ready === 1'b1, {name, ": ready never rose"});
    if (ready !== 1'b1) return;

    check(bias_rises == 1 && cm_falls == 1 && clamp_falls == 1 && ready_rises == 1
          && bias_falls == 0 && cm_rises == 0 && clamp_rises == 0 && ready_falls == 0,
          $sformatf("%s: outputs changed %0d times, not once each", name, output_changes()));
    check(start < bias_rise_at && bias_rise_at < cm_fall_at && cm_fall_at < clamp_fall_at
          && clamp_fall_at < ready_rise_at,
          $sformatf("%s: phases out of order (bias_en %0.2f, cm_rst %0.2f, clamp %0.2f, ready %0.2f ns)",
                    name, bias_rise_at - start, cm_fall_at - start, clamp_fall_at - start, ready_rise_at - start));
    check(bias_rise_edge == sync_cycles,
          $sformatf("%s: bias_en rose on clock edge %0d, not %0d", name, bias_rise_edge, sync_cycles));
    check(cycles(bias_rise_at, cm_fall_at) == bias_cycles,
          $sformatf("%s: bias phase of %0d cycles, not %0d", name, cycles(bias_rise_at, cm_fall_at), bias_cycles));
    check(cycles(cm_fall_at, clamp_fall_at) == release_cycles,
          $sformatf("%s: release phase of %0d cycles, not %0d", name, cycles(cm_fall_at, clamp_fall_at), release_cycles));
    check(cycles(clamp_fall_at, ready_rise_at) == settle_cycles,
          $sformatf("%s: settle phase of %0d cycles, not %0d", name, cycles(clamp_fall_at, ready_rise_at), settle_cycles));
    check(ready_rise_at - start <= WAKE_LIMIT_NS,
          $sformatf("%s: ready %0.1f ns after the release", name, ready_rise_at - start));

    // The clock gate must close once ready is set.
    repeat (2) @(posedge clk);
    mark();
    flops_from = flop_changes;
    gated_from = gated_edges;
    repeat (8) @(posedge clk);
    check(outputs === READY && output_changes() == 0 && flop_changes == flops_from,
          $sformatf("%s: outputs %b or the counter moved after ready", name, outputs));
    check(gated_edges == gated_from, $sformatf("%s: %0d gated clock edges after ready", name, gated_edges - gated_from));
  endtask

  // Releases pd a given time after a rising edge, so that every release offset is tried.
  task automatic release_pd(input string name, input real offset);
    @(posedge clk);
    #(offset);
    mark();
    pd = 1'b0;
    expect_wake(name, $realtime);
  endtask

  // POWER-DOWN
  task automatic enter_powerdown(input string name, input real offset);
    int internal_from;

    @(posedge clk);
    #(offset);
    pd = 1'b1;
    #0.1;
    check(outputs === SAFE, $sformatf("%s: outputs %b at once after pd", name, outputs));

    mark();
    internal_from = internal_changes;
    repeat (6) @(posedge clk);
    check(outputs === SAFE && output_changes() == 0,
          $sformatf("%s: outputs moved in power-down", name));
    check(internal_changes == internal_from,
          $sformatf("%s: %0d internal changes in power-down with the clock running", name,
                    internal_changes - internal_from));
  endtask

  // INTERRUPTED WAKE-UP
  // Starts in power-down. Holds the sequencer again by pd or rst_n a given number of rising edges
  // after the release, then expects a clean wake-up.
  task automatic interrupt(input string phase, input int edges, input logic [3:0] expected, input bit by_reset);
    string name;

    name = {by_reset ? "rst_n" : "pd", " in the ", phase, " phase"};
    @(posedge clk);
    #9;
    pd = 1'b0;
    repeat (edges) @(posedge clk);
    #7;
    check(outputs === expected, $sformatf("%s: outputs %b, not %b", name, outputs, expected));

    if (by_reset) rst_n = 1'b0;
    else pd = 1'b1;
    #0.1;
    check(outputs === SAFE, $sformatf("%s: outputs %b at once after the hold", name, outputs));

    mark();
    repeat (6) @(posedge clk);
    check(outputs === SAFE && output_changes() == 0, $sformatf("%s: outputs moved while held", name));

    @(posedge clk);
    #13;
    mark();
    if (by_reset) rst_n = 1'b1;
    else pd = 1'b0;
    expect_wake({name, ", wake-up after it"}, $realtime);
    enter_powerdown({name, ", power-down after it"}, 11);
  endtask

  // STIMULUS
  initial begin
    int flops_from;
    int internal_from;

    // RESET TEST
    // Everything is x until 10 ns. dut is reset by rst_n with the clock running, pd_only_dut by pd.
    #10;
    clk = 1'b0;
    start_clock();
    rst_n = 1'b0;
    pd = 1'b0;
    pd_only = 1'b1;
    #0.1;
    reset_test = 1'b1;
    sampling = 1'b1;

    repeat (4) @(posedge clk);
    #5;
    mark();
    rst_n = 1'b1;
    pd_only = 1'b0;
    expect_wake("first wake-up after reset", $realtime);
    check(pd_only_outputs === READY, $sformatf("wake-up from pd alone: outputs %b", pd_only_outputs));

    reset_test = 1'b0;
    unknown_outputs = $countones(unknown_seen);
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      string copy;

      if (bit_index < 4) copy = "pd_only_dut";
      else copy = "dut";
      if (unknown_seen[bit_index])
        $display("FAIL reset: %s.%s unknown after reset", copy, output_name(bit_index % 4));
    end

    // POWER-DOWN ENTRY AND WAKE-UP
    enter_powerdown("power-down from ready", 7);
    release_pd("wake-up", 2);

    // PD IN EVERY PHASE
    enter_powerdown("power-down before the phase tests", 3);
    interrupt("synchroniser", 1, SAFE, 1'b0);
    interrupt("synchroniser", sync_cycles - 1, SAFE, 1'b0);
    interrupt("bias", sync_cycles + bias_cycles / 2, BIAS, 1'b0);
    interrupt("release", sync_cycles + bias_cycles + release_cycles / 2, RELEASE, 1'b0);
    interrupt("settle", sync_cycles + bias_cycles + release_cycles + settle_cycles / 2, SETTLE, 1'b0);
    interrupt("ready", wake_cycles + 4, READY, 1'b0);

    // RST_N DURING THE WAKE-UP
    interrupt("synchroniser", 1, SAFE, 1'b1);
    interrupt("bias", sync_cycles + bias_cycles / 2, BIAS, 1'b1);
    interrupt("release", sync_cycles + bias_cycles + release_cycles / 2, RELEASE, 1'b1);
    interrupt("settle", sync_cycles + bias_cycles + release_cycles + settle_cycles / 2, SETTLE, 1'b1);
    interrupt("ready", wake_cycles + 4, READY, 1'b1);

    // CLOCK STOPPED IN POWER-DOWN
    // pd arrives with the clock already stopped, so the safe state cannot come from an edge.
    release_pd("wake-up before the clock stops", 17);
    stop_clock();
    #20;
    pd = 1'b1;
    #0.1;
    check(outputs === SAFE, $sformatf("pd with the clock stopped: outputs %b", outputs));
    mark();
    internal_from = internal_changes;
    #2000;
    check(internal_changes == internal_from && output_changes() == 0,
          $sformatf("clock stopped in power-down: %0d internal changes", internal_changes - internal_from));

    start_clock();
    repeat (10) @(posedge clk);
    check(internal_changes == internal_from && output_changes() == 0,
          $sformatf("clock restarted in power-down: %0d internal changes", internal_changes - internal_from));
    release_pd("wake-up after the clock restarts", 23);

    // pd released with the clock stopped: nothing may move until the clock comes back
    enter_powerdown("power-down before the clock stops again", 5);
    stop_clock();
    #100;
    mark();
    flops_from = flop_changes;
    pd = 1'b0;
    #1500;
    check(flop_changes == flops_from && output_changes() == 0 && outputs === SAFE,
          $sformatf("pd released with the clock stopped: outputs %b, %0d flop changes", outputs,
                    flop_changes - flops_from));
    #(PERIOD / 4);
    mark();
    start_clock();
    expect_wake("wake-up once the clock restarts", $realtime);

    // BACK-TO-BACK POWER-DOWN AND WAKE-UP
    for (int round = 0; round < 6; round++) begin
      real hold_ns;
      real offset;

      hold_ns = round % 2 == 0 ? 5.0 + 20.0 * round : PERIOD * round;
      offset = 1.0 + 6.0 * round;
      @(posedge clk);
      #(offset);
      pd = 1'b1;
      #0.1;
      check(outputs === SAFE, $sformatf("back-to-back %0d: outputs %b at once after pd", round, outputs));
      #(hold_ns);
      mark();
      pd = 1'b0;
      expect_wake($sformatf("back-to-back %0d, pd held %0.1f ns", round, hold_ns), $realtime);
    end

    // SUMMARY
    sampling = 1'b0;
    failures += analog.errors;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("summary: %0d checks, %0d failed by the bench, %0d by the analog model", checks,
             failures - analog.errors, analog.errors);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "time limit of %0.0f ns reached", TIME_LIMIT_NS);
  end

endmodule
