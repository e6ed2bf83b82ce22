*------------------------------------------------------------------------------
* lna_core.spice    Drawn core: M1, coupling, bias feed, tank capacitor
*------------------------------------------------------------------------------
* Loop gain, hand estimate at tt: T = gm * a * RT with gm near 73 mS, a = M/Ltot
* = 0.99 nH / 6.2 nH near 0.16 and RT near 275 ohm (tank at Q of 8 in parallel
* with ro), so T is near 3 and the gain from gate to drain is near 1/a.

.include bias_cgm.spice
.include supply_filter.spice

.subckt lna_core VDD VSS EN RFG SRC DRN VDDF

* rails and bias
XFIL VDD VSS VDDF VDDB supply_filter
XBIAS VDDB VSS EN VBIAS bias_cgm

* amplifier device
XM1  DRN G SRC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ 100 x 5 um, 10 uA/um at 5 mA
XCB  RFG G sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                     $ 5 pF, -13 ohm at 2.44 GHz, absorbed by LG
XRB  VBIAS G VSS sky130_fd_pr__res_high_po w=0.69 l=10                                              $ 5.2 kohm, well above the gate's 50 ohm match
XCT  DRN VDDF sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7                                              $ 1.04 pF, tunes the tank with the windings

* estimated wire loads
CWG  G   VSS 10f                    $ estimated wire load, gate strap
CWD  DRN VSS 20f                    $ estimated wire load, drain strap to the winding pad
CWS  SRC VSS 20f                    $ estimated wire load, source strap to the winding pad
.ends lna_core
