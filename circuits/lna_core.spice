*------------------------------------------------------------------------------
* lna_core.spice    Drawn core: M1, replica, coupling, bias feed, tank capacitor
*------------------------------------------------------------------------------
* Loop gain, hand estimate at tt: T = gm * a * RT with gm near 73 mS, a = M/Ltot
* = 0.99 nH / 6.2 nH near 0.16 and RT near 275 ohm (tank at Q of 8 in parallel
* with ro), so T is near 3 and the gain from gate to drain is near 1/a.

.include bias_cgm.spice
.include supply_filter.spice

.subckt lna_core VDD VSS EN LOWGAIN RFG SRC DRN VDDF

* rails and bias
XFIL VDD VSS VDDF VDDB supply_filter
XBIAS VDDB VSS EN LOWGAIN VBIAS REPLICA ENB bias_cgm

* amplifier device. With its gate clamped to VSS and the drain at the supply,
* the kit gives 41 pA, 1.7 pA and 1.35 nA in all at tt_1v8_27, ss_1v62_m40 and
* ff_1v98_85, so in the low-gain mode M1 adds nothing to the supply current.
XM1  DRN G SRC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58   $ 100 x 5 um, 10 uA/um at 5 mA

* The replica is drawn beside M1 with its finger, so it sees M1's gradient.
XREPLICA1 REPLICA VBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ M1 finger, 1 of 2 for 1:50
XREPLICA2 REPLICA VBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ M1 finger, 2 of 2 for 1:50

* CB of 5 pF as four units under the 30 um MIM limit. The top plate is on G,
* so the bottom plate's substrate capacitance loads the 50 ohm side.
XCB1 G RFG sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 1.25 pF, 1 of 4, -13 ohm in all at 2.44 GHz
XCB2 G RFG sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 2 of 4
XCB3 G RFG sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 3 of 4
XCB4 G RFG sky130_fd_pr__cap_mim_m3_1 w=25 l=25    $ 4 of 4

XRB  VBIAS G VSS sky130_fd_pr__res_high_po w=0.69 l=10                                              $ 5.2 kohm, well above the gate's 50 ohm match
XCT  DRN VDDF sky130_fd_pr__cap_mim_m3_1 w=22.7 l=22.7                                              $ 1.04 pF, tunes the tank with the windings

* Low-gain bypass and termination, hand sizing at 2.44 GHz. LG is +j70 ohm,
* so RFG must look like 150 ohm in parallel with 0.62 pF for a 50 ohm pin.
* With M1 off, CB and the off gate take little of that capacitance, and the
* input stays inductive. The bypass alone then holds S11 near -10.5 dB for any
* resistor, so CTERM (0.3 pF) is switched in beside it. The bypass current
* enters T1's source winding and reaches the detuned tank about 27 dB under
* the high-gain mode. Both switches are off in the high-gain mode, where each
* adds about 15 fF of junction and overlap at RFG, worth 0.01 dB of NF and 0.7 dB
* of S11 at ff_1v98_85 on the schematic.
XRBYP     RFG BYP sky130_fd_pr__res_generic_po w=3 l=9                                                  $ 148 ohm, with the switch near 186 ohm
XBYPASS   BYP ENB SRC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 38 ohm on at 1.8 V of drive
XCTERM    RFG TERM sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                 $ 0.3 pF, cancels LG with M1 off
XTERM     TERM ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ same as XBYPASS

* Input damping. With the source near an open (+j200 ohm at 0.71 GHz) the
* input network rings at 0.8 GHz, where RFG reads 2.5 kohm on the schematic
* at ss_1v62_m40 with skin-effect windings, against 92 ohm at 2.44 GHz. A
* resistor of that order to VSS damps the mode for about 0.2 dB of gain and
* NF. RFG sits at 0 V, so it carries no current.
XRDAMP RFG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=6                                            $ 3.4 kohm, 1.3 times RFG's peak, NF against mu below 1.5 GHz
.ends lna_core
