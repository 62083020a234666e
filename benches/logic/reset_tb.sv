// Trim-search reset test

`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       start;
  logic [2:0] repeats;
  logic       hit_q;
  logic       test_inj;
  logic       read_clear;
  logic [4:0] code;
  logic       clear;
  logic       inj;
  logic       busy;
  logic       done;

  trim_search dut (.*);

  int unknown = 0;
  int checks = 0;

  // run the 50 MHz clock while clock_on, stopping low
  always #10 if (clock_on || clk) clk = !clk;

  // count output bits that are X or Z
  task automatic check(input string where);
    logic [8:0] outputs;
    outputs = {code, clear, inj, busy, done};
    checks++;
    for (int index = 0; index < 9; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknown++;
        if (unknown <= 20)
          $display("logic: unknown output bit %0d (%b) %s at %0.1f ns", index, outputs, where, $realtime);
      end
  endtask

  // check at every falling clock edge once armed
  bit watch = 1'b0;
  always @(negedge clk)
    if (watch)
      check("on a clock");

  initial begin
    $display("logic: trim_search reset test");

    // assert reset with no clock and every other input unknown
    #7.3 rst_n = 1'b0;
    #0.1 check("at reset with no clock");

    // clock in reset, inputs still unknown
    clock_on = 1'b1;
    watch = 1'b1;
    repeat (5) @(negedge clk);

    // drive the inputs and release
    start = 1'b0;
    repeats = 3'd0;
    hit_q = 1'b0;
    test_inj = 1'b0;
    read_clear = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    // a search with a hit in every slot, cut by reset mid-slot
    start = 1'b1;
    repeat (300) @(negedge clk);
    hit_q = 1'b1;
    repeat (3000) @(negedge clk);
    #3.7 rst_n = 1'b0;
    #0.1 check("at a reset mid-search");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);

    // a whole search after the cut
    start = 1'b0;
    hit_q = 1'b0;
    repeat (3) @(negedge clk);
    start = 1'b1;
    repeat (2600) @(negedge clk);

    // idle with no clock
    watch = 1'b0;
    clock_on = 1'b0;
    #100 test_inj = 1'b1;
    #100 check("idle, test pulse");
    read_clear = 1'b1;
    #100 check("idle, readout clear");

    $display("logic: %0d checks", checks);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
