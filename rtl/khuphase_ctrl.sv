module khuphase_ctrl #(
    parameter int WAIT_CYCLES = 24
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] cmp,
    output logic       track,
    output logic       th_en,
    output logic       cmp_en,
    output logic       dac_rst,
    output logic       dac_smp,
    output logic [4:0] xi,
    output logic [4:0] xq,
    output logic [3:0] strobe,
    output logic [4:0] d,
    output logic       valid
);

  // comparator order: cmp[0] I>0, cmp[1] Q>0, cmp[2] Q>I on DAC_I, cmp[3] -Q>I on DAC_Q
  localparam int I_POS = 0, Q_POS = 1, I_DAC = 2, Q_DAC = 3;

  // cross codes {E,D,C,B,A}; a negative k is the complement
  localparam logic [4:0] K10 = 5'b00000, K07 = 5'b00001, K04 = 5'b00011, K02 = 5'b00111;

  logic [1:0] pd_sync;
  logic       rst_n;
  logic [4:0] wait_count;
  logic       running;
  logic       starting;
  logic       active;
  logic [3:0] cycle;
  logic [3:0] next_cycle;

  logic       sign_i, sign_q, use_q, k_negative, first_exceeded;
  logic [2:0] octant, octant_now;
  logic       use_q_now, step_exceeded;
  logic       rst_late;
  logic       rst_early;
  logic [3:0] strobe_en;
  logic       step_enable, step_clk;

  // power-down release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b00;
    else pd_sync <= {pd_sync[0], 1'b1};
  end
  assign rst_n = pd_sync[1];

  // Registers that hold through most of a conversion take a gated clock, which passes the
  // edges of cycles 5 to 8 and every edge until the first conversion starts.
  assign step_enable = !running || (next_cycle >= 4'd5 && next_cycle <= 4'd8);

  khuphase_clock_gate step_gate (
      .clk      (clk),
      .enable   (step_enable),
      .gated_clk(step_clk)
  );

  // wait for the bias lines, then twelve cycles a conversion
  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= '0;
      running    <= 1'b0;
    end else if (!running) begin
      wait_count <= wait_count + 5'd1;
      running    <= starting;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= '0;
    else cycle <= next_cycle;
  end

  assign starting = !running && wait_count == 5'(WAIT_CYCLES - 3);
  assign active   = running || starting;

  always_comb begin
    if (!running) next_cycle = starting ? 4'd0 : 4'd11;
    else next_cycle = (cycle == 4'd11) ? 4'd0 : cycle + 4'd1;
  end

  function automatic logic [2:0] octant_of(input logic [3:0] c);
    logic big;
    unique case ({c[I_POS], c[Q_POS]})
      2'b11: begin big = c[I_DAC]; octant_of = {2'd0, big}; end
      2'b01: begin big = !c[Q_DAC]; octant_of = {2'd1, !big}; end
      2'b00: begin big = !c[I_DAC]; octant_of = {2'd2, big}; end
      default: begin big = c[Q_DAC]; octant_of = {2'd3, !big}; end
    endcase
  endfunction

  function automatic logic [4:0] cross_code(input logic [4:0] code, input logic negative);
    cross_code = negative ? ~code : code;
  endfunction

  // |Q| > k|I| on DAC_Q, or |I| > k|Q| on DAC_I, from the chosen comparator
  function automatic logic exceeded(input logic [3:0] c, input logic q_side, input logic si, input logic sq);
    exceeded = q_side ? (sq ? !c[Q_DAC] : c[Q_DAC]) : (si ? !c[I_DAC] : c[I_DAC]);
  endfunction

  function automatic logic [4:0] code_of(input logic [2:0] o, input logic high, input logic low);
    logic [1:0] thresholds;
    thresholds = high ? {1'b1, low} : {1'b0, low};
    code_of = {o, o[0] ? 2'd3 - thresholds : thresholds};
  endfunction

  // step 1 decode, and the decision of steps 2 and 3
  assign octant_now    = octant_of(cmp);
  assign use_q_now     = !(octant_now[0] ^ octant_now[1]);
  assign step_exceeded = exceeded(cmp, use_q, sign_i, sign_q);

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track     <= 1'b0;
      th_en     <= 1'b0;
      cmp_en    <= 1'b0;
      dac_smp   <= 1'b0;
      rst_early <= 1'b0;
      valid     <= 1'b0;
    end else begin
      track     <= active && next_cycle <= 4'd3;
      th_en     <= active && next_cycle <= 4'd7;
      cmp_en    <= active && next_cycle >= 4'd4 && next_cycle <= 4'd7;
      dac_smp   <= active && next_cycle <= 4'd4;
      rst_early <= active && next_cycle <= 4'd3;
      valid     <= active && next_cycle == 4'd8;
    end
  end

  // strobes and successive approximation, on the gated clock
  always_ff @(posedge step_clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_en      <= '0;
      xi             <= '0;
      xq             <= '0;
      sign_i         <= 1'b0;
      sign_q         <= 1'b0;
      use_q          <= 1'b0;
      k_negative     <= 1'b0;
      octant         <= '0;
      first_exceeded <= 1'b0;
      d              <= '0;
    end else begin
      strobe_en <= '0;
      if (active && next_cycle == 4'd5) strobe_en <= 4'b1111;
      if (running && (next_cycle == 4'd6 || next_cycle == 4'd7)) begin
        strobe_en[Q_DAC] <= (next_cycle == 4'd6) ? use_q_now : use_q;
        strobe_en[I_DAC] <= (next_cycle == 4'd6) ? !use_q_now : !use_q;
      end

      if (!running && wait_count == 5'd4) xq <= cross_code(K10, 1'b1);

      if (running) begin
        unique case (next_cycle)
          4'd6: begin
            sign_i     <= cmp[I_POS];
            sign_q     <= cmp[Q_POS];
            octant     <= octant_now;
            use_q      <= use_q_now;
            k_negative <= cmp[I_POS] ^ cmp[Q_POS];
            if (use_q_now) xq <= cross_code(K04, cmp[I_POS] ^ cmp[Q_POS]);
            else xi <= cross_code(K04, cmp[I_POS] ^ cmp[Q_POS]);
          end
          4'd7: begin
            first_exceeded <= step_exceeded;
            if (use_q) xq <= cross_code(step_exceeded ? K07 : K02, k_negative);
            else xi <= cross_code(step_exceeded ? K07 : K02, k_negative);
          end
          4'd8: begin
            d  <= code_of(octant, first_exceeded, step_exceeded);
            xi <= cross_code(K10, 1'b0);
            xq <= cross_code(K10, 1'b1);
          end
          default: ;
        endcase
      end
    end
  end

  // top-plate reset opens half a cycle after the sampling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_late <= 1'b0;
    else rst_late <= running && cycle == 4'd3;
  end
  assign dac_rst = rst_early | rst_late;

  // strobes are high for the low half of the clock; the enables only change while it is low
  assign strobe = strobe_en & {4{!clk}};

endmodule
