//------------------------------------------------------------------------------
// echtr_low.svh    Typed low-gain parameters at ss_1v62_m40
//------------------------------------------------------------------------------
// Typed from the phasor fit on the extracted core, for the lint of the other files.

localparam string LOW_CORNER       = "ss_1v62_m40";
localparam real   LOW_A1           = 2.1086e-01;
localparam real   LOW_A3           = 3.0545e-02;
localparam real   LOW_A3_PHASE_DEG = -1.3580e+02;
localparam real   LOW_HP_FREQ      = 1.6237e+09;
localparam real   LOW_HP_Q         = 5.0274e+00;
localparam real   LOW_LP_FREQ      = 7.2772e+09;
localparam real   LOW_LP_Q         = 6.5130e+00;
