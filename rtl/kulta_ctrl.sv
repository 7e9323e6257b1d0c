// KULTA control register

`timescale 1ns / 1ps

module kulta_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       shot,
    input  logic [1:0] gain_in,
    input  logic [2:0] walk_in,
    output logic [1:0] gain,
    output logic [2:0] walk,
    output logic       busy
);

  // Window lengths at 100 MHz
  localparam int SHOT_CYCLES = 128;
  localparam int SETTLE_CYCLES = 2048;
  localparam logic [1:0] RESET_GAIN = 2'b10;
  localparam logic [2:0] RESET_WALK = 3'b000;

  // Cycles left in the window, less one
  logic [10:0] count;
  logic        pending;
  logic        last;

  assign pending = (gain_in != gain) || (walk_in != walk);
  assign last = busy && (count == '0);

  // Reset starts a settle window at the reset code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain  <= RESET_GAIN;
      walk  <= RESET_WALK;
      busy  <= 1'b1;
      count <= 11'(SETTLE_CYCLES - 1);
    end else if (busy && !last) begin
      count <= count - 11'd1;
    end else if (!busy && shot) begin
      // Take a shot only while idle, and drop one that comes in a window
      count <= 11'(SHOT_CYCLES - 1);
      busy  <= 1'b1;
    end else if (pending) begin
      // Copy at once, also in the last cycle of a window, so that busy never
      // drops while a code is still to be settled
      gain  <= gain_in;
      walk  <= walk_in;
      count <= 11'(SETTLE_CYCLES - 1);
      busy  <= 1'b1;
    end else begin
      busy <= 1'b0;
    end
  end

endmodule
