*------------------------------------------------------------------------------
* environment.spice    Bench environment shared by every ECHTR deck
*------------------------------------------------------------------------------
* Each deck adds its own sources at EMF (through RSRC, or a port at RFIN),
* VSUP, VDIG, ENDRV and LOWDRV.

.include ../circuits/echtr.spice
.include ../circuits/mixer_gm.spice

* device under test
XDUT RFIN EN LOWGAIN VDD 0 MIXP MIXN MIXCT echtr

* pad alone, since esd_rfin is part of ECHTR
CPAD RFIN 0 40f

* package and bond wire
RPKG VSUP VPKG 0.5
LPKG VPKG VDD  1n

* mixer on its own supply
VMIX VDDM 0 {vdd}
XMIX MIXP MIXN MIXCT VDDM 0 mixer_gm

* enable driver on the digital rail
XEN  ENDRV 0 0 VDIG VDIG EN sky130_fd_sc_hd__buf_2
XLOW LOWDRV 0 0 VDIG VDIG LOWGAIN sky130_fd_sc_hd__buf_2

* no figure below half the typical supply current
* The start-up and function benches read the same floor as the default of
* --min-current-ma in tcl/post.tcl, since they judge the current after the run.
.csparam idd_guard = 2.6m
