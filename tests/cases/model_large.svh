// Hand-written test parameters: one pole at 10 to 150 Hz, ideal feedback, no offsets, slew 1.5 V/us up and 1.0 V/us down.
package artpga_fit;

  // GAIN 1
  localparam real ADMO_G1 = 1.00000e+05;
  localparam real POLE1_G1_HZ = 1.00000e+01;
  localparam real POLE2_G1_HZ = 1.00000e+15;
  localparam integer PAIR_G1 = 0;
  localparam real POLE3_G1_HZ = 1.00000e+15;
  localparam real POLE4_G1_HZ = 1.00000e+15;
  localparam real PAIR_G1_HZ = 0.00000e+00;
  localparam real PAIR_Q_G1 = 0.00000e+00;
  localparam real FB_GAIN_G1 = 1.00000e+00;
  localparam real FB_ZERO_G1_HZ = 1.00000e+20;
  localparam real FB_POLE1_G1_HZ = 1.00000e+15;
  localparam real FB_POLE2_G1_HZ = 1.00000e+15;

  // GAIN 2
  localparam real ADMO_G2 = 1.00000e+05;
  localparam real POLE1_G2_HZ = 2.50000e+01;
  localparam real POLE2_G2_HZ = 1.00000e+15;
  localparam integer PAIR_G2 = 0;
  localparam real POLE3_G2_HZ = 1.00000e+15;
  localparam real POLE4_G2_HZ = 1.00000e+15;
  localparam real PAIR_G2_HZ = 0.00000e+00;
  localparam real PAIR_Q_G2 = 0.00000e+00;
  localparam real FB_GAIN_G2 = 5.00000e-01;
  localparam real FB_ZERO_G2_HZ = 1.00000e+20;
  localparam real FB_POLE1_G2_HZ = 1.00000e+15;
  localparam real FB_POLE2_G2_HZ = 1.00000e+15;

  // GAIN 4
  localparam real ADMO_G4 = 1.00000e+05;
  localparam real POLE1_G4_HZ = 6.00000e+01;
  localparam real POLE2_G4_HZ = 1.00000e+15;
  localparam integer PAIR_G4 = 0;
  localparam real POLE3_G4_HZ = 1.00000e+15;
  localparam real POLE4_G4_HZ = 1.00000e+15;
  localparam real PAIR_G4_HZ = 0.00000e+00;
  localparam real PAIR_Q_G4 = 0.00000e+00;
  localparam real FB_GAIN_G4 = 2.50000e-01;
  localparam real FB_ZERO_G4_HZ = 1.00000e+20;
  localparam real FB_POLE1_G4_HZ = 1.00000e+15;
  localparam real FB_POLE2_G4_HZ = 1.00000e+15;

  // GAIN 8
  localparam real ADMO_G8 = 1.00000e+05;
  localparam real POLE1_G8_HZ = 1.50000e+02;
  localparam real POLE2_G8_HZ = 1.00000e+15;
  localparam integer PAIR_G8 = 0;
  localparam real POLE3_G8_HZ = 1.00000e+15;
  localparam real POLE4_G8_HZ = 1.00000e+15;
  localparam real PAIR_G8_HZ = 0.00000e+00;
  localparam real PAIR_Q_G8 = 0.00000e+00;
  localparam real FB_GAIN_G8 = 1.25000e-01;
  localparam real FB_ZERO_G8_HZ = 1.00000e+20;
  localparam real FB_POLE1_G8_HZ = 1.00000e+15;
  localparam real FB_POLE2_G8_HZ = 1.00000e+15;

  // INPUT POLE
  localparam real INPUT_R_OHM = 0.00000e+00;
  localparam real INPUT_C_F = 0.00000e+00;

  // OUTPUT RANGE AND SLEW
  localparam real SWING_TOP_V = 1.50000e-01;
  localparam real SWING_BOTTOM_V = 1.00000e-01;
  localparam real SLEW_RISE_V_PER_US = 1.50000e+00;
  localparam real SLEW_FALL_V_PER_US = 1.00000e+00;

  // GAIN PINS THAT DO NOT COMPLEMENT
  localparam real CODE_GAIN_0000 = 6.00000e-01;
  localparam real CODE_GAIN_0001 = 1.20000e+00;
  localparam real CODE_GAIN_0010 = 1.45000e+00;
  localparam real CODE_GAIN_0011 = 2.30000e+00;
  localparam real CODE_GAIN_0100 = 2.90000e+00;
  localparam real CODE_GAIN_0111 = 3.60000e+00;
  localparam real CODE_GAIN_1000 = 5.20000e+00;
  localparam real CODE_GAIN_1011 = 5.80000e+00;
  localparam real CODE_GAIN_1100 = 7.40000e+00;
  localparam real CODE_GAIN_1101 = 9.30000e+00;
  localparam real CODE_GAIN_1110 = 1.10000e+01;
  localparam real CODE_GAIN_1111 = 8.50000e-01;

  // LADDER
  localparam real LADDER_TAU_T4_S = 3.00000e-07;
  localparam real LADDER_TAU_T2_S = 4.00000e-07;
  localparam real LADDER_TAU_T1_S = 5.00000e-07;
  localparam real LADDER_COUPLING = 0.00000e+00;
  localparam real NMOS_SHORT_TAU_S = 1.50000e-08;
  localparam real NMOS_SHORT_LEVEL_V = 1.65000e+00;
  localparam real NMOS_THRESHOLD_V = 9.00000e-01;
  localparam real PMOS_SHORT_TAU_S = 2.00000e-08;
  localparam real PMOS_SHORT_LEVEL_V = 2.00000e+00;
  localparam real PMOS_THRESHOLD_V = 5.00000e-01;

  // CHOPPER
  localparam real OTA_OFFSET_NOMINAL_V = 0.00000e+00;
  localparam real OTA_RESIDUAL_NOMINAL_V = 0.00000e+00;
  localparam real BUFFER_OFFSET_NOMINAL_V = 0.00000e+00;
  localparam real BUFFER_RESIDUAL_NOMINAL_V = 0.00000e+00;
  localparam real CHOP_KICK_AB_V = 2.00000e-02;
  localparam real CHOP_KICK_BA_V = -7.00000e-03;
  localparam real CHOP_LOW_SHIFT_V = -4.00000e-03;
  localparam real CHOP_HIGH_SHIFT_V = 1.50000e-03;
endpackage
