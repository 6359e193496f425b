`timescale 1ns / 1ps

// one trial of the threshold bisection with the transistor deck's own stimulus: the DAC_Q cross
// code held at +k throughout, the track-and-holds sampling at R4, one strobe at F5
module khuphase_threshold_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 12.0;
  localparam real START = 1000.0;

  logic track = 1'b0, th_en = 1'b0, cmp_en = 1'b0, dac_rst = 1'b0, dac_smp = 1'b0;
  logic [4:0] xi = 5'b00000, xq;
  logic [3:0] strobe = '0;
  logic [3:0] cmp;
  real vi, vq;

  khuphase_analog analog (.*);

  initial begin
    real degrees, amplitude;
    if (!$value$plusargs("code=%b", xq)) $fatal(1, "khuphase_threshold_tb: no +code=BITS");
    if (!$value$plusargs("degrees=%f", degrees)) $fatal(1, "khuphase_threshold_tb: no +degrees=PHASE");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "khuphase_threshold_tb: no +amplitude=VPP");
    vi = amplitude / 2.0 * $cos(degrees * PI / 180.0);
    vq = amplitude / 2.0 * $sin(degrees * PI / 180.0);

    #(START);
    track = 1'b1;
    th_en = 1'b1;
    dac_rst = 1'b1;
    dac_smp = 1'b1;
    #(4.0 * PERIOD) track = 1'b0;
    cmp_en = 1'b1;
    #(0.5 * PERIOD) dac_rst = 1'b0;
    #(0.5 * PERIOD) dac_smp = 1'b0;
    #(0.5 * PERIOD) strobe[3] = 1'b1;
    #(0.5 * PERIOD) strobe[3] = 1'b0;
    #1;
    if ($isunknown(cmp[3])) $fatal(1, "khuphase_threshold_tb: no decision");
    $display("decision = %0d", cmp[3]);
    $finish;
  end

endmodule
