// Closed-loop frequency response of artpga_model at the four gains.
`timescale 1ns / 1ps

module sweep;

  parameter real STEP_NS = 2.0;
  parameter real START_HZ = 10e3;
  parameter real STOP_HZ = 20e6;
  parameter integer POINTS_PER_DECADE = 50;

  localparam real VREF = 1.3;
  localparam real LEVEL = 0.7;               // output above VREF, VOUT = 2.0 V
  localparam real DC_STEP = 0.1;
  localparam real AMPLITUDE = 0.05;          // output amplitude, V
  localparam real SETTLE_NS = 20e3;
  localparam real CHECK_NS = 1e3;
  localparam real HOLD_LIMIT_NS = 1e6;
  localparam real MEASURE_NS = 5e3;
  localparam real TWO_PI = 6.283185307179586;
  localparam real DB_3 = 3.0;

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
  integer csv, code, gain, points, k;
  real out_low, out_dc, dc_db, freq, magnitude, phase, previous_phase;
  real db, previous_db, previous_freq, peak_db, bandwidth;

  `include "bench_settle.svh"
  `include "bench_tone.svh"

  // The -3 dB point is interpolated in power loss against frequency squared, which
  // is exact for one pole. At 50 points a decade a peaked roll-off comes within 0.1%.
  function automatic real loss(input real level_db);
    return 10.0 ** ((dc_db - level_db) / 10.0);
  endfunction

  // DC LEVEL
  task automatic hold(input real level, output real out);
    vin = VREF + level / gain;
    settle("sweep", out);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "sweep: no output file, give +out=FILE");
    csv = $fopen(path, "w");
    if (csv == 0)
      $fatal(1, "sweep: cannot write %s", path);
    $fdisplay(csv, "gain,freq_hz,gain_db,phase_deg");
    points = $rtoi($log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE + 1e-6) + 1;
    if (points < 2)
      $fatal(1, "sweep: %0d points between %g and %g Hz", points, START_HZ, STOP_HZ);

    // The bench runs half a step after the model, so the input never races it.
    #(STEP_NS / 2);

    for (code = 0; code < 4; code++) begin
      gain = 1 << code;
      {g1, g0} = code;
      {g1b, g0b} = ~code;

      // DC GAIN
      hold(LEVEL - DC_STEP, out_low);
      hold(LEVEL, out_dc);
      dc_db = 20.0 * $log10((out_dc - out_low) / (DC_STEP / gain));
      if (bad(dc_db))
        $fatal(1, "sweep: gain %0d has no DC gain", gain);

      // SWEEP
      bandwidth = -1.0;
      peak_db = dc_db;
      previous_phase = 0.0;
      for (k = 0; k < points; k++) begin
        freq = START_HZ * 10.0 ** (1.0 * k / POINTS_PER_DECADE);
        tone(freq, LEVEL / gain, AMPLITUDE / gain, out_dc, magnitude, phase);
        while (phase - previous_phase > 180.0)
          phase -= 360.0;
        while (phase - previous_phase < -180.0)
          phase += 360.0;
        db = 20.0 * $log10(magnitude);
        $fdisplay(csv, "%0d,%.6g,%.5f,%.3f", gain, freq, db, phase);

        if (db > peak_db)
          peak_db = db;
        if (bandwidth < 0.0 && db < dc_db - DB_3) begin
          if (k == 0)
            $fatal(1, "sweep: gain %0d already below -3 dB at %g Hz", gain, freq);
          bandwidth = $sqrt(previous_freq ** 2 + (freq ** 2 - previous_freq ** 2)
                            * (loss(dc_db - DB_3) - loss(previous_db)) / (loss(db) - loss(previous_db)));
        end
        previous_phase = phase;
        previous_db = db;
        previous_freq = freq;
      end
      if (bandwidth < 0.0)
        $fatal(1, "sweep: gain %0d has no -3 dB point below %g Hz", gain, STOP_HZ);

      $display("sweep_bw_g%0d_khz = %.5g", gain, bandwidth / 1e3);
      $display("sweep_peaking_g%0d_db = %.3f", gain, peak_db - dc_db);
    end

    $fclose(csv);
    $finish(0);
  end

endmodule
