// synthesis view of rtl/khuphase_clock_gate.sv: the kit's latch-based clock gate
module khuphase_clock_gate (
    input  wire clk,
    input  wire enable,
    output wire gated_clk
);

  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );

endmodule
