// Reset test of the SAR offset searches in Icarus: output bits left X or Z once reset is asserted, and
// searches after a reset that end on a wrong code

module logic_reset;

  logic        clk;
  logic        rst_n;
  logic        cmpi;
  logic        cmpq;
  logic [14:0] outputs;

  int outputs_checked = 0;
  int unknown_outputs = 0;
  int searches_checked = 0;
  int wrong_searches = 0;

  // An X on a comparator out of reset makes the codes X, which is no reset
  // fault, so such stretches are run with watching cleared.
  bit watching = 1;

  // The channel holds the logic's clock high while done is high.
  wire done = outputs[14];
  wire logic_clock = clk | done;

  sar_cal_cosim search (
    .inputs  ({logic_clock, rst_n, cmpi, cmpq}),
    .outputs (outputs)
  );

  task automatic look(input string point);
    if (!watching) return;
    for (int bit_index = 0; bit_index < 15; bit_index++) begin
      outputs_checked++;
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("unknown output bit %0d (%b) at %0t: %s", bit_index, outputs, $time, point);
      end
    end
  endtask

  // one clock period, the comparators changing in the low phase
  task automatic period(input logic decision_i, input logic decision_q, input string point);
    #6 cmpi = decision_i;
    cmpq = decision_q;
    #6 clk = 1;
    #1 look({point, ", clock high"});
    #12 clk = 0;
    #1 look({point, ", clock low"});
  endtask

  // comparator of a channel whose search ends at answer
  function automatic logic too_high(input logic [6:0] code, input logic [6:0] answer);
    return code > answer;
  endfunction

  task automatic full_search(input logic [6:0] answer_i, input logic [6:0] answer_q, input string point);
    repeat (10) period(too_high(outputs[13:7], answer_i), too_high(outputs[6:0], answer_q), point);
    searches_checked++;
    if (outputs !== {1'b1, answer_i, answer_q}) begin
      wrong_searches++;
      $display("wrong end of search at %0t: %s: done %b di %b dq %b, expected done 1 di %b dq %b", $time,
               point, outputs[14], outputs[13:7], outputs[6:0], answer_i, answer_q);
    end
  endtask

  initial begin
    // reset asserted before any clock, with clk and the comparators still X
    #1 rst_n = 0;
    #1 look("reset asserted, clk and comparators X");
    clk = 0;
    #1 look("reset asserted, clk low, comparators X");

    // clocks with reset held, comparators X and then toggling
    repeat (8) period(1'bx, 1'bx, "reset held, comparators X");
    repeat (4) period(1'bz, 1'bz, "reset held, comparators Z");
    for (int i = 0; i < 8; i++) period(i[0], !i[0], "reset held, comparators toggling");

    // release in the low phase, then a whole search
    #3 rst_n = 1;
    #1 look("right after reset release");
    full_search(7'b0101101, 7'b1100011, "search after release");

    // reset after done in the low phase, which lets the held clock fall
    #3 rst_n = 0;
    #1 look("after a reset at the end of a search");

    // reset in mid-search, after the comparators went X and made the codes unknown
    #3 rst_n = 1;
    watching = 0;
    repeat (3) period(1'bx, 1'bx, "search with comparators X");
    #3 rst_n = 0;
    watching = 1;
    #1 look("right after a reset in mid-search, comparators X before it");
    repeat (3) period(1'bx, 1'bx, "reset held after mid-search, comparators X");
    #3 rst_n = 1;
    #1 look("right after the second release");
    full_search(7'b1110010, 7'b0010111, "search after the mid-search reset");

    // reset after done in the clock's high phase, with the clock held high
    #6 clk = 1;
    #2 rst_n = 0;
    #1 look("right after a reset after done, clock high");
    #10 clk = 0;
    #1 look("reset held after done, clock low");
    repeat (2) period(1'bx, 1'bx, "reset held after done, comparators X");
    #3 rst_n = 1;
    #1 look("right after the release after done");
    full_search(7'b0010111, 7'b1110010, "search after the reset after done");

    // reset in the clock's high phase in mid-search
    #3 rst_n = 0;
    #3 rst_n = 1;
    repeat (3) period(too_high(outputs[13:7], 7'b0011100), too_high(outputs[6:0], 7'b1011001),
                      "search before a high-phase reset");
    #6 cmpi = 0;
    cmpq = 1;
    #6 clk = 1;
    #2 rst_n = 0;
    #1 look("right after a reset in the clock's high phase");
    #10 clk = 0;
    #1 look("reset held, clock low");
    #3 rst_n = 1;
    full_search(7'b1000000, 7'b0111111, "search after the high-phase reset");

    $display("outputs_checked = %0d", outputs_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("searches_checked = %0d", searches_checked);
    $display("wrong_searches = %0d", wrong_searches);
    $finish;
  end

endmodule
