// KULTA control register testbench

`timescale 1ns / 1ps

module kulta_ctrl_tb;

  // Inputs change at the falling edge and outputs are compared 2 ns after
  // the rising edge, against the row that the reference model wrote.
  localparam real PERIOD = 10.0;
  localparam int SHOWN = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       shot;
  logic [1:0] gain_in;
  logic [2:0] walk_in;
  wire  [1:0] gain;
  wire  [2:0] walk;
  wire        busy;

  kulta_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  string  path;
  integer file;
  integer fields;
  integer group;
  integer row_rst_n, row_shot, row_gain_in, row_walk_in;
  integer expect_gain, expect_walk, expect_busy;
  integer checked = 0;
  integer failures = 0;
  integer sequence_failures[0:63];

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %0s", path);
    foreach (sequence_failures[index]) sequence_failures[index] = 0;

    // Apply each row and compare after the next rising edge
    @(negedge clk);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", group, row_rst_n, row_shot,
                       row_gain_in, row_walk_in, expect_gain, expect_walk, expect_busy);
      if (fields != 8) $fatal(1, "row %0d of %0s has %0d fields", checked + 1, path, fields);
      rst_n   = row_rst_n[0];
      shot    = row_shot[0];
      gain_in = row_gain_in[1:0];
      walk_in = row_walk_in[2:0];
      @(posedge clk);
      #2;
      if (gain !== expect_gain[1:0] || walk !== expect_walk[2:0] || busy !== expect_busy[0]) begin
        failures += 1;
        sequence_failures[group] += 1;
        if (failures <= SHOWN)
          $display("mismatch at row %0d (sequence %0d): gain %b walk %b busy %b, model %b %b %b",
                   checked, group, gain, walk, busy, expect_gain[1:0], expect_walk[2:0],
                   expect_busy[0]);
      end
      checked += 1;
      @(negedge clk);
    end
    $fclose(file);

    // Report
    foreach (sequence_failures[index])
      if (sequence_failures[index] != 0)
        $display("sequence %0d: %0d failures", index, sequence_failures[index]);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
