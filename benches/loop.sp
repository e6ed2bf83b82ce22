ECHTR loop: step response of the bias holding loop
*------------------------------------------------------------------------------
* loop.sp    Step into the replica's drain, read at VBIAS
*------------------------------------------------------------------------------
* The step enters at REPLICA, where the loop compares the replica's drain
* with its target, so VBIAS answers with the closed loop T/(1 + T) alone.
* A step at a port also moves the multiplier, the supply filter and M1's
* drain, and M1's current sees VBIAS only through RB and the gate. REPLICA
* and VBIAS are both labelled in the drawn core's top cell. M1's current is
* read from the DC drop across the source winding's 1.916 ohm.

.include environment.spice

.csparam rsource = 1.916

VSUP  VSUP  0 {vdd}
VEMF  EMF   0 dc 0
RSRC  EMF   RFIN 50
VDIG  VDIG  0 {vdd}
VENA  ENDRV 0 {vdd}
VMOD  LOWDRV 0 0
ISTEP 0     xdut.xcore.replica pwl(0 0 20n 0 20.1n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 300n
let vbias = v(xdut.xcore.vbias)
let m1 = v(xdut.src)/rsource
let idd = -i(vsup)
wrdata loop.dat vbias m1 idd
.endc

.end
