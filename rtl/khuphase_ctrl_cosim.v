// one input and one output vector, since vlnggen reorders ports
module khuphase_ctrl_cosim (
    input  wire [5:0]  in,
    output wire [24:0] out
);

  khuphase_ctrl ctrl (
      .clk    (in[5]),
      .pd     (in[4]),
      .cmp    (in[3:0]),
      .track  (out[24]),
      .th_en  (out[23]),
      .cmp_en (out[22]),
      .dac_rst(out[21]),
      .dac_smp(out[20]),
      .xi     (out[19:15]),
      .xq     (out[14:10]),
      .strobe (out[9:6]),
      .d      (out[5:1]),
      .valid  (out[0])
  );

endmodule
