// Trim-search testbench

`timescale 1ns / 1ps

module trim_search_tb;

  // slot plan in clocks, as the channel needs it
  localparam int SlotClocks = 500;
  localparam int ClearFall = 49;
  localparam int InjRise = 50;
  localparam int ReadClock = 100;
  localparam int InjFall = 125;
  localparam logic [4:0] MidCode = 5'd16;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic [2:0] repeats = 3'd0;
  logic       hit_q = 1'b0;
  logic       test_inj = 1'b0;
  logic       read_clear = 1'b0;
  logic [4:0] code;
  logic       clear;
  logic       inj;
  logic       busy;
  logic       done;

  trim_search dut (.*);

  int failures = 0;
  int searches = 0;
  int seed = 20260;

  // count and show a failure
  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("logic: FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // run the 50 MHz clock while clock_on, stopping low
  always #10 if (clock_on || clk) clk = !clk;

  realtime last_edge = 0;
  always @(posedge clk) last_edge = $realtime;

  // behavioural channel

  // The pixel fires when the injected charge plus noise exceeds its threshold, which is
  // offset_e above the injected charge at code 16 and rises by lsb_e a code.
  real offset_e = 0.0;
  real lsb_e = 100.0;
  int  noise_e = 0;
  real delay_low_ns = 40.5;
  real delay_high_ns = 900.5;
  int  pattern_fires = -1;
  bit  return_hit = 1'b0;

  logic    hit = 1'b0;
  realtime latch_set_time = 0;
  realtime code_change_time = 0;
  realtime inj_rise_time = 0;
  int      injections = 0;
  int      slot_in_bit = 0;
  bit      tracking = 1'b0;

  int  draw;
  bit  fire;
  real delay_ns;

  always @(code) code_change_time = $realtime;

  // decide each injection
  always @(posedge inj) begin
    injections++;
    inj_rise_time = $realtime;
    if (tracking && $realtime - code_change_time < (ClearFall + 1) * 20.0 - 0.01)
      fail($sformatf("inj rose %0.1f ns after the code changed", $realtime - code_change_time));
    if (tracking && clear)
      fail("inj rose under clear");
    draw = (noise_e > 0) ? $dist_normal(seed, 0, noise_e) : 0;
    if (pattern_fires >= 0)
      fire = slot_in_bit < pattern_fires;
    else
      fire = draw > offset_e + (int'(code) - 16) * lsb_e;
    delay_ns = delay_low_ns + $dist_uniform(seed, 0, 999) / 1000.0 * (delay_high_ns - delay_low_ns);
    if (fire)
      fork
        begin
          #(delay_ns) hit = 1'b1;
          #200 hit = 1'b0;
        end
      join_none
  end

  // fire on the return step when asked
  always @(negedge inj)
    if (return_hit)
      fork
        begin
          #300.5 hit = 1'b1;
          #100 hit = 1'b0;
        end
      join_none

  // hit latch, reset-dominant
  always @(clear or hit) begin
    if (clear)
      hit_q = 1'b0;
    else if (hit) begin
      if (!hit_q)
        latch_set_time = $realtime;
      hit_q = 1'b1;
    end
  end

  // the code the search must find without noise
  function automatic int ideal_code();
    int best = 0;
    for (int trial = 1; trial < 32; trial++)
      if (offset_e + (trial - 16) * lsb_e < 0.0)
        best = trial;
    return best;
  endfunction

  // reference sequence

  bit         armed = 1'b0;
  bit         finished = 1'b0;
  bit         cut = 1'b0;
  int         search_repeats;
  int         armed_edges;
  int         tick;
  int         bit_index;
  int         slots_per_bit;
  int         fired_count;
  logic [4:0] trial_code;
  logic [4:0] result_code;
  logic       hit_at_edge;
  int         reads;

  // hit_q as the controller's first stage sees it
  always @(posedge clk) hit_at_edge <= hit_q;

  // flag any pixel-line edge that is not on a clock edge while busy
  always @(clear or inj)
    if (tracking && $realtime != last_edge)
      fail("clear or inj moved between clock edges during a search");

  // follow the slot plan at every falling clock edge
  always @(negedge clk) begin
    // begin on the second edge after start rose
    if (armed) begin
      armed_edges++;
      if (armed_edges == 1 && busy)
        fail("busy one clock early");
      if (armed_edges == 2) begin
        armed = 1'b0;
        if (!busy) begin
          fail("search did not begin two clocks after start");
        end else begin
          tracking = 1'b1;
          tick = 0;
          bit_index = 4;
          slot_in_bit = 0;
          fired_count = 0;
          slots_per_bit = 1 << search_repeats;
          trial_code = 5'b10000;
          result_code = 5'b00000;
          reads = 0;
        end
      end
    end

    if (tracking) begin
      // compare the pixel lines with the slot plan
      if (busy !== 1'b1 || done !== 1'b0)
        fail($sformatf("busy %b done %b in a search", busy, done));
      if (code !== trial_code)
        fail($sformatf("code %b, expected trial %b at tick %0d", code, trial_code, tick));
      if (clear !== (tick < ClearFall))
        fail($sformatf("clear %b at tick %0d", clear, tick));
      if (inj !== (tick >= InjRise && tick < InjFall))
        fail($sformatf("inj %b at tick %0d", inj, tick));

      // take the decision as hit_q stood at the read clock
      if (tick == ReadClock) begin
        reads++;
        if (hit_at_edge && latch_set_time < inj_rise_time)
          fail($sformatf("a hit latched at %0.1f ns, before inj rose at %0.1f ns, was read",
                         latch_set_time, inj_rise_time));
        fired_count += hit_at_edge;
      end

      // step the slot, the bit and the search
      if (tick == SlotClocks - 1) begin
        tick = 0;
        if (slot_in_bit == slots_per_bit - 1) begin
          if (2 * fired_count > slots_per_bit)
            result_code = trial_code;
          else
            result_code = trial_code & ~(5'b00001 << bit_index);
          slot_in_bit = 0;
          fired_count = 0;
          if (bit_index == 0) begin
            tracking = 1'b0;
            finished = 1'b1;
          end else begin
            bit_index--;
            trial_code = result_code | (5'b00001 << bit_index);
          end
        end else begin
          slot_in_bit++;
        end
      end else begin
        tick++;
      end
    end
  end

  // scenarios

  // set up one pixel
  task automatic pixel(input real offset, input real lsb, input int noise, input int pattern,
                       input bit stray);
    offset_e = offset;
    lsb_e = lsb;
    noise_e = noise;
    pattern_fires = pattern;
    return_hit = stray;
    delay_low_ns = 40.5;
    delay_high_ns = 900.5;
  endtask

  // run one search and check its end; tolerance -1 skips the comparison with the ideal code
  task automatic search(input string name, input int repeats_value, input int tolerance);
    int limit;
    int ideal;
    ideal = ideal_code();
    repeats = repeats_value[2:0];
    search_repeats = (repeats_value > 5) ? 5 : repeats_value;
    cut = 1'b0;
    @(negedge clk);
    start = 1'b0;
    @(negedge clk);
    start = 1'b1;
    armed = 1'b1;
    armed_edges = 0;
    finished = 1'b0;
    limit = 5 * (1 << search_repeats) * SlotClocks + 10;
    repeat (3) @(negedge clk);
    if (!tracking) begin
      fail({name, ": no search"});
      return;
    end
    searches++;

    // leave repeats unknown, which the controller must no longer read
    repeats = 3'bxxx;
    for (int edge_count = 0; edge_count < limit && !finished; edge_count++)
      @(negedge clk);
    if (cut)
      return;
    if (!finished) begin
      fail({name, ": search did not finish"});
      return;
    end

    // done one clock after the last slot
    @(negedge clk);
    repeats = 3'd0;
    if (busy !== 1'b0 || done !== 1'b1)
      fail($sformatf("%s: busy %b done %b after the search", name, busy, done));
    if (code !== result_code)
      fail($sformatf("%s: code %0d, the votes give %0d", name, code, result_code));
    if (tolerance >= 0 && (int'(code) > ideal + tolerance || int'(code) < ideal - tolerance))
      fail($sformatf("%s: code %0d, ideal %0d", name, code, ideal));
    if (tolerance >= 0)
      $display("logic: %s, repeats %0d: code %0d (ideal %0d), %0d reads", name, repeats_value,
               code, ideal, reads);
    else
      $display("logic: %s, repeats %0d: code %0d, %0d reads", name, repeats_value, code, reads);
  endtask

  // check that idle outputs follow the periphery with no clock
  task automatic idle_pass_through(input string name);
    for (int step = 0; step < 8; step++) begin
      #37.3;
      test_inj = step[0];
      read_clear = step[1];
      #0.1;
      if (inj !== test_inj || clear !== read_clear)
        fail($sformatf("%s: inj %b clear %b with test_inj %b read_clear %b", name, inj, clear,
                       test_inj, read_clear));
    end
    test_inj = 1'b0;
    read_clear = 1'b0;

    // let the last test charge's hit end before anything starts
    #2000;
  endtask

  // flag any register or status change while idle
  bit quiet = 1'b0;
  always @(dut.tick or dut.slot or dut.fired or dut.probe or dut.repeats_held or dut.hit_sample
           or dut.hit_held or dut.clear_slot or dut.inj_slot or code or busy or done)
    if (quiet)
      fail("the controller toggled while idle");

  // hold the idle state with the clock running while the periphery drives the lines
  task automatic idle_quiet(input string name);
    quiet = 1'b1;
    for (int pulse = 0; pulse < 6; pulse++) begin
      // test pulse, which fires the pixel at the held code, then a readout clear
      #113.7 test_inj = 1'b1;
      #0.1 if (inj !== 1'b1) fail({name, ": idle test pulse not passed"});
      #1499.9 test_inj = 1'b0;
      #0.1 if (inj !== 1'b0) fail({name, ": idle test pulse end not passed"});
      #500 read_clear = 1'b1;
      #0.1 if (clear !== 1'b1 || hit_q !== 1'b0) fail({name, ": idle readout clear not passed"});
      #200 read_clear = 1'b0;
      #0.1 if (clear !== 1'b0) fail({name, ": idle readout clear end not passed"});
    end
    quiet = 1'b0;
    if (busy !== 1'b0 || done !== 1'b1)
      fail({name, ": busy or done lost while idle"});
  endtask

  // toggle test_inj and read_clear at odd times while busy
  bit stir = 1'b0;
  always begin
    #(173.3 + $dist_uniform(seed, 0, 997));
    if (stir) begin
      test_inj = !test_inj;
      #(31.1 + $dist_uniform(seed, 0, 211));
      read_clear = !read_clear;
    end
  end

  real offsets[8] = '{130.0, -420.0, 655.0, -1210.0, 1475.0, 35.0, -60.0, 910.0};
  real steps[8] = '{100.0, 95.0, 120.0, 105.0, 98.0, 90.0, 132.0, 110.0};

  initial begin
    $display("logic: trim_search bench");

    // reset with the clock stopped, then idle pass-through
    #2 rst_n = 1'b0;
    #11.1;
    if (clear !== 1'b1 || inj !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || code !== MidCode)
      fail("outputs not at their reset values");
    test_inj = 1'b1;
    read_clear = 1'b0;
    #0.1 if (clear !== 1'b1 || inj !== 1'b0) fail("pass-through active in reset");
    test_inj = 1'b0;
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    clock_on = 1'b0;
    #50 idle_pass_through("after reset");

    // a stale hit from an idle test pulse, then a plain search
    pixel(-5000.0, 100.0, 0, -1, 1'b0);
    #100 test_inj = 1'b1;
    #1500 test_inj = 1'b0;
    #300 if (hit_q !== 1'b1) fail("idle test pulse left no hit");
    pixel(130.0, 100.0, 0, -1, 1'b0);
    clock_on = 1'b1;
    search("stale hit", 0, 0);
    idle_quiet("after a search");
    clock_on = 1'b0;
    idle_pass_through("after a search");
    clock_on = 1'b1;

    // per-pixel offsets with stray hits from the return step
    for (int index = 0; index < 8; index++) begin
      pixel(offsets[index], steps[index], 0, -1, index[0]);
      search($sformatf("pixel %0d", index), 0, 0);
    end

    // both rails
    pixel(5000.0, 100.0, 0, -1, 1'b0);
    search("rail 0", 0, 0);
    pixel(-5000.0, 100.0, 0, -1, 1'b1);
    search("rail 31", 0, 0);

    // decisions on both sides of the read clock
    pixel(-5000.0, 100.0, 0, -1, 1'b0);
    delay_low_ns = 999.5;
    delay_high_ns = 999.5;
    search("hit just before the read", 0, 0);
    pixel(-5000.0, 100.0, 0, -1, 1'b0);
    delay_low_ns = 1000.5;
    delay_high_ns = 1000.5;
    search("hit just after the read", 0, -1);
    if (code !== 5'd0)
      fail("a hit after the read counted");

    // majority on exactly half and on one more
    pixel(0.0, 100.0, 0, 1, 1'b0);
    search("one of two", 1, -1);
    if (code !== 5'd0) fail("one of two kept a bit");
    pixel(0.0, 100.0, 0, 2, 1'b1);
    search("two of four", 2, -1);
    if (code !== 5'd0) fail("two of four kept a bit");
    pixel(0.0, 100.0, 0, 3, 1'b0);
    search("three of four", 2, -1);
    if (code !== 5'd31) fail("three of four dropped a bit");
    pixel(0.0, 100.0, 0, 0, 1'b0);
    search("none of one", 0, -1);
    if (code !== 5'd0) fail("none of one kept a bit");
    pixel(0.0, 100.0, 0, 1, 1'b0);
    search("one of one", 0, -1);
    if (code !== 5'd31) fail("one of one dropped a bit");

    // repeats 6 and 7 act as 5: 32 injections a bit and a strict majority
    pixel(-450.0, 100.0, 0, -1, 1'b0);
    search("repeats 6 on a pixel firing up to code 20", 6, 0);
    if (code !== 5'd20) fail("repeats 6 did not find code 20");
    if (reads != 5 * 32) fail($sformatf("repeats 6 made %0d reads, not 160", reads));
    pixel(0.0, 100.0, 0, 1, 1'b0);
    search("one of 32 at repeats 7", 7, -1);
    if (code !== 5'd0) fail("one fire in 32 kept a bit at repeats 7");
    pixel(0.0, 100.0, 0, 16, 1'b0);
    search("16 of 32 at repeats 7", 7, -1);
    if (code !== 5'd0) fail("16 of 32 kept a bit at repeats 7");
    pixel(0.0, 100.0, 0, 17, 1'b0);
    search("17 of 32 at repeats 7", 7, -1);
    if (code !== 5'd31) fail("17 of 32 dropped a bit at repeats 7");

    // every repeats value on noisy pixels, with the periphery toggling its lines
    stir = 1'b1;
    for (int count = 0; count < 8; count++) begin
      pixel(offsets[count] + 17.0, steps[count], 30, -1, count[0]);
      search($sformatf("noisy pixel %0d", count), count, (count >= 3) ? 1 : -1);
    end
    stir = 1'b0;
    test_inj = 1'b0;
    read_clear = 1'b0;

    // start again while busy, which must change nothing
    pixel(-420.0, 95.0, 0, -1, 1'b0);
    fork
      search("start while busy", 1, 0);
      begin
        #7013.3 start = 1'b0;
        #2000 start = 1'b1;
        #31000 start = 1'b0;
        #1000 start = 1'b1;
      end
    join
    quiet = 1'b1;
    repeat (700) @(negedge clk);
    quiet = 1'b0;
    if (busy !== 1'b0 || done !== 1'b1)
      fail("a start seen while busy began a search afterwards");

    // reset in the middle of a search, between clock edges
    pixel(655.0, 120.0, 0, -1, 1'b0);
    fork
      search("cut by reset", 1, -1);
      begin
        #23456.7;
        rst_n = 1'b0;
        tracking = 1'b0;
        cut = 1'b1;
        finished = 1'b1;
        #0.1;
        if (clear !== 1'b1 || inj !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || code !== MidCode)
          fail("outputs not reset at once mid-search");
      end
    join
    read_clear = 1'b0;
    repeat (2) @(negedge clk);
    test_inj = 1'b1;
    #0.1 if (clear !== 1'b1 || inj !== 1'b0) fail("pass-through active in reset after a cut");
    test_inj = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) if (clear !== 1'b1) fail("reset released before a clock edge");
    @(negedge clk) if (clear !== 1'b0) fail("reset not released two clocks after rst_n");
    if (busy !== 1'b0 || done !== 1'b0 || code !== MidCode)
      fail("state not at reset values after release");
    search("after the cut", 1, 0);

    // end with the clock stopped
    clock_on = 1'b0;
    idle_pass_through("at the end");

    $display("logic: %0d searches, %0d injections", searches, injections);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  // stop a hung run
  initial begin
    #50ms;
    fail("time-out");
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
