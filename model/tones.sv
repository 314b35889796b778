// Gain-8 -3 dB frequency of artpga_model from sine tones.
`timescale 1ns / 1ps

module tones;

  parameter real STEP_NS = 5.0;   // gain 8 reads the same to six digits from 1 to 10 ns

  localparam real VREF = 1.3;
  localparam real GAIN = 8.0;
  localparam real LEVEL = 0.7 / GAIN;        // VOUT = 2.0 V, the level of the transistor comparison
  localparam real DC_STEP = 0.1 / GAIN;
  localparam real AMPLITUDE = 0.05 / GAIN;
  localparam real SETTLE_NS = 20e3;
  localparam real CHECK_NS = 1e3;
  localparam real HOLD_LIMIT_NS = 1e6;
  localparam real MEASURE_NS = 5e3;
  localparam real LOW_HZ = 20e3;
  localparam real HIGH_HZ = 10e6;            // 20 steps a period at 5 ns
  localparam real TWO_PI = 6.283185307179586;

  real  vdd = 3.3, vss = 0.0, iref = 1e-6;
  real  vin = VREF + LEVEL;
  real  vref = VREF;
  real  vout;
  logic g0 = 1'b1, g0b = 1'b0, g1 = 1'b1, g1b = 1'b0;
  logic chop = 1'b0, chopb = 1'b1;

  artpga_model #(.STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .vin(vin), .vref(vref), .g0(g0), .g0b(g0b),
    .g1(g1), .g1b(g1b), .chop(chop), .chopb(chopb), .vout(vout));

  real out_low, out_dc, gain_dc, target;
  real low, high, middle, gain_low, gain_high, gain_middle, phase;

  `include "bench_settle.svh"
  `include "bench_tone.svh"

  task automatic hold(input real level, output real out);
    vin = VREF + level;
    settle("tones", out);
  endtask

  // The bench runs half a step after the model, so every input is set half a step
  // before the model reads it and every output is read half a step after it is
  // written, and neither races the model.
  initial begin
    #(STEP_NS / 2);

    // LOW-FREQUENCY GAIN
    hold(LEVEL - DC_STEP, out_low);
    hold(LEVEL, out_dc);
    gain_dc = (out_dc - out_low) / DC_STEP;
    if (bad(gain_dc) || gain_dc <= 0.0)
      $fatal(1, "tones: low-frequency gain %g", gain_dc);
    target = gain_dc * 10.0 ** (-3.0 / 20.0);   // 3 dB exactly, as the transistors' measure

    // BRACKET
    low = LOW_HZ;
    high = HIGH_HZ;
    tone(low, LEVEL, AMPLITUDE, out_dc, gain_low, phase);
    tone(high, LEVEL, AMPLITUDE, out_dc, gain_high, phase);
    if (!(gain_low > target && gain_high < target))
      $fatal(1, "tones: no -3 dB point between %g and %g Hz (gains %g and %g, target %g)",
             low, high, gain_low, gain_high, target);

    // BISECTION IN LOG FREQUENCY
    while (high / low > 1.001) begin
      middle = $sqrt(low * high);
      tone(middle, LEVEL, AMPLITUDE, out_dc, gain_middle, phase);
      if (gain_middle > target)
        low = middle;
      else
        high = middle;
    end

    $display("model_gain_g8 = %.6g", gain_dc);
    $display("model_bw_g8_khz = %.6g", $sqrt(low * high) / 1e3);
    $finish(0);
  end

endmodule
