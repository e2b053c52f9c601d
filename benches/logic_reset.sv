// Reset test of the SAR offset search in Icarus: output bits left X or Z once reset is asserted

module logic_reset;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [7:0] outputs;

  int outputs_checked = 0;
  int unknown_outputs = 0;

  // An X on cmp out of reset makes the code X, which is no reset fault, so
  // such stretches are run with watching cleared.
  bit watching = 1;

  sar_cal_cosim search (
    .inputs  ({clk, rst_n, cmp}),
    .outputs (outputs)
  );

  task automatic look(input string point);
    if (!watching) return;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      outputs_checked++;
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d (%b) at %0t: %s", bit_index, outputs, $time, point);
      end
    end
  endtask

  // one clock period, cmp changing in the low phase as the comparator's does
  task automatic period(input logic decision, input string point);
    #6 cmp = decision;
    #6 clk = 1;
    #1 look({point, ", clock high"});
    #12 clk = 0;
    #1 look({point, ", clock low"});
  endtask

  // comparator of a channel whose search ends at answer
  function automatic logic too_high(input logic [6:0] code, input logic [6:0] answer);
    return code > answer;
  endfunction

  task automatic full_search(input logic [6:0] answer, input string point);
    repeat (10) period(too_high(outputs[6:0], answer), point);
  endtask

  initial begin
    // reset asserted before any clock, with clk and cmp still X
    #1 rst_n = 0;
    #1 look("reset asserted, clk and cmp X");
    clk = 0;
    #1 look("reset asserted, clk low, cmp X");

    // clocks with reset held, cmp X and then toggling
    repeat (8) period(1'bx, "reset held, cmp X");
    repeat (4) period(1'bz, "reset held, cmp Z");
    for (int i = 0; i < 8; i++) period(i[0], "reset held, cmp toggling");

    // release in the low phase, then a whole search
    #3 rst_n = 1;
    #1 look("right after reset release");
    full_search(7'b0101101, "search after release");

    // reset in mid-search, after cmp went X and made the code unknown
    #3 rst_n = 0;
    #1 look("after a reset at the end of a search");
    #3 rst_n = 1;
    watching = 0;
    repeat (3) period(1'bx, "search with cmp X");
    #3 rst_n = 0;
    watching = 1;
    #1 look("right after a reset in mid-search, cmp X before it");
    repeat (3) period(1'bx, "reset held after mid-search, cmp X");
    #3 rst_n = 1;
    #1 look("right after the second release");
    full_search(7'b1110010, "search after the mid-search reset");

    // reset in the clock's high phase
    repeat (3) period(too_high(outputs[6:0], 7'b0011100), "search before a high-phase reset");
    #6 cmp = 0;
    #6 clk = 1;
    #2 rst_n = 0;
    #1 look("right after a reset in the clock's high phase");
    #10 clk = 0;
    #1 look("reset held, clock low");
    #3 rst_n = 1;
    full_search(7'b1000000, "search after the high-phase reset");

    $display("outputs_checked = %0d", outputs_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
