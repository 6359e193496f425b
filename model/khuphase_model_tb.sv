`timescale 1ns / 1ps

// code records of the model under the control, one line of +plan=FILE each:
//   tone DRAW AMPLITUDE_MVPP CYCLES POINTS PATH    phase 0.95 pi cos(2 pi CYCLES n / POINTS)
//   ramp DRAW AMPLITUDE_MVPP TURNS POINTS PATH     phase 2 pi TURNS (n + 1/2) / POINTS
module khuphase_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 1000.0 / 12.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [3:0] cmp;
  logic track, th_en, cmp_en, dac_rst, dac_smp, valid;
  logic [4:0] xi, xq, d;
  logic [3:0] strobe;
  real vi = 0.0, vq = 0.0;

  khuphase_ctrl ctrl (.*);
  khuphase_analog analog (.*);

  always #(PERIOD / 2.0) clk = !clk;

  // phase at a sample position; each channel is held as it was its track-mode lag before the
  // sampling edge, one position a microsecond
  function automatic real phase_at(input string kind, input real cycles, input int points, input real position);
    if (kind == "tone") return 0.95 * PI * $cos(2.0 * PI * cycles * position / points);
    return 2.0 * PI * cycles * (position + 0.5) / points;
  endfunction

  task automatic record(input string kind, input real amplitude, input real cycles, input int points,
                        input string path);
    int handle;
    handle = $fopen(path, "w");
    if (handle == 0) $fatal(1, "khuphase_model_tb: cannot write %s", path);
    for (int n = 0; n < points; n++) begin
      @(posedge track);
      vi = amplitude / 2.0 * $cos(phase_at(kind, cycles, points, n - analog.held_lag[0] / 1000.0));
      vq = amplitude / 2.0 * $sin(phase_at(kind, cycles, points, n - analog.held_lag[1] / 1000.0));
      @(posedge valid);
      #1;
      if ($isunknown(d)) $fatal(1, "khuphase_model_tb: unknown code at point %0d of %s", n, path);
      $fwrite(handle, "%0d\n", d);
    end
    $fclose(handle);
  endtask

  initial begin
    string plan, line, kind, path;
    int handle, count, draw, points, current_draw;
    real amplitude_mvpp, cycles;

    if (!$value$plusargs("plan=%s", plan)) $fatal(1, "khuphase_model_tb: no +plan=FILE");
    handle = $fopen(plan, "r");
    if (handle == 0) $fatal(1, "khuphase_model_tb: cannot open %s", plan);

    repeat (3) @(posedge clk);
    #7 pd = 1'b0;

    current_draw = -1;
    while ($fgets(line, handle)) begin
      count = $sscanf(line, "%s %d %f %f %d %s", kind, draw, amplitude_mvpp, cycles, points, path);
      if (count != 6 || (kind != "tone" && kind != "ramp"))
        $fatal(1, "khuphase_model_tb: unreadable plan line '%s'", line);
      if (draw != current_draw) begin
        analog.set_draw(draw);
        current_draw = draw;
      end
      record(kind, amplitude_mvpp / 1000.0, cycles, points, path);
    end
    $fclose(handle);
    $display("khuphase_model_tb: done");
    $finish;
  end

endmodule
