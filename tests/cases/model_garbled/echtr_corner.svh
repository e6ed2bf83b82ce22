//------------------------------------------------------------------------------
// echtr_corner.svh    Garbled parameter file
//------------------------------------------------------------------------------

localparam string CORNER = "tt_1v8_27";
localparam real   A1     = 6.5232e+00
localparam real   A3     = -2.69
