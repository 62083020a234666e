// Trim-search controller for d_cosim

`timescale 1ns / 1ps

// ngspice's d_cosim takes one input and one output vector, most significant bit first
module trim_search_cosim (
  input  wire [8:0] pins_in,
  output wire [8:0] pins_out
);

  trim_search controller (
    .clk(pins_in[8]),
    .rst_n(pins_in[7]),
    .start(pins_in[6]),
    .repeats(pins_in[5:3]),
    .hit_q(pins_in[2]),
    .test_inj(pins_in[1]),
    .read_clear(pins_in[0]),
    .code(pins_out[8:4]),
    .clear(pins_out[3]),
    .inj(pins_out[2]),
    .busy(pins_out[1]),
    .done(pins_out[0])
  );

endmodule
