`timescale 1ns / 1ps

module khuphase_ctrl_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 12.0;
  localparam int GROUP_UNITS[5] = '{3, 3, 2, 2, 10};

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] cmp = '0;
  logic track, th_en, cmp_en, dac_rst, dac_smp, valid;
  logic [4:0] xi, xq, d;
  logic [3:0] strobe;

  real held_i, held_q;
  int  failures = 0;
  int  checked = 0;

  khuphase_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  function automatic real ratio(input logic [4:0] x);
    int crossed = 0;
    for (int g = 0; g < 5; g++) if (x[g]) crossed += GROUP_UNITS[g];
    return (2.0 * (20 - crossed) - 20.0) / 20.0;
  endfunction

  // ideal comparators: the DAC top-plate difference is k*ref - sample
  always @(posedge strobe[0]) cmp[0] <= held_i > 0.0;
  always @(posedge strobe[1]) cmp[1] <= held_q > 0.0;
  always @(posedge strobe[2]) cmp[2] <= ratio(xi) * held_q - held_i > 0.0;
  always @(posedge strobe[3]) cmp[3] <= ratio(xq) * held_i - held_q > 0.0;

  task automatic convert(input real degrees, input int expected);
    @(negedge track);
    held_i = $cos(degrees * PI / 180.0);
    held_q = $sin(degrees * PI / 180.0);
    @(posedge valid);
    #1;
    checked++;
    if (d !== 5'(expected)) begin
      failures++;
      $display("FAIL phase %0.3f deg: code %0d, expected %0d", degrees, d, expected);
    end
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #7 pd = 1'b0;

    // bin centres, then random phases away from the thresholds
    for (int j = 0; j < 32; j++) convert(11.25 * j + 5.625, j);
    for (int n = 0; n < 1000; n++) begin
      int  bin;
      real offset;
      bin = $urandom_range(31);
      offset = 1.5 + (11.25 - 3.0) * ($urandom_range(1000) / 1000.0);
      convert(11.25 * bin + offset, bin);
    end

    if (failures == 0) $display("BENCH PASS: %0d conversions", checked);
    else $display("BENCH FAIL: %0d of %0d conversions wrong", failures, checked);
    $finish;
  end

  initial begin
    #(PERIOD * 12 * 1100);
    $display("BENCH FAIL: watchdog");
    $finish;
  end

endmodule
