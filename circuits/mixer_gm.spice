*------------------------------------------------------------------------------
* mixer_gm.spice    Mixer transconductor pair with tail and gate bias
*------------------------------------------------------------------------------
* The drains return to VDDM, which stands for the low impedance of the
* switching quad. The gate bias leaves through the balun centre tap CT.

.subckt mixer_gm INP INN CT VDDM VSS

* transconductor pair
XMP  VDDM INP TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ 4 x 5 um, about 15 fF of gate each
XMN  VDDM INN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74     $ matches XMP

* tail mirror
XMT  TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22    $ 10 x the reference, about 1 mA
XMR  BN BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          $ tail reference
XRN  VDDM BN VSS sky130_fd_pr__res_high_po w=0.69 l=20                                               $ about 100 uA into the reference

* gate bias
XMG  BG BG VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ dense diode, lifts the gates above the tail's headroom
XRG  VDDM BG VSS sky130_fd_pr__res_high_po w=0.69 l=20                                               $ about 80 uA into the diode
XRC  BG CT VSS sky130_fd_pr__res_high_po w=0.69 l=10                                                 $ isolates the centre tap from the diode
XCC  CT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                     $ about 0.8 pF, AC ground at the centre tap
.ends mixer_gm
