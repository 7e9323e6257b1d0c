// KULTA control register reset test

`timescale 1ns / 1ps

module kulta_ctrl_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int RELEASES = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       shot = 1'bx;
  logic [1:0] gain_in = 2'bxx;
  logic [2:0] walk_in = 3'bxxx;
  wire  [1:0] gain;
  wire  [2:0] walk;
  wire        busy;

  kulta_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  integer seed = 1;
  integer samples = 0;
  integer unknown = 0;
  logic   armed = 1'b0;

  // Count unknown output bits once the first reset is applied
  always @(clk) begin
    if (armed) begin
      #1;
      samples += 1;
      for (int bit_index = 0; bit_index < 2; bit_index++)
        if ($isunknown(gain[bit_index])) unknown += 1;
      for (int bit_index = 0; bit_index < 3; bit_index++)
        if ($isunknown(walk[bit_index])) unknown += 1;
      if ($isunknown(busy)) unknown += 1;
    end
  end

  task automatic random_inputs();
    shot    = $urandom(seed) % 2;
    gain_in = $urandom(seed) % 4;
    walk_in = $urandom(seed) % 8;
    seed += 1;
  endtask

  initial begin
    // Assert reset from power-up with every other input unknown
    $display("reset from power-up, inputs unknown");
    #3 rst_n = 1'b0;
    armed = 1'b1;
    repeat (4) @(posedge clk);

    // Release between edges and keep the inputs unknown inside the settle window
    #3.7 rst_n = 1'b1;
    repeat (200) @(posedge clk);

    // Pulse reset at random phases with random inputs
    $display("%0d reset pulses at random phases, inputs random", RELEASES);
    for (int pulse = 0; pulse < RELEASES; pulse++) begin
      repeat (1 + $urandom(seed) % 300) begin
        @(negedge clk);
        random_inputs();
      end
      #(1 + ($urandom(seed) % 30) / 10.0) rst_n = 1'b0;
      repeat (1 + $urandom(seed) % 3) @(negedge clk);
      random_inputs();
      #(1 + ($urandom(seed) % 30) / 10.0) rst_n = 1'b1;
      seed += 1;
    end

    // Run past the last settle window
    repeat (4200) begin
      @(negedge clk);
      random_inputs();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
