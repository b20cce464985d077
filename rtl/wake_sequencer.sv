// flowsense wake-up sequencer

module wake_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic wake0,
  input  logic wake1,
  output logic ready
);

  logic [1:0] count;

  // Count rising edges until the count meets WAKE, then hold READY high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 2'd0;
      ready <= 1'b0;
    end else if (!ready) begin
      if (count == {wake1, wake0}) ready <= 1'b1;
      else count <= count + 2'd1;
    end
  end

endmodule
