// Small-signal output step of artpga_model, 2.00 to 2.01 V, at each gain.
`timescale 1ns / 1ps

module step;

  parameter real STEP_NS = 1.0;

  localparam real VREF = 1.3;
  localparam real START = 0.7;               // output above VREF before the step, V
  localparam real HEIGHT = 0.01;             // output step, V, small against the slew of the transistors
  localparam real SETTLE_NS = 20e3;
  localparam real CHECK_NS = 1e3;
  localparam real HOLD_LIMIT_NS = 1e6;
  localparam real RECORD_NS = 40e3;
  localparam real ROW_NS = 20.0;
  localparam real BAND = 1e-3;

  real  vdd = 3.3, vss = 0.0, iref = 1e-6;
  real  vin = VREF;
  real  vref = VREF;
  real  vout;
  logic g0 = 1'b0, g0b = 1'b1, g1 = 1'b0, g1b = 1'b1;
  logic chop = 1'b0, chopb = 1'b1;

  artpga_model #(.STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .vin(vin), .vref(vref), .g0(g0), .g0b(g0b),
    .g1(g1), .g1b(g1b), .chop(chop), .chopb(chopb), .vout(vout));

  string path;
  integer csv, code, gain, count, n, row, last_out;
  real wave [];
  real initial_out, final_out, height, peak, time10, time90, overshoot, settling;

  `include "bench_settle.svh"

  // first crossing of a level, interpolated, in ns after the step
  function automatic real crossing(input real level);
    integer k;
    for (k = 0; k < count; k++)
      if (wave[k] >= level) begin
        if (k == 0)
          return STEP_NS;
        return STEP_NS * (k + (level - wave[k - 1]) / (wave[k] - wave[k - 1]));
      end
    return -1.0;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "step: no output file, give +out=FILE");
    csv = $fopen(path, "w");
    if (csv == 0)
      $fatal(1, "step: cannot write %s", path);
    $fdisplay(csv, "gain,time_us,vout_v");

    count = steps(RECORD_NS);
    wave = new[count];

    // The bench runs half a step after the model, so the input never races it.
    #(STEP_NS / 2);

    for (code = 0; code < 4; code++) begin
      gain = 1 << code;
      {g1, g0} = code;
      {g1b, g0b} = ~code;

      // START LEVEL
      vin = VREF + START / gain;
      settle("step", initial_out);

      // STEP AND RECORD
      vin = VREF + (START + HEIGHT) / gain;
      for (n = 0; n < count; n++) begin
        #(STEP_NS);
        wave[n] = vout;
      end

      // MEASUREMENTS
      final_out = wave[count - 1];
      height = final_out - initial_out;
      if (bad(height) || height < 0.5 * HEIGHT || height > 2.0 * HEIGHT)
        $fatal(1, "step: gain %0d stepped by %g V", gain, height);
      peak = initial_out;
      last_out = -1;
      for (n = 0; n < count; n++) begin
        if (bad(wave[n]))
          $fatal(1, "step: gain %0d output %g at %g ns", gain, wave[n], (n + 1) * STEP_NS);
        if (wave[n] > peak)
          peak = wave[n];
        if (wave[n] - final_out > BAND * height || final_out - wave[n] > BAND * height)
          last_out = n;
      end
      if (last_out > 3 * count / 4)
        $fatal(1, "step: gain %0d not settled within %g us", gain, RECORD_NS / 1e3);
      time10 = crossing(initial_out + 0.1 * height);
      time90 = crossing(initial_out + 0.9 * height);
      overshoot = peak > final_out ? 100.0 * (peak - final_out) / height : 0.0;
      settling = (last_out + 2) * STEP_NS;

      $display("step_gain_g%0d = %.6g", gain, height / (HEIGHT / gain));
      $display("step_rise_g%0d_ns = %.4g", gain, time90 - time10);
      $display("step_overshoot_g%0d_pct = %.4g", gain, overshoot);
      $display("step_settle_g%0d_us = %.4g", gain, settling / 1e3);

      // CURVE
      $fdisplay(csv, "%0d,%.4f,%.6f", gain, 0.0, initial_out);
      for (row = 1; row * ROW_NS <= RECORD_NS; row++)
        $fdisplay(csv, "%0d,%.4f,%.6f", gain, row * ROW_NS / 1e3, wave[steps(row * ROW_NS) - 1]);
    end

    $fclose(csv);
    $finish(0);
  end

endmodule
