*------------------------------------------------------------------------------
* bias_cgm.spice    Constant-gm bias with start-up and enable
*------------------------------------------------------------------------------

.subckt bias_cgm VDDB VSS EN LOWGAIN VBIAS REPLICA ENB

*------------------------------------------------------------------------------
* Mode logic
*------------------------------------------------------------------------------

* ENB = NAND(EN, not LOWGAIN) on VDDB ahead of the header, so ENB swings the
* full rail and the clamp and the bypass are fully on whenever the header is
* off. With EN low the NAND's pull-up holds ENB high whatever LOWGAIN does.
XLGP      LGB     LOWGAIN VDDB    VDDB    sky130_fd_pr__pfet_01v8    w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 2x XLGN
XLGN      LGB     LOWGAIN VSS     VSS     sky130_fd_pr__nfet_01v8    w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives one NAND input only
XNANDPE   ENB     EN      VDDB    VDDB    sky130_fd_pr__pfet_01v8    w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ one pull-up sets ENB, as the old inverter's
XNANDPL   ENB     LGB     VDDB    VDDB    sky130_fd_pr__pfet_01v8    w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same as XNANDPE
XNANDNE   ENB     EN      STACK   VSS     sky130_fd_pr__nfet_01v8    w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ two in series, each 2x the old XINVN
XNANDNL   STACK   LGB     VSS     VSS     sky130_fd_pr__nfet_01v8    w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ header on within 1 ns of the edge

* L = 0.15 leaks over 1 uA at ff, 85 C, so the header is drawn at L = 0.25.
XHEADER   VRAIL   ENB     VDDB    VDDB    sky130_fd_pr__pfet_01v8    w=150  l=0.25  nf=30 ad=21.75  as=23.2   pd=158.7 ps=169.3  $ 6 mV drop at 0.15 mA, 5 um fingers
XCLAMP    VBIAS   ENB     VSS     VSS     sky130_fd_pr__nfet_01v8    w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ M1 under 1 % within 15 ns of the header turning off

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------

XMP1      NBIAS   PBIAS   VRAIL   VRAIL   sky130_fd_pr__pfet_01v8    w=20   l=0.5   nf=4  ad=2.9    as=4.35   pd=21.16 ps=31.74  $ mirror unit, moderate inversion at 12 uA
XMP2      PBIAS   PBIAS   VRAIL   VRAIL   sky130_fd_pr__pfet_01v8    w=20   l=0.5   nf=4  ad=2.9    as=4.35   pd=21.16 ps=31.74  $ diode unit, same as XMP1

XMN1      NBIAS   NBIAS   VSS     VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ unit, moderate inversion at 12 uA
XMN2A     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 1 of 8
XMN2B     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 2 of 8
XMN2C     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 3 of 8
XMN2D     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 4 of 8
XMN2E     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 5 of 8
XMN2F     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 6 of 8
XMN2G     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 7 of 8
XMN2H     PBIAS   NBIAS   DEGEN   VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ K = 8, unit 8 of 8

XRS       DEGEN   VSS     VSS             sky130_fd_pr__res_high_po  w=0.69 l=13.25                                              $ 6.8 kohm, 5.0 mA in M1 at tt through the windings

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* The injector pulls PBIAS to VSS and not into NBIAS. Shorting the two gates
* holds a false low-current state at 1.62 V.
XKICKP    KICK    VSS     VRAIL   VRAIL   sky130_fd_pr__pfet_01v8    w=0.42 l=10    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, 0.6 to 1.7 uA
XKICKN    KICK    NBIAS   VSS     VSS     sky130_fd_pr__nfet_01v8    w=2    l=1     nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 1/5 unit, twice the pull-up only near full bias
XINJECT   PBIAS   KICK    VSS     VSS     sky130_fd_pr__nfet_01v8    w=1    l=0.5   nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ pulls PBIAS low while KICK is high

*------------------------------------------------------------------------------
* Replica feed
*------------------------------------------------------------------------------

* The feed carries the replica's current plus the sense current, 11 units.
* The replica itself sits in lna_core, beside M1.
XFEED     REPLICA PBIAS   VRAIL   VRAIL   sky130_fd_pr__pfet_01v8    w=220  l=0.5   nf=44 ad=31.9   as=33.35  pd=232.8 ps=243.3  $ 11 mirror units, saturated at 0.14 V

*------------------------------------------------------------------------------
* Drain target and holding loop
*------------------------------------------------------------------------------

* TARGET hangs a fixed drop below the switched rail and not below VDDF. With
* M1 off VDDF sits above VDDB, where the feed could never reach it, and the
* loop would then hold the bias off.
XRTARGET  VRAIL   TARGET  VSS             sky130_fd_pr__res_high_po  w=0.69 l=40                                                 $ 19.4 kohm, tracks the RF drop and the winding drops

* Common-gate pair. REPLICA settles one matched Vsg above LEVEL, that is at
* TARGET, and XSENSE steers the difference into VBIAS.
XLEVEL    LEVEL   LEVEL   TARGET  VRAIL   sky130_fd_pr__pfet_01v8    w=40   l=0.5   nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9   $ low Vsg keeps LEVEL above 0.3 V at ss
XSENSE    VBIAS   LEVEL   REPLICA VRAIL   sky130_fd_pr__pfet_01v8    w=40   l=0.5   nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9   $ matches XLEVEL
XSINKL    LEVEL   NBIAS   VSS     VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ 1:1 copy of XMN1
XSINKB    VBIAS   NBIAS   VSS     VSS     sky130_fd_pr__nfet_01v8    w=10   l=1     nf=2  ad=1.45   as=2.9    pd=10.58 ps=21.16  $ 1:1 copy of XMN1

XCBIAS    VBIAS   VSS                     sky130_fd_pr__cap_mim_m3_1 w=30   l=30                                                 $ 1.8 pF dominant pole, 75 deg margin with no core load

.ends bias_cgm
