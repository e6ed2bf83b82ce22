* The cells of bench startup
* sky130_fd_sc_hd__buf_2, extracted by Magic
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_2
* lna_core, extracted by Magic
.subckt lna_core VDD VSS EN RFG SRC DRN VDDF
.ends lna_core
