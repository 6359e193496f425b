`timescale 1ns / 1ps

module khuphase_analog (
    input  real        vi,
    input  real        vq,
    input  logic       track,
    input  logic       th_en,
    input  logic       cmp_en,
    input  logic       dac_rst,
    input  logic       dac_smp,
    input  logic [4:0] xi,
    input  logic [4:0] xq,
    input  logic [3:0] strobe,
    output logic [3:0] cmp
);

  // held path: I_h = g(|I|) I + c Q + o_I, at the DAC's sampling edge (s) and at the strobes (r)
  real gain_s[3], gain_r[3];
  real cross_s, cross_r;
  real held_offset_nominal[2];

  // DAC: v_top = alpha (k R - S) + v_top0, k from the cross code
  real alpha, top_offset;
  real ratio_p10, ratio_m10, ratio_p07, ratio_m07, ratio_p04, ratio_m04, ratio_p02, ratio_m02;

  // comparators: decision = v_in > v_os + v_n
  real offset, offset_sigma, noise_rms;
  real comparator_offset[4];
  int  noise_seed = 1;
  bit  noise_on = 1'b1;

  // held path mismatch of each channel (0 = I, 1 = Q) for the draw: offset (V), gain against the
  // nominal channel and track-mode lag (ns), from fixed-seed samples of the held-path deck
  localparam int HELD_DRAWS = 10;
  real held_offset_table[HELD_DRAWS + 1][2];
  real held_gain_table[HELD_DRAWS + 1][2];
  real held_lag_table[HELD_DRAWS + 1][2];
  real held_offset[2], held_gain[2], held_lag[2];

  real held_i, held_q;
  real sample_i, sample_q;
  bit  sampled = 1'b0;

  // held gains are measured at these differential input levels (V)
  real amplitude_points[3] = '{0.15, 0.30, 0.45};
  localparam int  PARAMETER_COUNT = 23;

  // if-else, since Icarus compares strings in a case statement wrongly; returns the index set
  function automatic int set_parameter(input string name, input real value);
    if (name == "gain_s_150") begin gain_s[0] = value; return 0; end
    else if (name == "gain_s_300") begin gain_s[1] = value; return 1; end
    else if (name == "gain_s_450") begin gain_s[2] = value; return 2; end
    else if (name == "gain_r_150") begin gain_r[0] = value; return 3; end
    else if (name == "gain_r_300") begin gain_r[1] = value; return 4; end
    else if (name == "gain_r_450") begin gain_r[2] = value; return 5; end
    else if (name == "cross_s") begin cross_s = value; return 6; end
    else if (name == "cross_r") begin cross_r = value; return 7; end
    else if (name == "alpha") begin alpha = value; return 8; end
    else if (name == "k_p10") begin ratio_p10 = value; return 9; end
    else if (name == "k_m10") begin ratio_m10 = value; return 10; end
    else if (name == "k_p07") begin ratio_p07 = value; return 11; end
    else if (name == "k_m07") begin ratio_m07 = value; return 12; end
    else if (name == "k_p04") begin ratio_p04 = value; return 13; end
    else if (name == "k_m04") begin ratio_m04 = value; return 14; end
    else if (name == "k_p02") begin ratio_p02 = value; return 15; end
    else if (name == "k_m02") begin ratio_m02 = value; return 16; end
    else if (name == "top_offset_v") begin top_offset = value; return 17; end
    else if (name == "offset_v") begin offset = value; return 18; end
    else if (name == "offset_sigma_v") begin offset_sigma = value; return 19; end
    else if (name == "noise_vrms") begin noise_rms = value; return 20; end
    else if (name == "held_offset_i_v") begin held_offset_nominal[0] = value; return 21; end
    else if (name == "held_offset_q_v") begin held_offset_nominal[1] = value; return 22; end
    return -1;
  endfunction

  // one "name value" pair a line, every parameter exactly once; # starts a comment line
  task automatic read_parameters(input string path);
    int handle, count, index;
    bit [PARAMETER_COUNT-1:0] seen;
    string line, name;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "khuphase_analog: cannot open %s", path);
    seen = '0;
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "khuphase_analog: unreadable line '%s' in %s", line, path);
      index = set_parameter(name, value);
      if (index < 0) $fatal(1, "khuphase_analog: unknown parameter '%s' in %s", name, path);
      if (seen[index]) $fatal(1, "khuphase_analog: parameter '%s' twice in %s", name, path);
      seen[index] = 1'b1;
    end
    $fclose(handle);
    if (!(&seen)) $fatal(1, "khuphase_analog: %0d of %0d parameters in %s", $countones(seen), PARAMETER_COUNT, path);
  endtask

  // one line a draw, "DRAW OFFSET_I OFFSET_Q GAIN_I GAIN_Q LAG_I LAG_Q", draws 1 to HELD_DRAWS
  // exactly once; without a file every draw has the nominal held path
  task automatic read_held(input string path);
    int handle, count, draw;
    bit [HELD_DRAWS:1] seen;
    string line;
    real offset_i, offset_q, gain_i, gain_q, lag_i, lag_q;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "khuphase_analog: cannot open %s", path);
    seen = '0;
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%d %f %f %f %f %f %f", draw, offset_i, offset_q, gain_i, gain_q, lag_i, lag_q);
      if (count != 7) $fatal(1, "khuphase_analog: unreadable line '%s' in %s", line, path);
      if (draw < 1 || draw > HELD_DRAWS) $fatal(1, "khuphase_analog: draw %0d out of range in %s", draw, path);
      if (seen[draw]) $fatal(1, "khuphase_analog: draw %0d twice in %s", draw, path);
      seen[draw] = 1'b1;
      held_offset_table[draw][0] = offset_i;
      held_offset_table[draw][1] = offset_q;
      held_gain_table[draw][0] = gain_i;
      held_gain_table[draw][1] = gain_q;
      held_lag_table[draw][0] = lag_i;
      held_lag_table[draw][1] = lag_q;
    end
    $fclose(handle);
    if (!(&seen)) $fatal(1, "khuphase_analog: %0d of %0d draws in %s", $countones(seen), HELD_DRAWS, path);
  endtask

  // each comparator's offset and each channel's held path for one fixed draw; draw 0 is the
  // systematic offset alone with the nominal held path
  task automatic set_draw(input int draw);
    int seed;
    seed = 7919 * draw + 1;
    for (int n = 0; n < 4; n++)
      comparator_offset[n] = offset + (draw == 0 ? 0.0 : offset_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6);
    if (draw > HELD_DRAWS) $fatal(1, "khuphase_analog: no held path for draw %0d", draw);
    for (int channel = 0; channel < 2; channel++) begin
      held_offset[channel] = held_offset_table[draw][channel];
      held_gain[channel] = held_gain_table[draw][channel];
      held_lag[channel] = held_lag_table[draw][channel];
    end
  endtask

  // gain against |input|, linear between the measured levels and flat beyond them
  function automatic real gain_at(input bit at_strobe, input real magnitude);
    real low, high, lower_level, upper_level;
    int n;
    if (magnitude <= amplitude_points[0]) return at_strobe ? gain_r[0] : gain_s[0];
    if (magnitude >= amplitude_points[2]) return at_strobe ? gain_r[2] : gain_s[2];
    n = magnitude <= amplitude_points[1] ? 0 : 1;
    low = at_strobe ? gain_r[n] : gain_s[n];
    high = at_strobe ? gain_r[n+1] : gain_s[n+1];
    lower_level = amplitude_points[n];
    upper_level = amplitude_points[n+1];
    return low + (high - low) * (magnitude - lower_level) / (upper_level - lower_level);
  endfunction

  function automatic real held_at_sample(input int channel, input real own, input real other);
    return held_gain[channel] * gain_at(1'b0, own < 0.0 ? -own : own) * own + cross_s * other + held_offset_nominal[channel] + held_offset[channel];
  endfunction

  function automatic real held_at_strobe(input int channel, input real own, input real other);
    return held_gain[channel] * gain_at(1'b1, own < 0.0 ? -own : own) * own + cross_r * other + held_offset_nominal[channel] + held_offset[channel];
  endfunction

  function automatic bit measured(input logic [4:0] code);
    case (code)
      5'b00000, 5'b11111, 5'b00001, 5'b11110, 5'b00011, 5'b11100, 5'b00111, 5'b11000: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic real ratio_of(input logic [4:0] code);
    case (code)
      5'b00000: return ratio_p10;
      5'b11111: return ratio_m10;
      5'b00001: return ratio_p07;
      5'b11110: return ratio_m07;
      5'b00011: return ratio_p04;
      5'b11100: return ratio_m04;
      5'b00111: return ratio_p02;
      5'b11000: return ratio_m02;
      default: return 0.0;
    endcase
  endfunction

  function automatic real top_plate(input real ratio, input real reference, input real sample);
    return alpha * (ratio * reference - sample) + top_offset;
  endfunction

  function automatic logic decide(input int n, input real input_difference);
    real noise;
    noise = noise_on ? noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    return input_difference > comparator_offset[n] + noise;
  endfunction

  initial begin
    string path;
    int draw;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "khuphase_analog: no +params=FILE");
    read_parameters(path);
    for (int n = 0; n <= HELD_DRAWS; n++) begin
      for (int channel = 0; channel < 2; channel++) begin
        held_offset_table[n][channel] = 0.0;
        held_gain_table[n][channel] = 1.0;
        held_lag_table[n][channel] = 0.0;
      end
    end
    if ($value$plusargs("held=%s", path)) read_held(path);
    if (!$value$plusargs("draw=%d", draw)) draw = 0;
    void'($value$plusargs("noise_seed=%d", noise_seed));
    if ($test$plusargs("no_noise")) noise_on = 1'b0;
    set_draw(draw);
    cmp = '0;
  end

  // track-and-holds sample the input as track falls
  always @(negedge track) begin
    held_i = vi;
    held_q = vq;
  end

  // top plates float from the end of the reset, so the bottom plates' level there is the sample
  always @(negedge dac_rst) begin
    sample_i = held_at_sample(0, held_i, held_q);
    sample_q = held_at_sample(1, held_q, held_i);
    sampled  = dac_smp && th_en;
  end

  // a strobe with the blocks off, before a sample or on an unknown cross code decides nothing
  always @(posedge strobe[0])
    cmp[0] <= cmp_en && th_en ? decide(0, held_at_strobe(0, held_i, held_q)) : 1'bx;
  always @(posedge strobe[1])
    cmp[1] <= cmp_en && th_en ? decide(1, held_at_strobe(1, held_q, held_i)) : 1'bx;
  always @(posedge strobe[2])
    cmp[2] <= cmp_en && th_en && sampled && measured(xi) && !dac_smp ?
        decide(2, top_plate(ratio_of(xi), held_at_strobe(1, held_q, held_i), sample_i)) : 1'bx;
  always @(posedge strobe[3])
    cmp[3] <= cmp_en && th_en && sampled && measured(xq) && !dac_smp ?
        decide(3, top_plate(ratio_of(xq), held_at_strobe(0, held_i, held_q), sample_q)) : 1'bx;

  always @(posedge dac_rst) sampled = 1'b0;

endmodule
