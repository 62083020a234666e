// Trim-search controller

`timescale 1ns / 1ps

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] repeats,
  input  logic       hit_q,
  input  logic       test_inj,
  input  logic       read_clear,
  output logic [4:0] code,
  output logic       clear,
  output logic       inj,
  output logic       busy,
  output logic       done
);

  // slot plan in 20 ns clocks
  localparam logic [8:0] SlotLast = 9'd499;
  localparam logic [8:0] ClearFall = 9'd49;
  localparam logic [8:0] InjRise = 9'd50;
  localparam logic [8:0] InjFall = 9'd125;

  // hit_q sampled at clock 100 sits in the second synchroniser stage while the slot count reads 101
  localparam logic [8:0] Decide = 9'd101;

  // code the global tune is made at
  localparam logic [4:0] MidCode = 5'd16;

  // most injections a bit, 32
  // The vote counts to 63 and the slot to 31, so repeats 6 and 7 would wrap both and act as 5.
  localparam logic [2:0] RepeatsMost = 3'd5;

  logic [1:0] reset_sync;
  logic       ready;
  logic       start_sample;
  logic       start_last;
  logic       start_rise;
  logic       hit_sample;
  logic       hit_held;
  logic [8:0] tick;
  logic [8:0] tick_next;
  logic [4:0] probe;
  logic [2:0] repeats_held;
  logic [4:0] slot;
  logic [5:0] fired;
  logic       bit_done;
  logic       keep;
  logic [4:0] settled;
  logic       clear_slot;
  logic       inj_slot;

  // release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign ready = reset_sync[1];

  // find a rising start
  // Both stages come out of reset high, so a start held through reset begins nothing.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      start_sample <= 1'b1;
      start_last <= 1'b1;
    end else begin
      start_sample <= start;
      start_last <= start_sample;
    end

  assign start_rise = start_sample && !start_last && !busy;

  // synchronise hit_q
  // The first stage is held low while idle, so the pair does not follow the latch between searches.
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      hit_sample <= 1'b0;
      hit_held <= 1'b0;
    end else begin
      hit_sample <= hit_q && busy;
      hit_held <= hit_sample;
    end

  // count clocks within the slot
  assign tick_next = (tick == SlotLast) ? 9'd0 : tick + 9'd1;

  // vote on the last slot of a bit
  assign bit_done = (tick == SlotLast) && (slot == ~(5'b11111 << repeats_held));
  assign keep = {fired, 1'b0} > (7'd1 << repeats_held);
  assign settled = keep ? code : code & ~probe;

  // step the search
  always_ff @(posedge clk or negedge ready)
    if (!ready) begin
      busy <= 1'b0;
      done <= 1'b0;
      code <= MidCode;
      probe <= 5'd0;
      repeats_held <= 3'd0;
      tick <= 9'd0;
      slot <= 5'd0;
      fired <= 6'd0;
      clear_slot <= 1'b1;
      inj_slot <= 1'b0;
    end else if (start_rise) begin
      busy <= 1'b1;
      done <= 1'b0;
      code <= 5'b10000;
      probe <= 5'b10000;
      repeats_held <= (repeats > RepeatsMost) ? RepeatsMost : repeats;
      tick <= 9'd0;
      slot <= 5'd0;
      fired <= 6'd0;
      clear_slot <= 1'b1;
      inj_slot <= 1'b0;
    end else if (busy) begin
      tick <= tick_next;
      clear_slot <= tick_next < ClearFall;
      inj_slot <= (tick_next >= InjRise) && (tick_next < InjFall);

      // count the slot's decision
      if (tick == Decide)
        fired <= fired + {5'd0, hit_held};

      // move to the next slot, bit or the end
      if (tick == SlotLast) begin
        if (!bit_done) begin
          slot <= slot + 5'd1;
        end else begin
          slot <= 5'd0;
          fired <= 6'd0;
          probe <= probe >> 1;
          code <= settled | (probe >> 1);
          if (probe[0]) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

  // drive the pixel lines
  // Idle, the periphery's test pulse and readout clear pass straight through, so no clock is needed.
  assign clear = !ready || (busy ? clear_slot : read_clear);
  assign inj = ready && (busy ? inj_slot : test_inj);

endmodule
