* The cells of bench ac
* lna_core, extracted by Magic
.subckt lna_core VDD VSS EN RFG SRC DRN VDDF
.ends lna_core
