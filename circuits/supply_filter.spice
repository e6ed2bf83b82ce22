*------------------------------------------------------------------------------
* supply_filter.spice    RC filters for the stage and bias rails
*------------------------------------------------------------------------------

.subckt supply_filter VDD VSS VDDF VDDB

*------------------------------------------------------------------------------
* Stage rail
*------------------------------------------------------------------------------

XRF      VDD    VDDF   sky130_fd_pr__res_generic_po w=60 l=49.75  $ 40 ohm, 0.21 V and 87 uA/um at 5.2 mA

* CF of 29 pF, corner 136 MHz with RF
XCF1     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 1 of 16, 30 um is the largest MIM side
XCF2     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 2 of 16
XCF3     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 3 of 16
XCF4     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 4 of 16
XCF5     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 5 of 16
XCF6     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 6 of 16
XCF7     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 7 of 16
XCF8     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 8 of 16
XCF9     VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 9 of 16
XCF10    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 10 of 16
XCF11    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 11 of 16
XCF12    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 12 of 16
XCF13    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 13 of 16
XCF14    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 14 of 16
XCF15    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 15 of 16
XCF16    VDDF   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 16 of 16

*------------------------------------------------------------------------------
* Bias rail
*------------------------------------------------------------------------------

XRFB     VDD    VDDB   sky130_fd_pr__res_generic_po w=3 l=3       $ 49 ohm, 8 mV and 53 uA/um at 0.16 mA

* CFB of 7.3 pF, corner 440 MHz with RFB
XCFB1    VDDB   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 1 of 4, 30 um is the largest MIM side
XCFB2    VDDB   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 2 of 4
XCFB3    VDDB   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 3 of 4
XCFB4    VDDB   VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30      $ 4 of 4

.ends supply_filter
