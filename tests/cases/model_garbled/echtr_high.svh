//------------------------------------------------------------------------------
// echtr_high.svh    Garbled parameter file
//------------------------------------------------------------------------------

localparam string HIGH_CORNER  = "tt_1v8_27";
localparam real   HIGH_A1      = 6.5232e+00
localparam real   HIGH_A3      = -2.69
localparam real   HIGH_HP_FREQ = 4.0000e+08;
localparam real   HIGH_HP_Q    = 1.3500e-01;
localparam real   HIGH_LP_FREQ = 2.4400e+09;
localparam real   HIGH_LP_Q    = 9.0000e-01;
