// latch-based clock gate, as the kit's sky130_fd_sc_hd__dlclkp; flow/khuphase_clock_gate.v puts
// that cell in its place for synthesis
module khuphase_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
