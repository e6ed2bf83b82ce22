*------------------------------------------------------------------------------
* echtr.spice    ECHTR top level, every block but the mixer
*------------------------------------------------------------------------------

.include esd_rfin.spice
.include ind_gate.spice
.include lna_core.spice
.include xfmr_fb.spice
.include balun.spice

.subckt echtr RFIN EN LOWGAIN VDD VSS MIXP MIXN MIXCT
XESD  RFIN VSS esd_rfin
XLG   RFIN RFG VSS ind_gate
XCORE VDD VSS EN LOWGAIN RFG SRC DRN VDDF lna_core
XT1   TAP DRN SRC VSS VSS xfmr_fb
XT2   VDDF TAP MIXP MIXCT MIXN VSS balun
.ends echtr
