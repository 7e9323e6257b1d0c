// KULTA control register for d_cosim

`timescale 1ns / 1ps

// The co-simulation bridge orders ports by its own rules, so every input
// goes in through one vector and every output out through another.
module kulta_ctrl_cosim (
    input  logic [7:0] pins_in,
    output logic [5:0] pins_out
);

  kulta_ctrl register (
      .clk    (pins_in[7]),
      .rst_n  (pins_in[6]),
      .shot   (pins_in[5]),
      .gain_in(pins_in[4:3]),
      .walk_in(pins_in[2:0]),
      .gain   (pins_out[5:4]),
      .walk   (pins_out[3:1]),
      .busy   (pins_out[0])
  );

endmodule
