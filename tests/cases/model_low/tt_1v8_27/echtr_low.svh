//------------------------------------------------------------------------------
// echtr_low.svh    Typed low-gain parameters at tt_1v8_27
//------------------------------------------------------------------------------
// Typed from the phasor fit on the extracted core, for the lint of the other files.

localparam string LOW_CORNER       = "tt_1v8_27";
localparam real   LOW_A1           = 2.4660e-01;
localparam real   LOW_A3           = 4.9424e-02;
localparam real   LOW_A3_PHASE_DEG = -1.0550e+02;
localparam real   LOW_HP_FREQ      = 1.6901e+09;
localparam real   LOW_HP_Q         = 5.3498e+00;
localparam real   LOW_LP_FREQ      = 7.4188e+09;
localparam real   LOW_LP_Q         = 6.4075e+00;
