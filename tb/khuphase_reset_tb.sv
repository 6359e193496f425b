`timescale 1ns / 1ps

module khuphase_reset_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 12.0;
  localparam int PD_CYCLES = 20;

  // two conversions after release: R0 on the 24th edge, VALID on the 32nd and 44th
  localparam int RUN_CYCLES = 48;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] cmp = '0;
  logic track, th_en, cmp_en, dac_rst, dac_smp, valid;
  logic [4:0] xi, xq, d;
  logic [3:0] strobe;

  wire  [24:0] outputs = {track, th_en, cmp_en, dac_rst, dac_smp, xi, xq, strobe, d, valid};
  logic [24:0] unknown = '0;
  int          group_units[5] = '{3, 3, 2, 2, 10};
  int          conversions = 0;

  khuphase_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  function automatic real ratio(input logic [4:0] x);
    int crossed = 0;
    for (int g = 0; g < 5; g++) if (x[g]) crossed += group_units[g];
    return (2.0 * (20 - crossed) - 20.0) / 20.0;
  endfunction

  // ideal comparators on a held input at 30 degrees
  real held_i = $cos(30.0 * PI / 180.0);
  real held_q = $sin(30.0 * PI / 180.0);
  always @(posedge strobe[0]) cmp[0] <= held_i > 0.0;
  always @(posedge strobe[1]) cmp[1] <= held_q > 0.0;
  always @(posedge strobe[2]) cmp[2] <= ratio(xi) * held_q - held_i > 0.0;
  always @(posedge strobe[3]) cmp[3] <= ratio(xq) * held_i - held_q > 0.0;

  always @(posedge valid) conversions++;

  // every output bit after each edge, from the first edge with pd high; a bit is counted once
  task automatic sample();
    for (int b = 0; b < 25; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) unknown[b] = 1'b1;
  endtask

  always @(posedge clk) begin
    #1;
    sample();
  end

  always @(negedge clk) begin
    #1;
    sample();
  end

  initial begin
    int count;
    repeat (PD_CYCLES) @(posedge clk);
    #7 pd = 1'b0;
    repeat (RUN_CYCLES) @(posedge clk);
    #2;
    count = 0;
    for (int b = 0; b < 25; b++) count += unknown[b];
    $display("khuphase_reset_tb: %0d conversions after release, last code %0d", conversions, d);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
