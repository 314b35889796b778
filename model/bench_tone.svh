// Included after bench_settle.svh inside a testbench module that also declares vin,
// VREF, MEASURE_NS and TWO_PI.

// ONE TONE
// VIN = VREF + level + amplitude sin, settled for SETTLE_NS and three periods, then
// correlated over a whole number of periods; gain in V/V against amplitude.
task automatic tone(input real freq_hz, level, amplitude, out_dc,
                    output real gain, output real phase_deg);
  real period_ns, settle_ns, angle, sum_sin, sum_cos;
  integer settle_steps, measure, n;
  period_ns = 1e9 / freq_hz;
  settle_ns = 3 * period_ns > SETTLE_NS ? 3 * period_ns : SETTLE_NS;
  settle_steps = steps(settle_ns);
  measure = steps(period_ns * $ceil(MEASURE_NS / period_ns));
  sum_sin = 0.0;
  sum_cos = 0.0;
  for (n = 1; n <= settle_steps + measure; n++) begin
    angle = TWO_PI * n * STEP_NS / period_ns;
    vin = VREF + level + amplitude * $sin(angle);
    #(STEP_NS);
    if (n > settle_steps) begin
      sum_sin += (vout - out_dc) * $sin(angle);
      sum_cos += (vout - out_dc) * $cos(angle);
    end
  end
  gain = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / measure / amplitude;
  phase_deg = $atan2(sum_cos, sum_sin) * 360.0 / TWO_PI;
  if (bad(gain) || gain <= 0.0)
    $fatal(1, "no response measured at %g Hz", freq_hz);
endtask
