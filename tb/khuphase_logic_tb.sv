`timescale 1ns / 1ps

module khuphase_logic_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 12.0;
  localparam real DEGREE = PI / 180.0;

  localparam int CONVERSIONS = 2600;
  localparam int WATCHDOG_CYCLES = 60000;
  localparam int LISTED = 20;

  // pd falls between two rising edges. The synchroniser lets the reset go after the second edge,
  // the wait counter reaches WAIT_CYCLES - 3 = 21 on the 23rd, so the 24th edge is R0 of the
  // first conversion and VALID rises on its R8, the 32nd.
  localparam int FIRST_R0_EDGE = 24;
  localparam int FIRST_VALID_EDGE = FIRST_R0_EDGE + 8;

  // stimulus
  localparam real LOW_MVPP = 200.0;
  localparam real HIGH_MVPP = 900.0;
  localparam int LONGEST_RUN = 30;
  localparam int LONGEST_PD = 30;

  // band edges: noise to six sigma, and a margin for the arcsine's excess over the linear band
  // (under 0.02 degree for a 3-sigma offset at 200 mVpp) and the held gain's slope across a band
  localparam real NOISE_SIGMAS = 6.0;
  localparam real MARGIN_DEGREES = 0.05;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [3:0] cmp;
  logic track, th_en, cmp_en, dac_rst, dac_smp, valid;
  logic [4:0] xi, xq, d;
  logic [3:0] strobe;
  real vi = 0.0, vq = 0.0;
  wire [24:0] outputs = {track, th_en, cmp_en, dac_rst, dac_smp, xi, xq, strobe, d, valid};

  khuphase_ctrl ctrl (.*);
  khuphase_analog analog (.*);

  always #(PERIOD / 2.0) clk = !clk;

  int seed = 4201;
  int conversions = 0;
  int power_downs = 0;
  int wake_aborts = 0;
  int short_power_downs = 0;
  int mid_conversion = 0;
  int cycles = 0;
  int failures = 0;
  int checked = 0;
  int banded = 0;
  int sequence_errors = 0;
  int listed_codes = 0;
  int listed_sequence = 0;

  real phase_degrees = 0.0, amplitude_mvpp = 600.0;
  real held_degrees, held_mvpp;

  // edges of the algorithm around the circle: angle, deciding comparator, ratio index (-1 for a sign)
  real nominal_ratio[4] = '{0.2, 0.4, 0.7, 1.0};
  real edge_degrees[32];
  int  edge_comparator[32];
  int  edge_ratio[32];

  function automatic real uniform();
    return real'($unsigned($random(seed))) / 4294967296.0;
  endfunction

  function automatic int pick(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // code 4*o + f; in odd octants the in-octant edges are mirrored, 45 - atan k from the octant's start
  function automatic int expected_code(input real degrees);
    int octant, fine;
    real in_octant, threshold;
    octant = int'($floor(degrees / 45.0));
    in_octant = degrees - 45.0 * octant;
    fine = 0;
    for (int r = 0; r < 3; r++) begin
      threshold = $atan(nominal_ratio[r]) / DEGREE;
      if (octant % 2 == 1) threshold = 45.0 - threshold;
      if (in_octant >= threshold) fine++;
    end
    return 4 * octant + fine;
  endfunction

  task automatic build_edges();
    int e;
    e = 0;
    for (int octant = 0; octant < 8; octant++) begin
      // octant edges: Q>0 at 0 and 180, I>0 at 90 and 270, step 1 of a DAC at k = +-1 between
      edge_degrees[e] = 45.0 * octant;
      if (octant % 2 == 1) begin
        edge_comparator[e] = (octant == 1 || octant == 5) ? 2 : 3;
        edge_ratio[e] = 3;
      end else begin
        edge_comparator[e] = (octant == 0 || octant == 4) ? 1 : 0;
        edge_ratio[e] = -1;
      end
      e++;

      // DAC_Q where |Q| < |I| (octants 0, 3, 4, 7), DAC_I elsewhere
      for (int r = 0; r < 3; r++) begin
        edge_degrees[e] = 45.0 * octant + $atan(nominal_ratio[r]) / DEGREE;
        if (octant % 2 == 1) edge_degrees[e] = 45.0 * (octant + 1) - $atan(nominal_ratio[r]) / DEGREE;
        edge_comparator[e] = (octant == 0 || octant == 3 || octant == 4 || octant == 7) ? 3 : 2;
        edge_ratio[e] = r;
        e++;
      end
    end
  endtask

  function automatic real measured_ratio(input int r, input bit negative);
    case (r)
      0: return negative ? -analog.ratio_m02 : analog.ratio_p02;
      1: return negative ? -analog.ratio_m04 : analog.ratio_p04;
      2: return negative ? -analog.ratio_m07 : analog.ratio_p07;
      default: return negative ? -analog.ratio_m10 : analog.ratio_p10;
    endcase
  endfunction

  // half-width in degrees of the phase band around edge e at a differential peak, from the
  // model's own offset, noise, gains, crosstalk and measured ratios
  function automatic real band_degrees(input int e, input real peak);
    real spread, gain, radians, k, reference, sample, gain_reference, gain_sample, error, effective;
    int r;
    r = edge_ratio[e];
    spread = magnitude(analog.comparator_offset[edge_comparator[e]]) + (analog.noise_on ? NOISE_SIGMAS * analog.noise_rms : 0.0);

    // sign decisions: g I + c Q against the offset, with I near zero
    if (r < 0) begin
      gain = analog.gain_at(1'b1, 0.0);
      radians = spread / (gain * peak) + $atan(magnitude(analog.cross_r) / gain);
      return radians / DEGREE + MARGIN_DEGREES;
    end

    // DAC decisions: alpha (k R - S) + top offset, R the other channel at the strobe, S the own at the sample
    k = nominal_ratio[r];
    reference = peak / $sqrt(1.0 + k * k);
    sample = k * reference;
    gain_reference = analog.gain_at(1'b1, reference);
    gain_sample = analog.gain_at(1'b0, sample);
    gain = gain_reference < gain_sample ? gain_reference : gain_sample;
    radians = (spread + magnitude(analog.top_offset)) / (analog.alpha * gain * peak * $sqrt(1.0 + k * k));

    // the edge itself moves with the measured ratio, the unequal gains and the crosstalk
    error = 0.0;
    for (int negative = 0; negative < 2; negative++) begin
      for (int sense = -1; sense <= 1; sense += 2) begin
        effective = (measured_ratio(r, negative) * gain_reference - sense * analog.cross_s)
                    / (gain_sample - sense * measured_ratio(r, negative) * analog.cross_r);
        if (magnitude($atan(effective) - $atan(k)) > error) error = magnitude($atan(effective) - $atan(k));
      end
    end
    return (radians + error) / DEGREE + MARGIN_DEGREES;
  endfunction

  function automatic bit in_band(input real degrees, input real mvpp);
    real distance;
    for (int e = 0; e < 32; e++) begin
      distance = magnitude(degrees - edge_degrees[e]);
      if (distance > 180.0) distance = 360.0 - distance;
      if (distance < band_degrees(e, mvpp / 2000.0)) return 1'b1;
    end
    return 1'b0;
  endfunction

  // new input at R0, as track rises; the model samples it as track falls
  always @(posedge track) begin
    phase_degrees = 360.0 * uniform();
    amplitude_mvpp = LOW_MVPP + (HIGH_MVPP - LOW_MVPP) * uniform();
    vi = amplitude_mvpp / 2000.0 * $cos(phase_degrees * DEGREE);
    vq = amplitude_mvpp / 2000.0 * $sin(phase_degrees * DEGREE);
  end

  always @(negedge track) begin
    held_degrees = phase_degrees;
    held_mvpp = amplitude_mvpp;
  end

  // code check
  always @(posedge valid) begin
    int expected;
    bit near_edge;
    #1;
    conversions++;
    expected = expected_code(held_degrees);
    near_edge = in_band(held_degrees, held_mvpp);

    // an unknown code is a sequence slip, in a band or not
    if (near_edge && (^d) !== 1'bx) begin
      banded++;
    end else begin
      checked++;
      if (d !== 5'(expected)) begin
        failures++;
        if (listed_codes < LISTED)
          $display("failure: phase %0.3f deg, %0.1f mVpp, code %0d, expected %0d", held_degrees, held_mvpp, d, expected);
        listed_codes++;
      end
    end
  end

  // sequence against the timing table, after each edge
  int edges = 0;
  logic [4:0] last_code = '0;

  task automatic sequence_error(input string what);
    sequence_errors++;
    failures++;
    if (listed_sequence < LISTED) begin
      if (pd) $display("sequence error: power-down, clk %b, %s", clk, what);
      else $display("sequence error: edge %0d after pd fell, clk %b, %s", edges, clk, what);
    end
    listed_sequence++;
  endtask

  task automatic expect_bit(input string name, input logic value, input bit expected);
    if (value !== expected) sequence_error($sformatf("%s = %b, expected %b", name, value, expected));
  endtask

  task automatic check_outputs();
    int step;
    bit converting;
    logic [3:0] steered;

    // Icarus 13 misreads $isunknown of a concatenation, so the outputs are one wire
    if ((^outputs) === 1'bx) begin
      sequence_error($sformatf("unknown output, outputs %b", outputs));
      return;
    end

    if (pd) begin
      if (outputs != '0) sequence_error($sformatf("outputs %b, expected all low", outputs));
      last_code = d;
      return;
    end

    converting = edges >= FIRST_R0_EDGE;
    step = converting ? (edges - FIRST_R0_EDGE) % 12 : -1;

    expect_bit("track", track, converting && step <= 3);
    expect_bit("th_en", th_en, converting && step <= 7);
    expect_bit("cmp_en", cmp_en, converting && step >= 4 && step <= 7);
    expect_bit("dac_smp", dac_smp, converting && step <= 4);
    expect_bit("valid", valid, converting && step == 8);

    if (clk) begin
      expect_bit("dac_rst", dac_rst, converting && step <= 4);
      if (strobe != '0) sequence_error($sformatf("strobe %b while clk is high", strobe));
      if (step != 8 && d !== last_code) sequence_error($sformatf("d %0d changed from %0d away from VALID", d, last_code));
      last_code = d;
    end else begin
      // the top-plate reset opens at F4; all four strobe at F5, one DAC comparator at F6 and F7
      expect_bit("dac_rst", dac_rst, converting && step <= 3);
      steered = {strobe[3] ^ strobe[2], 1'b0, strobe[1:0]};
      if (step == 5 && strobe != 4'b1111) sequence_error($sformatf("strobe %b at F5, expected 1111", strobe));
      if ((step == 6 || step == 7) && steered != 4'b1000)
        sequence_error($sformatf("strobe %b at F%0d, expected one DAC comparator", strobe, step));
      if ((step < 5 || step > 7) && strobe != '0) sequence_error($sformatf("strobe %b at F%0d", strobe, step));
    end
  endtask

  always @(posedge clk) begin
    #1;
    cycles++;
    if (pd) edges = 0;
    else edges++;
    check_outputs();
  end

  always @(negedge clk) begin
    #1;
    check_outputs();
  end

  always @(posedge pd) begin
    #1;
    check_outputs();
  end

  always @(posedge strobe[0] or posedge strobe[1] or posedge strobe[2] or posedge strobe[3])
    if (clk) sequence_error($sformatf("strobe %b rising while clk is high", strobe));

  task automatic report();
    $display("khuphase_logic_tb: %0d conversions in %0d cycles", conversions, cycles);
    $display("khuphase_logic_tb: %0d power-downs, %0d in the wait, %0d mid-conversion, %0d shorter than a conversion",
             power_downs, wake_aborts, mid_conversion, short_power_downs);
    for (int n = 0; n < 4; n++) $display("khuphase_logic_tb: comparator %0d offset %0.3f mV", n, 1.0e3 * analog.comparator_offset[n]);
    if (listed_codes > LISTED) $display("khuphase_logic_tb: %0d more code failures", listed_codes - LISTED);
    if (listed_sequence > LISTED) $display("khuphase_logic_tb: %0d more sequence errors", listed_sequence - LISTED);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $display("banded = %0d", banded);
    $display("sequence_errors = %0d", sequence_errors);
  endtask

  // runs of random length between power-downs of random length; a run of none ends in the wait
  initial begin
    int run, held;
    build_edges();
    repeat (3) @(posedge clk);
    while (conversions < CONVERSIONS) begin
      #7 pd = 1'b0;
      run = pick(0, LONGEST_RUN);
      if (run == 0) begin
        repeat (pick(1, FIRST_VALID_EDGE - 1)) @(posedge clk);
        wake_aborts++;
      end else begin
        repeat (run) @(posedge valid);
        repeat (pick(1, 12)) @(posedge clk);
      end
      // pd rises anywhere in the cycle but on an edge
      #(pick(3, 80));
      if (th_en) mid_conversion++;
      pd = 1'b1;
      power_downs++;
      held = pick(1, LONGEST_PD);
      if (held < 12) short_power_downs++;
      repeat (held) @(posedge clk);
    end
    report();
    $finish;
  end

  always @(posedge clk)
    if (cycles >= WATCHDOG_CYCLES) begin
      $display("khuphase_logic_tb: watchdog at %0d cycles", cycles);
      report();
      $finish;
    end

endmodule
