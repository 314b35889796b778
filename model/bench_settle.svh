// Included inside a testbench module that declares vout, STEP_NS, SETTLE_NS,
// CHECK_NS and HOLD_LIMIT_NS.

function automatic bit bad(input real value);
  return value != value || value > 1e30 || value < -1e30;
endfunction

function automatic integer steps(input real time_ns);
  return $rtoi(time_ns / STEP_NS + 0.5);
endfunction

// SETTLED OUTPUT
// Held for SETTLE_NS, then for as long as VOUT still moves 1 uV in CHECK_NS, up to
// HOLD_LIMIT_NS, so that a slower set of poles is still measured.
task automatic settle(input string what, output real out);
  real earlier, held_ns;
  repeat (steps(SETTLE_NS - CHECK_NS)) #(STEP_NS);
  held_ns = SETTLE_NS;
  earlier = vout;
  repeat (steps(CHECK_NS)) #(STEP_NS);
  out = vout;
  while (!bad(out) && (out - earlier > 1e-6 || earlier - out > 1e-6) && held_ns < HOLD_LIMIT_NS) begin
    earlier = vout;
    repeat (steps(CHECK_NS)) #(STEP_NS);
    out = vout;
    held_ns += CHECK_NS;
  end
  if (bad(out) || out - earlier > 1e-6 || earlier - out > 1e-6)
    $fatal(1, "%s: output not settled (%g V, then %g V)", what, earlier, out);
endtask
