// Chopped output of artpga_model at gain 8, sampled and averaged a pair at a time.
`timescale 1ns / 1ps

module chop;

  parameter real STEP_NS = 1.0;
  parameter real OTA_OFFSET_V = 0.0;
  parameter real BUFFER_OFFSET_V = 0.0;
  parameter integer PAIRS = 16;

  localparam real VREF = 1.3;
  localparam real GAIN = 8.0;
  localparam real LEVEL = 0.7 / GAIN;        // VOUT = 2.0 V
  localparam real DC_STEP = 0.1 / GAIN;
  localparam real CHOP_HZ = 20e3;
  localparam real SETTLE_NS = 20e3;
  localparam real CHECK_NS = 1e3;
  localparam real HOLD_LIMIT_NS = 1e6;
  localparam real ROW_NS = 100.0;
  localparam integer EARLY_PAIRS = 2;        // while the ripple becomes periodic, not counted

  real  vdd = 3.3, vss = 0.0, iref = 1e-6;
  real  vin = VREF + LEVEL;
  real  vref = VREF;
  real  vout;
  logic g0 = 1'b1, g0b = 1'b0, g1 = 1'b1, g1b = 1'b0;
  logic chop = 1'b0, chopb = 1'b1;

  artpga_model #(.STEP_NS(STEP_NS), .OTA_OFFSET_V(OTA_OFFSET_V), .BUFFER_OFFSET_V(BUFFER_OFFSET_V)) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .vin(vin), .vref(vref), .g0(g0), .g0b(g0b),
    .g1(g1), .g1b(g1b), .chop(chop), .chopb(chopb), .vout(vout));

  string path;
  integer csv, half_steps, row_steps, pair, half, n;
  real out_low, out_a, out_b, gain, sample_a, sample_b, residual, residual_sum, residual_max;

  `include "bench_settle.svh"

  function automatic real input_referred(input real out);
    return (out - VREF) / gain - LEVEL;
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "chop: no output file, give +out=FILE");
    csv = $fopen(path, "w");
    if (csv == 0)
      $fatal(1, "chop: cannot write %s", path);
    $fdisplay(csv, "time_us,vout_v,chop");
    half_steps = steps(0.5e9 / CHOP_HZ);
    row_steps = steps(ROW_NS);
    if (half_steps < 2 || half_steps % row_steps != 0)
      $fatal(1, "chop: %g ns step does not divide the %g ns row", STEP_NS, ROW_NS);
    if (PAIRS < 1)
      $fatal(1, "chop: %0d pairs", PAIRS);

    // The bench runs half a step after the model, so the pins never race it.
    #(STEP_NS / 2);

    // GAIN AND STATIC OFFSETS
    // The first hold only brings VOUT up, so that the gain is read from small steps.
    settle("chop", out_a);
    vin = VREF + LEVEL - DC_STEP;
    settle("chop", out_low);
    vin = VREF + LEVEL;
    settle("chop", out_a);
    gain = (out_a - out_low) / DC_STEP;
    if (bad(gain) || gain < 0.5 * GAIN || gain > 2.0 * GAIN)
      $fatal(1, "chop: gain %g", gain);
    {chop, chopb} = 2'b10;
    settle("chop", out_b);

    // CHOPPED
    // The ADC samples VOUT at the end of each half period, just before the edge.
    residual_sum = 0.0;
    residual_max = 0.0;
    for (pair = 0; pair < EARLY_PAIRS + PAIRS; pair++) begin
      for (half = 0; half < 2; half++) begin
        {chop, chopb} = half == 0 ? 2'b01 : 2'b10;
        for (n = 1; n <= half_steps; n++) begin
          #(STEP_NS);
          if (bad(vout))
            $fatal(1, "chop: output %g in half period %0d", vout, 2 * pair + half);
          if (n % row_steps == 0)
            $fdisplay(csv, "%.4f,%.7f,%0d", ((2 * pair + half) * half_steps + n) * STEP_NS / 1e3, vout, chop);
        end
        if (half == 0)
          sample_a = vout;
        else
          sample_b = vout;
      end
      residual = input_referred((sample_a + sample_b) / 2.0);
      if (pair >= EARLY_PAIRS) begin
        residual_sum += residual;
        if (residual * residual > residual_max * residual_max)
          residual_max = residual;
      end
    end
    $fclose(csv);

    $display("chop_gain_g8 = %.7g", gain);
    $display("chop_offset_a_mv = %.6g", input_referred(out_a) * 1e3);
    $display("chop_offset_b_mv = %.6g", input_referred(out_b) * 1e3);
    $display("chop_residual_mean_uv = %.6g", residual_sum / PAIRS * 1e6);
    $display("chop_residual_max_uv = %.6g", residual_max * 1e6);
    $finish(0);
  end

endmodule
