// Hand-written test parameters: one pole at 10 Hz, ideal feedback of 1/G.
// GAIN 1
localparam real ADMO_G1 = 1.00000e+05;
localparam real POLE1_G1_HZ = 1.00000e+01;
localparam real POLE2_G1_HZ = 1.00000e+15;
localparam real POLE3_G1_HZ = 1.00000e+15;
localparam real POLE4_G1_HZ = 1.00000e+15;
localparam real FB_GAIN_G1 = 1.00000e+00;
localparam real FB_ZERO_G1_HZ = 1.00000e+20;
localparam real FB_POLE1_G1_HZ = 1.00000e+15;
localparam real FB_POLE2_G1_HZ = 1.00000e+15;
// GAIN 2
localparam real ADMO_G2 = 1.00000e+05;
localparam real POLE1_G2_HZ = 1.00000e+01;
localparam real POLE2_G2_HZ = 1.00000e+15;
localparam real POLE3_G2_HZ = 1.00000e+15;
localparam real POLE4_G2_HZ = 1.00000e+15;
localparam real FB_GAIN_G2 = 5.00000e-01;
localparam real FB_ZERO_G2_HZ = 1.00000e+20;
localparam real FB_POLE1_G2_HZ = 1.00000e+15;
localparam real FB_POLE2_G2_HZ = 1.00000e+15;
// GAIN 4
localparam real ADMO_G4 = 1.00000e+05;
localparam real POLE1_G4_HZ = 1.00000e+01;
localparam real POLE2_G4_HZ = 1.00000e+15;
localparam real POLE3_G4_HZ = 1.00000e+15;
localparam real POLE4_G4_HZ = 1.00000e+15;
localparam real FB_GAIN_G4 = 2.50000e-01;
localparam real FB_ZERO_G4_HZ = 1.00000e+20;
localparam real FB_POLE1_G4_HZ = 1.00000e+15;
localparam real FB_POLE2_G4_HZ = 1.00000e+15;
// GAIN 8
localparam real ADMO_G8 = 1.00000e+05;
localparam real POLE1_G8_HZ = 1.00000e+01;
localparam real POLE2_G8_HZ = 1.00000e+15;
localparam real POLE3_G8_HZ = 1.00000e+15;
localparam real POLE4_G8_HZ = 1.00000e+15;
localparam real FB_GAIN_G8 = 1.25000e-01;
localparam real FB_ZERO_G8_HZ = 1.00000e+20;
localparam real FB_POLE1_G8_HZ = 1.00000e+15;
localparam real FB_POLE2_G8_HZ = 1.00000e+15;
