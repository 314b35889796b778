// The transistor steps and gain changes of the model bench, replayed on artpga_model.
`timescale 1ns / 1ps

module replay;

  parameter real STEP_NS = 2.0;

  localparam real SOURCE_OHM = 10e3;         // the benches' source resistance
  localparam real SETTLE_NS = 20e3;
  localparam real CHECK_NS = 1e3;
  localparam real HOLD_LIMIT_NS = 1e6;

  // STEPS, AS model/steps.sp
  localparam real STEP_RECORD_NS = 72e3;

  // GAIN CHANGES, AS benches/gain_change.sp
  localparam real CHANGE_START_NS = 10e3;
  localparam real CHANGE_WINDOW_NS = 30e3;
  localparam real CHANGE_RECORD_NS = 371e3;
  localparam real CHANGE_LEVEL = 0.1625;     // VIN above VREF
  localparam real SKEW_NS = 50.0;
  localparam real EDGE_NS = 20.0;            // pins cross their threshold halfway
  localparam logic [25:0] CODES = 26'b00_01_00_10_00_11_01_10_01_11_10_11_00;  // first code leftmost

  real  vdd = 3.3, vss = 0.0, iref = 1e-6, vref = 1.3, vin = 1.3;
  real  vout;
  logic g0 = 1'b0, g0b = 1'b1, g1 = 1'b0, g1b = 1'b1;
  logic chop = 1'b0, chopb = 1'b1;

  artpga_model #(.STEP_NS(STEP_NS), .SOURCE_OHM(SOURCE_OHM)) dut (
    .vdd(vdd), .vss(vss), .iref(iref), .vin(vin), .vref(vref),
    .g0(g0), .g0b(g0b), .g1(g1), .g1b(g1b), .chop(chop), .chopb(chopb), .vout(vout));

  string prefix;
  integer csv, code, gain, skew, n;
  real settled, now_ns, true_delay_ns, complement_delay_ns;

  `include "bench_settle.svh"

  function automatic real input_for(input real output_level, input integer gain);
    return vref + (output_level - vref) / gain;
  endfunction

  task automatic open_record(input string name);
    csv = $fopen({prefix, name, ".csv"}, "w");
    if (csv == 0)
      $fatal(1, "replay: cannot write %s%s.csv", prefix, name);
    $fdisplay(csv, "time_s,vout_v");
  endtask

  // Code that the pins hold once the edges up to now, delayed by delay_ns, have passed
  function automatic integer code_at(input real now_ns, input real delay_ns);
    integer passed;
    passed = 0;
    for (int k = 0; k < 12; k++)
      if (now_ns >= CHANGE_START_NS + k * CHANGE_WINDOW_NS + delay_ns + EDGE_NS / 2)
        passed = k + 1;
    return CODES[25 - 2 * passed -: 2];
  endfunction

  // One row a step. The model reads the inputs set at now_ns half a step later, and
  // its output is written against that time, counted from the start of the record.
  task automatic sample(input real now_ns);
    if (bad(vout))
      $fatal(1, "replay: output %g at %g ns of the record", vout, now_ns);
    $fdisplay(csv, "%.5e,%.9f", now_ns * 1e-9, vout);
  endtask

  initial begin
    if (!$value$plusargs("prefix=%s", prefix))
      $fatal(1, "replay: no output prefix, give +prefix=PATH");
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref))
      $fatal(1, "replay: give the corner's +vdd= and +vref=");

    // The bench runs half a step after the model, so the inputs never race it.
    #(STEP_NS / 2);

    // STEPS AT EACH GAIN
    for (code = 0; code < 4; code++) begin
      gain = 1 << code;
      {g1, g0} = code;
      {g1b, g0b} = ~code;
      vin = input_for(1.35, gain);
      settle("replay", settled);
      open_record($sformatf("step_g%0d", gain));
      for (n = 0; n * STEP_NS < STEP_RECORD_NS; n++) begin
        now_ns = (n + 0.5) * STEP_NS;
        if (now_ns >= 62e3)
          vin = input_for(2.01, gain);
        else if (now_ns >= 42e3)
          vin = input_for(2.0, gain);
        else if (now_ns >= 22e3)
          vin = input_for(1.35, gain);
        else if (now_ns >= 2e3)
          vin = input_for(2.55, gain);
        #(STEP_NS);
        sample(now_ns);
      end
      $fclose(csv);
    end

    // TWELVE GAIN CHANGES AT EACH SKEW
    // Late: the complement pins follow the true ones by the skew; early: they lead.
    for (skew = 0; skew < 2; skew++) begin
      {g1, g0} = 2'b00;
      {g1b, g0b} = 2'b11;
      vin = vref + CHANGE_LEVEL;
      settle("replay", settled);
      open_record(skew == 0 ? "gain_change_late" : "gain_change_early");
      true_delay_ns = skew == 0 ? 0.0 : SKEW_NS;
      complement_delay_ns = SKEW_NS - true_delay_ns;
      for (n = 0; n * STEP_NS < CHANGE_RECORD_NS; n++) begin
        now_ns = (n + 0.5) * STEP_NS;
        {g1, g0} = code_at(now_ns, true_delay_ns);
        {g1b, g0b} = ~code_at(now_ns, complement_delay_ns);
        #(STEP_NS);
        sample(now_ns);
      end
      $fclose(csv);
    end

    $finish(0);
  end

endmodule
