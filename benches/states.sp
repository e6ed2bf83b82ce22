ECHTR states: every EN and LOWGAIN state, from a power-up in low gain
*------------------------------------------------------------------------------
* states.sp    Power-up with LOWGAIN high, then both inputs stepped
*------------------------------------------------------------------------------
* The supply, EN and LOWGAIN ramp together over 10 us, and LOWGAIN falls at
* 12 us. From 14 us one input changes each microsecond, so the run visits
* every state from each of its neighbours. The state (EN LOWGAIN) at the end
* of each window is listed below.
*
*   window end   12  14  15  16  17  18  19  20  21  22 us
*   state        11  10  00  01  11  10  11  01  00  10

.include environment.spice

.csparam rsource = 1.916

VSUP VSUP   0 pwl(0 0  10u {vdd})
VEMF EMF    0 dc 0
RSRC EMF    RFIN 50
VDIG VDIG   0 pwl(0 0  10u {vdd})
VENA ENDRV  0 pwl(0 0  10u {vdd}  14u {vdd}  14.001u 0  16u 0  16.001u {vdd}
+                 19u {vdd}  19.001u 0  21u 0  21.001u {vdd})
VMOD LOWDRV 0 pwl(0 0  10u {vdd}  12u {vdd}  12.001u 0  15u 0  15.001u {vdd}
+                 17u {vdd}  17.001u 0  18u 0  18.001u {vdd}  20u {vdd}  20.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.src xdut.xcore.vddb xdut.xcore.enb en lowgain vdig vsup#branch

* Gear integration, because the trapezoidal rule rings in the idle windings
* by tens of microamperes of M1's reading.
option method=gear
tran 5n 22u
let m1 = v(xdut.src)/rsource
let vddb = v(xdut.xcore.vddb)
let enb = v(xdut.xcore.enb)
let idd = -i(vsup)
let enable = v(en)
let lowgain = v(lowgain)
let digital = v(vdig)
wrdata states.dat enable lowgain digital m1 vddb enb idd
.endc

.end
