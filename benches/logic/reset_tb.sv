// Wake sequencer reset test

`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic wake0 = 1'b0;
  logic wake1 = 1'b0;
  logic running = 1'b0;
  wire ready;

  always #(PERIOD / 2) if (running) clk = ~clk;

  wake_sequencer dut (.clk(clk), .rst_n(rst_n), .wake0(wake0), .wake1(wake1), .ready(ready));

  integer samples = 0;
  integer unknown_samples = 0;
  integer unknown_runs = 0;
  bit unknown;

  task automatic sample(input string when);
    samples = samples + 1;
    if ($isunknown(ready)) begin
      unknown_samples = unknown_samples + 1;
      unknown = 1'b1;
      $display("UNKNOWN READY=%b %s", ready, when);
    end
  endtask

  // The first run starts from power-up, where every register is unknown.
  // Each later run leaves the registers wherever the last one ended.
  initial begin
    integer wake, clocked, count;
    for (clocked = 0; clocked < 2; clocked = clocked + 1)
      for (wake = 0; wake < 4; wake = wake + 1) begin
        unknown = 1'b0;
        {wake1, wake0} = wake[1:0];
        running = clocked;
        #(1) rst_n = 1'b0;

        // sample in reset, with the clock stopped or running
        #(1) sample("just after reset");
        repeat (3) begin
          #(PERIOD) sample("in reset");
        end

        // release between edges and follow READY
        running = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        for (count = 0; count < 6; count = count + 1) begin
          @(posedge clk) #(1) sample("after release");
        end
        if (unknown) unknown_runs = unknown_runs + 1;
        running = 1'b0;
        #(PERIOD);
      end
    $display("SAMPLES %0d", samples);
    $display("UNKNOWN_SAMPLES %0d", unknown_samples);
    $display("UNKNOWNS %0d", unknown_runs);
    $finish;
  end

endmodule
