//------------------------------------------------------------------------------
// echtr_low.svh    Typed low-gain parameters at ff_1v98_85
//------------------------------------------------------------------------------
// Typed from the phasor fit on the extracted core, for the lint of the other files.

localparam string LOW_CORNER       = "ff_1v98_85";
localparam real   LOW_A1           = 2.8379e-01;
localparam real   LOW_A3           = 7.3441e-02;
localparam real   LOW_A3_PHASE_DEG = -4.5700e+01;
localparam real   LOW_HP_FREQ      = 1.7478e+09;
localparam real   LOW_HP_Q         = 5.7129e+00;
localparam real   LOW_LP_FREQ      = 7.6371e+09;
localparam real   LOW_LP_Q         = 6.6505e+00;
