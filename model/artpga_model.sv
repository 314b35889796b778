// Real-number model of the artpga amplifier for system simulation.
`timescale 1ns / 1ps

module artpga_model #(
  parameter real STEP_NS = 1.0
) (
  input  real  vin,
  input  real  vref,
  input  logic g0, g0b, g1, g1b,
  output real  vout
);

  `include "artpga_fit.svh"

  localparam real TWO_PI = 6.283185307179586;

  // SELECTED SET
  logic [1:0] code = 2'b00;
  bit  pins_moved = 1'b1;
  real admo, fb_gain, fb_direct;
  real decay [0:5];
  real share [0:5];

  // SECTIONS, ABOUT VREF
  // 0 to 3 are the open-loop poles, 4 and 5 the feedback poles.
  real out [0:5];
  real in [0:5];
  real free [0:5];
  real forward_free, forward_slope, back_free, back_slope, error, shaped;
  integer k;

  // Each pole is its one-pole section solved exactly over one step for an input that
  // moves in a straight line across it:
  //   out' = in + (out - in) decay + (in' - in) share
  // with decay = exp(-w T) and share = 1 - (1 - decay) / (w T). A pole far above 1/T
  // settles within the step, and a held input would lead the signal by half a step.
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

  task automatic load(input real gain, p1, p2, p3, p4, fb, zero, fp1, fp2);
    real poles [0:5];
    poles[0] = p1;
    poles[1] = p2;
    poles[2] = p3;
    poles[3] = p4;
    poles[4] = fp1;
    poles[5] = fp2;
    for (int i = 0; i < 6; i++) begin
      decay[i] = decay_of(poles[i]);
      share[i] = share_of(poles[i]);
    end
    admo = gain;
    fb_gain = fb;
    fb_direct = fp1 / zero;
  endtask

  task automatic select_set;
    case (code)
      2'b00: load(ADMO_G1, POLE1_G1_HZ, POLE2_G1_HZ, POLE3_G1_HZ, POLE4_G1_HZ,
                  FB_GAIN_G1, FB_ZERO_G1_HZ, FB_POLE1_G1_HZ, FB_POLE2_G1_HZ);
      2'b01: load(ADMO_G2, POLE1_G2_HZ, POLE2_G2_HZ, POLE3_G2_HZ, POLE4_G2_HZ,
                  FB_GAIN_G2, FB_ZERO_G2_HZ, FB_POLE1_G2_HZ, FB_POLE2_G2_HZ);
      2'b10: load(ADMO_G4, POLE1_G4_HZ, POLE2_G4_HZ, POLE3_G4_HZ, POLE4_G4_HZ,
                  FB_GAIN_G4, FB_ZERO_G4_HZ, FB_POLE1_G4_HZ, FB_POLE2_G4_HZ);
      2'b11: load(ADMO_G8, POLE1_G8_HZ, POLE2_G8_HZ, POLE3_G8_HZ, POLE4_G8_HZ,
                  FB_GAIN_G8, FB_ZERO_G8_HZ, FB_POLE1_G8_HZ, FB_POLE2_G8_HZ);
    endcase
  endtask

  always @(g0, g0b, g1, g1b)
    pins_moved = 1'b1;

  // The gain pins are read once a step, so bits that change together never show a
  // false code. The model is linear about VREF and has no slew, offset, noise or
  // output clipping.
  initial begin
    for (k = 0; k < 6; k++) begin
      out[k] = 0.0;
      in[k] = 0.0;
    end
    select_set();

    forever begin
      #(STEP_NS);

      // GAIN CODE
      if (pins_moved) begin
        pins_moved = 1'b0;
        if ((g0 ^ g0b) === 1'b1 && (g1 ^ g1b) === 1'b1) begin
          code = {g1, g0};
          select_set();
        end else
          $error("artpga_model: G1 G1B G0 G0B = %b %b %b %b do not complement, gain code %b kept",
                 g1, g1b, g0, g0b, code);
      end

      // LOOP FOR THIS STEP
      // Each new section output is its free part plus share times its new input, so
      //   open loop  out[3]' = forward_free + forward_slope error'
      //   feedback   INN' - VREF = back_free + back_slope out[3]'
      // and the error is solved in closed form, leaving no step of delay in the loop.
      free[0] = in[0] + (out[0] - in[0]) * decay[0] - in[0] * share[0];
      free[1] = in[1] + (out[1] - in[1]) * decay[1] - in[1] * share[1];
      free[2] = in[2] + (out[2] - in[2]) * decay[2] - in[2] * share[2];
      free[3] = in[3] + (out[3] - in[3]) * decay[3] - in[3] * share[3];
      free[4] = in[4] + (out[4] - in[4]) * decay[4] - in[4] * share[4];
      free[5] = in[5] + (out[5] - in[5]) * decay[5] - in[5] * share[5];
      forward_free = free[3] + share[3] * (free[2] + share[2] * (free[1] + share[1] * free[0]));
      forward_slope = admo * share[0] * share[1] * share[2] * share[3];
      back_free = fb_gain * (free[5] + share[5] * (1.0 - fb_direct) * free[4]);
      back_slope = fb_gain * share[5] * (fb_direct + (1.0 - fb_direct) * share[4]);
      error = (vin - vref - back_free - back_slope * forward_free)
              / (1.0 + back_slope * forward_slope);

      // OPEN LOOP
      in[0] = admo * error;
      out[0] = free[0] + share[0] * in[0];
      in[1] = out[0];
      out[1] = free[1] + share[1] * in[1];
      in[2] = out[1];
      out[2] = free[2] + share[2] * in[2];
      in[3] = out[2];
      out[3] = free[3] + share[3] * in[3];
      vout = vref + out[3];

      // FEEDBACK, ZERO AS DIRECT TERM PLUS SECTION
      in[4] = out[3];
      out[4] = free[4] + share[4] * in[4];
      shaped = fb_direct * out[3] + (1.0 - fb_direct) * out[4];
      in[5] = shaped;
      out[5] = free[5] + share[5] * in[5];
    end
  end

endmodule
