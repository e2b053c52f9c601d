// Successive-approximation search for the start-up offset trims of I and Q.
// Both searches share one trial bit and one clock, so they end in the same
// period and raise one done. Reset parks both codes at mid-scale (1000000)
// with bit 6 under trial. Each rising clock edge takes each comparator's
// answer for the bit under trial, clears that bit in its own code when the
// answer is high (output too high) and sets the next lower bit for trial.
// After seven decisions done is asserted and both codes hold.
//
// The reset is asynchronous so that the codes go to mid-scale as soon as
// rst_n falls and stay there while it is low, whether or not the clock runs.
// The channel stops the comparators' clocks, and with them this clock, while
// done is high; a reset clears done and lets the clock run again.

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmpi,
  input  logic       cmpq,
  output logic       done,
  output logic [6:0] di,
  output logic [6:0] dq
);

  logic [6:0] trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      di    <= 7'b1000000;
      dq    <= 7'b1000000;
      trial <= 7'b1000000;
      done  <= 1'b0;
    end else if (!done) begin
      di    <= (cmpi ? di & ~trial : di) | (trial >> 1);
      dq    <= (cmpq ? dq & ~trial : dq) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

endmodule
