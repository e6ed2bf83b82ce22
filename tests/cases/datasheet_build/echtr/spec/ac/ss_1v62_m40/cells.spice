* The cells of bench ac
*------------------------------------------------------------------------------
* lna_core.spice    Drawn core of ECHTR
*------------------------------------------------------------------------------
.subckt lna_core VDD VSS EN RFG SRC DRN VDDF
.ends lna_core
