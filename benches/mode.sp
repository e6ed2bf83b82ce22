ECHTR mode: settling after LOWGAIN rises and falls
*------------------------------------------------------------------------------
* mode.sp    LOWGAIN edges with EN high, no RF
*------------------------------------------------------------------------------
* The run starts from the high-gain operating point. LOWGAIN rises at 0.2 us
* and falls at 1.4 us, so each state is held 1.2 us, and the post step reads
* the last 0.1 us of each as its final value.

.include environment.spice

.csparam rsource = 1.916

VSUP VSUP   0 {vdd}
VEMF EMF    0 dc 0
RSRC EMF    RFIN 50
VDIG VDIG   0 {vdd}
VENA ENDRV  0 {vdd}
VMOD LOWDRV 0 pwl(0 0  0.2u 0  0.201u {vdd}  1.4u {vdd}  1.401u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.src xdut.xcore.vddb xdut.xcore.enb xdut.xcore.g vsup#branch

* Gear integration, because the trapezoidal rule rings in the idle windings
* by tens of microamperes of M1's reading.
option method=gear
tran 2n 2.6u
let m1 = v(xdut.src)/rsource
let vddb = v(xdut.xcore.vddb)
let enb = v(xdut.xcore.enb)
let gate = v(xdut.xcore.g)
let idd = -i(vsup)
wrdata mode.dat m1 vddb enb gate idd
.endc

.end
