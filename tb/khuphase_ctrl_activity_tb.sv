`timescale 1ns / 1ps

module khuphase_ctrl_activity_tb;

  localparam real PERIOD = 1000.0 / 12.0;
  localparam int CONVERSIONS = 300;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] cmp = '0;
  logic track, th_en, cmp_en, dac_rst, dac_smp, valid;
  logic [4:0] xi, xq, d;
  logic [3:0] strobe;

  integer seed = 17;
  int     converted = 0;
  string  vcd;

  khuphase_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = !clk;

  // pseudo-random decisions, resolved 2 ns after each strobe
  always @(negedge clk) begin
    #2.0;
    for (int k = 0; k < 4; k++)
      if (strobe[k]) cmp[k] = $random(seed);
  end

  // one release of pd, then continuous conversion, dumped from the first valid code on
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "khuphase_ctrl_activity.vcd";
    repeat (3) @(posedge clk);
    #7 pd = 1'b0;
    @(posedge valid);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (CONVERSIONS) begin
      @(posedge valid);
      converted++;
    end
    @(posedge clk);
    $dumpflush;
    $display("conversions = %0d", converted);
    $finish;
  end

  initial begin
    #(PERIOD * 12 * (CONVERSIONS + 10));
    $fatal(1, "no continuous conversion: %0d codes", converted);
  end

endmodule
