// Wake sequencer testbench

`timescale 1ns/1ps

module wake_tb;

  // pd_control's delays at ss_cold (benches/pd_timing.sp, schematic): CLK
  // to the sequencer clock, PD to the clock gate's enable, PD falling to
  // SEQ_RST_B rising. The bench is also run with the ff_hot set.
  parameter real CLOCK_DELAY = 0.44;
  parameter real ENABLE_DELAY = 0.084;
  parameter real RESET_DELAY = 0.80;

  // The kit flip-flop's recovery at the slow corner is 0.2 to 0.4 ns for
  // reset slews up to 0.5 ns and its removal under 0.03 ns, so these bound
  // every corner.
  parameter real RECOVERY = 0.4;
  parameter real REMOVAL = 0.05;

  localparam real PERIOD = 10.0;
  localparam real RELEASE_SETUP = 1.0;
  localparam real TOLERANCE = 0.01;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic wake0 = 1'b0;
  logic wake1 = 1'b0;
  wire clk_gated, seq_enable, seq_rst_n, seq_clk, ready_s, ready;

  always #(PERIOD / 2) clk = ~clk;

  // pd_control around the sequencer
  assign #(CLOCK_DELAY) clk_gated = clk & ~pd;
  assign #(ENABLE_DELAY) seq_enable = ~pd;
  assign #(RESET_DELAY, 0) seq_rst_n = ~pd;
  assign ready = ready_s & ~pd;

  sg13g2_lgcp_1 gate (.GCLK(seq_clk), .CLK(clk_gated), .GATE(seq_enable));
  wake_sequencer dut (.clk(seq_clk), .rst_n(seq_rst_n), .wake0(wake0), .wake1(wake1), .ready(ready_s));

  // record edges
  realtime last_clock_rise = -100.0;
  bit last_rise_released = 1'b0;
  realtime last_reset_release = -100.0;
  realtime ready_rise_time = -1.0;
  integer ready_rises = 0;
  integer ready_falls = 0;
  integer runts = 0;
  integer window_hits = 0;

  // A clipped pulse while the reset is held is harmless, so only edges
  // that the flip-flops see are judged.
  always @(posedge seq_clk) begin
    if (seq_rst_n === 1'b1 && last_rise_released && $realtime - last_clock_rise < PERIOD - TOLERANCE)
      runts = runts + 1;
    if (seq_rst_n === 1'b1 && $realtime - last_reset_release < RECOVERY) window_hits = window_hits + 1;
    last_clock_rise = $realtime;
    last_rise_released = seq_rst_n === 1'b1;
  end

  always @(negedge seq_clk)
    if (seq_rst_n === 1'b1 && last_rise_released && $realtime - last_clock_rise < PERIOD / 2 - TOLERANCE) runts = runts + 1;

  always @(posedge seq_rst_n) begin
    last_reset_release = $realtime;
    if ($realtime - last_clock_rise < REMOVAL) window_hits = window_hits + 1;
  end

  always @(posedge ready) begin
    ready_rises = ready_rises + 1;
    ready_rise_time = $realtime;
  end

  always @(negedge ready) ready_falls = ready_falls + 1;

  // tally
  integer checks = 0;
  integer failures = 0;
  integer late = 0;

  task automatic check(input bit ok, input string what, input integer wake,
                       input real phase, input real offset);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL %s: WAKE=%0d, PD at %.2f ns after an edge, released %.2f ns before one",
                 what, wake, phase, offset);
    end
  endtask

  // Enter power-down at a phase of the clock, release it an offset ahead
  // of a rising edge and follow READY until it has risen.
  task automatic scenario(input integer wake, input real phase, input real offset);
    realtime start, target, expected;
    bit legal;

    {wake1, wake0} = wake[1:0];
    @(posedge clk);
    start = $realtime;

    #(phase) pd = 1'b1;
    #(0.2) check(ready === 1'b0, "READY low in power-down", wake, phase, offset);
    ready_rises = 0;
    ready_falls = 0;

    // release ahead of the fifth edge after the start
    target = start + 5 * PERIOD;
    #(target - offset - $realtime);
    check(ready_rises == 0, "no READY pulse in power-down", wake, phase, offset);
    pd = 1'b0;
    runts = 0;
    window_hits = 0;

    #(target + (wake + 3) * PERIOD - $realtime);
    legal = offset >= RELEASE_SETUP;
    expected = target + wake * PERIOD + CLOCK_DELAY;
    check(runts == 0, "no runt on the sequencer clock after reset", wake, phase, offset);
    if (legal) begin
      check(window_hits == 0, "reset released outside recovery and removal", wake, phase, offset);
      check(ready_rises == 1 && ready_rise_time > expected - TOLERANCE && ready_rise_time < expected + TOLERANCE,
            "READY on the edge that WAKE sets", wake, phase, offset);
    end else begin
      check(ready_rises == 1 && ready_rise_time > expected - TOLERANCE && ready_rise_time < expected + PERIOD + TOLERANCE,
            "READY on that edge or one later", wake, phase, offset);
      if (ready_rise_time > expected + TOLERANCE) late = late + 1;
    end
    check(ready_falls == 0 && ready === 1'b1, "READY held high", wake, phase, offset);
  endtask

  // sweep every WAKE setting, PD entry phase and release offset
  initial begin
    integer wake, phase_step, offset_step;
    #(2 * PERIOD) pd = 1'b0;
    #(6 * PERIOD);
    for (wake = 0; wake < 4; wake = wake + 1)
      for (phase_step = 0; phase_step < 20; phase_step = phase_step + 1)
        for (offset_step = 1; offset_step <= 40; offset_step = offset_step + 1)
          scenario(wake, 0.5 * phase_step, 0.25 * offset_step);
    $display("LATE %0d", late);
    $display("CHECKS %0d", checks);
    $display("FAILURES %0d", failures);
    $finish;
  end

endmodule
