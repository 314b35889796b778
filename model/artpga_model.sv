// Real-number model of the artpga amplifier for system simulation.
`timescale 1ns / 1ps

`include "artpga_fit.svh"

module artpga_model import artpga_fit::*; #(
  parameter real STEP_NS = 1.0,
  parameter real SOURCE_OHM = 0.0,                       // source resistance in front of VIN
  parameter real OTA_OFFSET_V = OTA_OFFSET_NOMINAL_V,
  parameter real OTA_RESIDUAL_V = OTA_RESIDUAL_NOMINAL_V,
  parameter real BUFFER_OFFSET_V = BUFFER_OFFSET_NOMINAL_V,
  parameter real BUFFER_RESIDUAL_V = BUFFER_RESIDUAL_NOMINAL_V
) (
  input  real  vdd, vss, iref, vin, vref,
  input  logic g0, g0b, g1, g1b, chop, chopb,
  output real  vout
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real RISE_PER_STEP = SLEW_RISE_V_PER_US * STEP_NS * 1e-3;
  localparam real FALL_PER_STEP = SLEW_FALL_V_PER_US * STEP_NS * 1e-3;

  // OPERATING RANGE
  localparam real SUPPLY_LOW_V = 3.0;
  localparam real SUPPLY_HIGH_V = 3.6;
  localparam real SUPPLY_DEAD_V = 1.0;
  localparam real IREF_LOW_A = 0.85e-6;
  localparam real IREF_HIGH_A = 1.2e-6;
  localparam real IREF_DEAD_A = 0.1e-6;
  localparam real INPUT_SPAN_V = 1.3;        // VIN span at gain 1
  localparam real INPUT_MARGIN_V = 1e-3;

  // SELECTED SET
  logic [3:0] gain_pins = 4'bxxxx;           // G1 G1B G0 G0B as last read
  bit  gain_known = 1'b0;
  real gain, admo, fb_gain, fb_direct, input_top;
  bit  pair = 1'b0;
  real pair_tilt;                            // sigma / omega of the upper pole
  real pair_decay_re, pair_decay_im, pair_keep_re, pair_keep_im, pair_share_re, pair_share_im;
  real decay [0:6];
  real keep [0:6];
  real share [0:6];
  real forward_slope, back_slope, back_cross, loop_scale;

  // SECTIONS, ABOUT VREF
  // 0 to 3 are the open-loop poles, 4 and 5 the feedback poles, 6 the input pole. In
  // the pair form section 2 is the complex pair and section 3 passes its input.
  real out [0:6];
  real in [0:6];
  real free [0:6];
  real pair_re, pair_im, pair_free_re, pair_free_im;
  real input_level, forward_free, back_free, error, first, linear, level;

  // LADDER NODES
  // Deviation of t4, t2 and t1 from their share of FB, about VREF. A pattern that
  // does not complement shorts nodes through the tree, and each node then recovers
  // through the ladder with its own time constant.
  real node_t4 = 0.0, node_t2 = 0.0, node_t1 = 0.0;
  real tap_node;                             // deviation of the tap's node
  real keep_t4, keep_t2, keep_t1;
  integer tap_code = 0;
  bit  shorted = 1'b0;
  real fb_level, target, step_rate;

  // SUPPLY, CHOPPER AND WARNINGS
  bit  pins_moved = 1'b1, chop_moved = 1'b1, supply_moved = 1'b1;
  bit  chop_moved_terms = 1'b1;
  bit  supplied = 1'b0;
  bit  running = 1'b0;                       // gain, chopper and supply all known
  real top, bottom;                          // output range about VREF
  logic [1:0] chop_pins = 2'bxx;             // CHOP CHOPB as last read
  bit  chop_known = 1'b0;
  real polarity = 0.0;                       // +1 in A, -1 in B, 0 before the first
  real next_polarity = 0.0;
  real equal_shift = 0.0;                   // input-referred, while CHOP equals CHOPB
  real ota_term, buffer_term;
  bit  outside, input_outside, supply_outside, iref_outside;
  real not_a_number;
  real vref_before;                          // VREF at the last step that ran
  bit  referenced = 1'b0;
  integer k;

  // Each real pole is its one-pole section solved exactly over one step for an input
  // that moves in a straight line across it:
  //   out' = out decay + in keep + in' share
  // with decay = exp(-w T), share = 1 - (1 - decay) / (w T) and keep = 1 - decay - share.
  // A pole far above 1/T settles within the step, and a held input would lead the
  // signal by half a step. Below w T = 1e-4 the series keeps the digits.
  function automatic real decay_of(input real pole_hz);
    return $exp(-TWO_PI * pole_hz * STEP_NS * 1e-9);
  endfunction

  function automatic real share_of(input real pole_hz);
    real wt;
    wt = TWO_PI * pole_hz * STEP_NS * 1e-9;
    if (wt < 1e-4)
      return wt / 2.0 - wt * wt / 6.0;
    return 1.0 - (1.0 - $exp(-wt)) / wt;
  endfunction

  function automatic real keep_of(input real pole_hz);
    real wt;
    wt = TWO_PI * pole_hz * STEP_NS * 1e-9;
    if (wt < 1e-4)
      return wt / 2.0 - wt * wt / 3.0;
    return (1.0 - $exp(-wt)) / wt - $exp(-wt);
  endfunction

  // COMPLEX PAIR
  // The pair 1/(1 + s/(Q wn) + s^2/wn^2) is 2 Re(c x), where x is one complex section
  // with the upper pole p = -sigma + j omega and c = 1/2 - j sigma/(2 omega), so that
  // the output is Re x + (sigma/omega) Im x. The real section's formulas hold with
  // w = -p, so the pair is exact for the same straight-line input. A Q of 0.5 or less
  // gives two real poles, which sections 2 and 3 take instead.
  task automatic load_pair(input real pair_hz, pair_q);
    real wn, sigma, omega, wt_re, wt_im, wt_squared, rest_re, rest_im;
    wn = TWO_PI * pair_hz;
    sigma = wn / (2.0 * pair_q);
    omega = wn * $sqrt(1.0 - 1.0 / (4.0 * pair_q * pair_q));
    pair_tilt = sigma / omega;
    wt_re = sigma * STEP_NS * 1e-9;
    wt_im = -omega * STEP_NS * 1e-9;
    pair_decay_re = $exp(-wt_re) * $cos(wt_im);
    pair_decay_im = -$exp(-wt_re) * $sin(wt_im);
    wt_squared = wt_re * wt_re + wt_im * wt_im;
    if (wt_squared < 1e-8) begin
      // share = wt/2 - wt^2/6 and keep = wt/2 - wt^2/3
      pair_share_re = wt_re / 2.0 - (wt_re * wt_re - wt_im * wt_im) / 6.0;
      pair_share_im = wt_im / 2.0 - wt_re * wt_im / 3.0;
      pair_keep_re = wt_re / 2.0 - (wt_re * wt_re - wt_im * wt_im) / 3.0;
      pair_keep_im = wt_im / 2.0 - 2.0 * wt_re * wt_im / 3.0;
    end else begin
      rest_re = 1.0 - pair_decay_re;
      rest_im = -pair_decay_im;
      pair_share_re = 1.0 - (rest_re * wt_re + rest_im * wt_im) / wt_squared;
      pair_share_im = -(rest_im * wt_re - rest_re * wt_im) / wt_squared;
      pair_keep_re = 1.0 - pair_decay_re - pair_share_re;
      pair_keep_im = -pair_decay_im - pair_share_im;
    end
    decay[2] = 0.0;
    keep[2] = 0.0;
    share[2] = pair_share_re + pair_tilt * pair_share_im;
    decay[3] = 0.0;
    keep[3] = 0.0;
    share[3] = 1.0;
  endtask

  task automatic load(input real gain_dc, p1, p2, input integer pair_form,
                      input real p3, p4, pair_hz, pair_q, fb, zero, fp1, fp2);
    real poles [0:5];
    real root;
    bit had_pair;
    if (pair_form != 0 && !(pair_hz > 0.0 && pair_q > 0.0))
      $fatal(1, "artpga_model: pair of %g Hz and Q %g in the fit", pair_hz, pair_q);
    poles[0] = p1;
    poles[1] = p2;
    poles[2] = p3;
    poles[3] = p4;
    poles[4] = fp1;
    poles[5] = fp2;
    had_pair = pair;
    pair = pair_form != 0 && pair_q > 0.5;
    if (pair_form != 0 && !pair) begin
      root = $sqrt(1.0 / (4.0 * pair_q * pair_q) - 1.0);
      poles[2] = pair_hz * (1.0 / (2.0 * pair_q) - root);
      poles[3] = pair_hz * (1.0 / (2.0 * pair_q) + root);
    end
    for (int i = 0; i < 6; i++) begin
      if (!(poles[i] > 0.0) && !(pair && (i == 2 || i == 3)))
        $fatal(1, "artpga_model: pole of %g Hz in the fit", poles[i]);
      decay[i] = decay_of(poles[i]);
      keep[i] = keep_of(poles[i]);
      share[i] = share_of(poles[i]);
    end

    // The pair's output carries over from the set before, and so does its
    // imaginary part when that set had a pair too.
    if (pair) begin
      if (!had_pair)
        pair_im = 0.0;
      load_pair(pair_hz, pair_q);
      pair_re = out[2] - pair_tilt * pair_im;
    end
    admo = gain_dc;
    fb_gain = fb;
    fb_direct = fp1 / zero;
  endtask

  task automatic select_set(input integer code);
    case (code)
      0: load(ADMO_G1, POLE1_G1_HZ, POLE2_G1_HZ, PAIR_G1, POLE3_G1_HZ, POLE4_G1_HZ, PAIR_G1_HZ,
              PAIR_Q_G1, FB_GAIN_G1, FB_ZERO_G1_HZ, FB_POLE1_G1_HZ, FB_POLE2_G1_HZ);
      1: load(ADMO_G2, POLE1_G2_HZ, POLE2_G2_HZ, PAIR_G2, POLE3_G2_HZ, POLE4_G2_HZ, PAIR_G2_HZ,
              PAIR_Q_G2, FB_GAIN_G2, FB_ZERO_G2_HZ, FB_POLE1_G2_HZ, FB_POLE2_G2_HZ);
      2: load(ADMO_G4, POLE1_G4_HZ, POLE2_G4_HZ, PAIR_G4, POLE3_G4_HZ, POLE4_G4_HZ, PAIR_G4_HZ,
              PAIR_Q_G4, FB_GAIN_G4, FB_ZERO_G4_HZ, FB_POLE1_G4_HZ, FB_POLE2_G4_HZ);
      3: load(ADMO_G8, POLE1_G8_HZ, POLE2_G8_HZ, PAIR_G8, POLE3_G8_HZ, POLE4_G8_HZ, PAIR_G8_HZ,
              PAIR_Q_G8, FB_GAIN_G8, FB_ZERO_G8_HZ, FB_POLE1_G8_HZ, FB_POLE2_G8_HZ);
    endcase
  endtask

  // LOOP CONSTANTS OF THE SET
  // Each new section output is its free part plus share times its new input, so
  //   open loop  out[3]' = forward_free + forward_slope error'
  //   feedback   INN' = back_free + back_slope (out[3]' + buffer)
  // and the error of each step is solved in closed form, with no step of delay.
  task automatic close_loop;
    forward_slope = admo * share[0] * share[1] * share[2] * share[3];
    back_slope = fb_gain * share[5] * (fb_direct + (1.0 - fb_direct) * share[4]);
    back_cross = fb_gain * share[5] * (1.0 - fb_direct);
    loop_scale = 1.0 / (1.0 + back_slope * forward_slope);
  endtask

  function automatic real code_gain(input logic [3:0] pattern);
    case (pattern)
      4'b0000: return CODE_GAIN_0000;
      4'b0001: return CODE_GAIN_0001;
      4'b0010: return CODE_GAIN_0010;
      4'b0011: return CODE_GAIN_0011;
      4'b0100: return CODE_GAIN_0100;
      4'b0111: return CODE_GAIN_0111;
      4'b1000: return CODE_GAIN_1000;
      4'b1011: return CODE_GAIN_1011;
      4'b1100: return CODE_GAIN_1100;
      4'b1101: return CODE_GAIN_1101;
      4'b1110: return CODE_GAIN_1110;
      default: return CODE_GAIN_1111;
    endcase
  endfunction

  // GAIN PINS
  // A pattern that does not complement takes the closed-loop gain measured on the
  // transistors, with the dynamics of the legal set nearest in log and the feedback
  // gain set so that ADMO / (1 + ADMO K) equals it.
  task automatic read_gain_pins(input logic [3:0] pattern);
    integer code;
    gain_pins = pattern;
    gain_known = 1'b0;
    if (^pattern === 1'bx)
      return;
    shorted = !(pattern[3] != pattern[2] && pattern[1] != pattern[0]);
    if (!shorted) begin
      code = {pattern[3], pattern[1]};
      select_set(code);
      gain = 1 << code;
      tap_code = code;
    end else begin
      gain = code_gain(pattern);
      $display("artpga_model: warning: G1 G1B G0 G0B = %b %b %b %b do not complement, closed-loop gain %g at %0t",
               pattern[3], pattern[2], pattern[1], pattern[0], gain, $time);
      if (!(gain > 0.0 && gain < 1e30))
        return;
      code = $rtoi($floor($ln(gain) / $ln(2.0) + 0.5));
      select_set(code < 0 ? 0 : code > 3 ? 3 : code);
      fb_gain = 1.0 / gain - 1.0 / admo;
    end
    close_loop();
    gain_known = 1'b1;
    input_top = INPUT_SPAN_V / gain + INPUT_MARGIN_V;
  endtask

  // CHOPPER PINS
  // Equal pins keep the last polarity and shift the input as the transistors' output
  // moves while both sit at that level, so a dead time between the edges does not
  // leave the output undefined.
  task automatic read_chop_pins(input logic [1:0] pattern);
    chop_pins = pattern;
    equal_shift = pattern === 2'b00 ? CHOP_LOW_SHIFT_V : pattern === 2'b11 ? CHOP_HIGH_SHIFT_V : 0.0;
    if ((pattern[1] ^ pattern[0]) === 1'b1)
      next_polarity = pattern[1] ? -1.0 : 1.0;
    chop_known = ^pattern !== 1'bx;
    chop_moved_terms = 1'b1;
  endtask

  // SHORTS THROUGH THE TREE
  // With G0 equal to G0B the first level joins top with t4 and t2 with t1; with G1
  // equal to G1B the second level joins the nodes that the first level selects. Pins
  // both high turn on the NMOS halves, both low the PMOS halves. A group pulls its
  // nodes toward FB where it holds the top, else toward their mean, with a time
  // constant that goes as 1 / overdrive^2 of the half: the NMOS gate at VDD over the
  // lowest node, the PMOS gate at VSS under the highest. A move of t4 carries over to
  // t2 and t1 through the shunts.
  function automatic real pull_of(input logic by_nmos, input real lowest, input real highest);
    real overdrive, reference, tau;
    if (by_nmos) begin
      overdrive = vdd - vref - lowest - NMOS_THRESHOLD_V;
      reference = vdd - NMOS_SHORT_LEVEL_V - NMOS_THRESHOLD_V;
      tau = NMOS_SHORT_TAU_S;
    end else begin
      overdrive = vref + highest - vss - PMOS_THRESHOLD_V;
      reference = PMOS_SHORT_LEVEL_V - PMOS_THRESHOLD_V;
      tau = PMOS_SHORT_TAU_S;
    end
    if (overdrive <= 0.0)
      return 0.0;
    return 1.0 - $exp(-STEP_NS * 1e-9 * overdrive * overdrive / (tau * reference * reference));
  endfunction

  // members: bit 0 top, 1 t4, 2 t2, 3 t1
  task automatic short_group(input logic [3:0] members, input logic by_nmos, input real fb);
    real volts [0:3];                        // top, t4, t2, t1, about VREF
    real lowest, highest, sum, pull, moved;
    integer count;
    volts[0] = fb;
    volts[1] = fb / 2.0 + node_t4;
    volts[2] = fb / 4.0 + node_t2;
    volts[3] = fb / 8.0 + node_t1;
    count = 0;
    sum = 0.0;
    lowest = 1e30;
    highest = -1e30;
    for (int n = 0; n < 4; n++)
      if (members[n]) begin
        count++;
        sum += volts[n];
        lowest = volts[n] < lowest ? volts[n] : lowest;
        highest = volts[n] > highest ? volts[n] : highest;
      end
    if (count < 2)
      return;
    target = members[0] ? volts[0] : sum / count;
    pull = pull_of(by_nmos, lowest, highest);
    if (members[1]) begin
      moved = (target - volts[1]) * pull;
      node_t4 += moved;
      node_t2 += LADDER_COUPLING * moved;
      node_t1 += LADDER_COUPLING * moved;
    end
    if (members[2])
      node_t2 += (target - volts[2]) * pull;
    if (members[3])
      node_t1 += (target - volts[3]) * pull;
  endtask

  task automatic short_nodes(input logic [3:0] pattern, input real fb);
    logic [3:0] first_a, first_b;            // nodes on pa and on pb after the first level
    first_a = pattern[1] == pattern[0] ? 4'b0011 : pattern[1] ? 4'b0010 : 4'b0001;
    first_b = pattern[1] == pattern[0] ? 4'b1100 : pattern[1] ? 4'b1000 : 4'b0100;
    if (pattern[1] == pattern[0]) begin
      short_group(first_a, pattern[1], fb);
      short_group(first_b, pattern[1], fb);
    end
    if (pattern[3] == pattern[2])
      short_group(first_a | first_b, pattern[3], fb);
  endtask

  // SUPPLY AND BIAS
  task automatic read_supply;
    supplied = iref > IREF_DEAD_A && vdd - vss >= SUPPLY_DEAD_V;
    top = vdd - SWING_TOP_V - vref;
    bottom = vss + SWING_BOTTOM_V - vref;

    outside = vdd - vss < SUPPLY_LOW_V || vdd - vss > SUPPLY_HIGH_V;
    if (outside && !supply_outside)
      $display("artpga_model: warning: VDD - VSS = %g V is outside %g to %g V at %0t",
               vdd - vss, SUPPLY_LOW_V, SUPPLY_HIGH_V, $time);
    supply_outside = outside;
    outside = iref < IREF_LOW_A || iref > IREF_HIGH_A;
    if (outside && !iref_outside)
      $display("artpga_model: warning: IREF = %g uA is outside %g to %g uA at %0t",
               iref * 1e6, IREF_LOW_A * 1e6, IREF_HIGH_A * 1e6, $time);
    iref_outside = outside;
  endtask

  always @(g0, g0b, g1, g1b)
    pins_moved = 1'b1;

  always @(chop, chopb)
    chop_moved = 1'b1;

  always @(vdd, vss, iref, vref)
    supply_moved = 1'b1;

  initial begin
    not_a_number = $bitstoreal(64'h7ff8000000000000);
    vout = not_a_number;
    for (k = 0; k < 7; k++) begin
      out[k] = 0.0;
      in[k] = 0.0;
    end
    pair_re = 0.0;
    pair_im = 0.0;
    select_set(0);
    keep_t4 = $exp(-STEP_NS * 1e-9 / LADDER_TAU_T4_S);
    keep_t2 = $exp(-STEP_NS * 1e-9 / LADDER_TAU_T2_S);
    keep_t1 = $exp(-STEP_NS * 1e-9 / LADDER_TAU_T1_S);
    if (SOURCE_OHM + INPUT_R_OHM > 0.0 && INPUT_C_F > 0.0) begin
      decay[6] = decay_of(1.0 / (TWO_PI * (SOURCE_OHM + INPUT_R_OHM) * INPUT_C_F));
      keep[6] = keep_of(1.0 / (TWO_PI * (SOURCE_OHM + INPUT_R_OHM) * INPUT_C_F));
      share[6] = share_of(1.0 / (TWO_PI * (SOURCE_OHM + INPUT_R_OHM) * INPUT_C_F));
    end else begin
      decay[6] = 0.0;
      keep[6] = 0.0;
      share[6] = 1.0;
    end

    // Every input is read once a step, so bits that change together never show a
    // false code. The step is written out in full, because Icarus spends more on a
    // call than on the arithmetic.
    forever begin
      #(STEP_NS);

      // PINS, SUPPLY AND BIAS
      if (pins_moved || chop_moved || supply_moved) begin
        if (pins_moved && {g1, g1b, g0, g0b} !== gain_pins)
          read_gain_pins({g1, g1b, g0, g0b});
        if (chop_moved)
          read_chop_pins({chop, chopb});
        if (supply_moved)
          read_supply();
        pins_moved = 1'b0;
        chop_moved = 1'b0;
        supply_moved = 1'b0;
        running = gain_known && chop_known && supplied;
      end

      // INPUT RANGE, WARNED ONCE AN EXCURSION
      input_level = vin - vref;
      if (input_level < -INPUT_MARGIN_V || input_level > input_top) begin
        if (!input_outside && gain_known)
          $display("artpga_model: warning: VIN - VREF = %g V is outside 0 to %g V at gain %g at %0t",
                   input_level, INPUT_SPAN_V / gain, gain, $time);
        input_outside = gain_known;
      end else
        input_outside = 1'b0;

      // UNKNOWN
      // The states are held, and the model resumes from them when the cause clears.
      if (!running || input_level != input_level) begin
        vout = not_a_number;
        continue;
      end

      // REFERENCE MOVED
      // The sections hold voltages about VREF, so a step of VREF would step VOUT. The
      // states move by the opposite step instead, and the loop takes the change at the
      // ladder's foot as the transistors do.
      if (!referenced) begin
        vref_before = vref;
        referenced = 1'b1;
      end
      if (vref != vref_before) begin
        for (k = 0; k < 7; k++) begin
          out[k] -= vref - vref_before;
          if (k > 0)
            in[k] -= vref - vref_before;
        end
        pair_re -= vref - vref_before;
        vref_before = vref;
      end

      // CHOPPER KICK AND OFFSETS
      if (next_polarity != polarity) begin
        if (polarity != 0.0)
          out[0] += next_polarity < 0.0 ? CHOP_KICK_AB_V : CHOP_KICK_BA_V;
        polarity = next_polarity;
        chop_moved_terms = 1'b1;
      end
      if (chop_moved_terms) begin
        ota_term = polarity * OTA_OFFSET_V + OTA_RESIDUAL_V + equal_shift;
        buffer_term = polarity * BUFFER_OFFSET_V + BUFFER_RESIDUAL_V;
        chop_moved_terms = 1'b0;
      end

      // FREE PARTS
      free[0] = out[0] * decay[0] + in[0] * keep[0];
      free[1] = out[1] * decay[1] + in[1] * keep[1];
      free[2] = out[2] * decay[2] + in[2] * keep[2];
      free[3] = out[3] * decay[3] + in[3] * keep[3];
      free[4] = out[4] * decay[4] + in[4] * keep[4];
      free[5] = out[5] * decay[5] + in[5] * keep[5];
      free[6] = out[6] * decay[6] + in[6] * keep[6];
      if (pair) begin
        pair_free_re = pair_re * pair_decay_re - pair_im * pair_decay_im + in[2] * pair_keep_re;
        pair_free_im = pair_re * pair_decay_im + pair_im * pair_decay_re + in[2] * pair_keep_im;
        free[2] = pair_free_re + pair_tilt * pair_free_im;
      end

      // INPUT POLE, AHEAD OF THE LOOP
      in[6] = input_level;
      out[6] = free[6] + share[6] * in[6];

      // LOOP FOR THIS STEP
      // The tap follows its ladder node's deviation, which the loop sees as a step of INN.
      tap_node = shorted ? 0.0 : tap_code == 1 ? node_t4 : tap_code == 2 ? node_t2 : tap_code == 3 ? node_t1 : 0.0;
      forward_free = free[3] + share[3] * (free[2] + share[2] * (free[1] + share[1] * free[0]));
      back_free = fb_gain * free[5] + back_cross * free[4] + tap_node;
      error = (out[6] + ota_term - back_free - back_slope * (forward_free + buffer_term)) * loop_scale;

      // SLEW AND RANGE OF THE FIRST SECTION
      linear = free[0] + share[0] * admo * error;

      // The input pair's current saturates as tanh of its drive, so the first section
      // moves by the slew rate times tanh of the linear move over the slew rate.
      step_rate = linear > out[0] ? RISE_PER_STEP : FALL_PER_STEP;
      first = out[0] + step_rate * $tanh((linear - out[0]) / step_rate);
      if (first > top)
        first = top;
      if (first < bottom)
        first = bottom;

      // OPEN LOOP
      in[0] = admo * error;
      out[0] = first;
      in[1] = out[0];
      out[1] = free[1] + share[1] * in[1];
      in[2] = out[1];
      if (pair) begin
        pair_re = pair_free_re + pair_share_re * in[2];
        pair_im = pair_free_im + pair_share_im * in[2];
        out[2] = pair_re + pair_tilt * pair_im;
      end else
        out[2] = free[2] + share[2] * in[2];
      in[3] = out[2];
      out[3] = free[3] + share[3] * in[3];
      level = out[3] > top ? top : out[3] < bottom ? bottom : out[3];
      vout = vref + level;

      // FEEDBACK, ZERO AS DIRECT TERM PLUS SECTION
      in[4] = level + buffer_term;
      out[4] = free[4] + share[4] * in[4];
      in[5] = fb_direct * in[4] + (1.0 - fb_direct) * out[4];
      out[5] = free[5] + share[5] * in[5];

      // A limited output leaves a different error, which becomes the section's input
      // so that the next step continues from it in the linear regime.
      if (first != linear || level != out[3])
        in[0] = admo * (out[6] + ota_term - fb_gain * out[5] - tap_node);

      // LADDER NODES
      node_t4 *= keep_t4;
      node_t2 *= keep_t2;
      node_t1 *= keep_t1;
      if (shorted)
        short_nodes(gain_pins, level + buffer_term);
    end
  end

endmodule
