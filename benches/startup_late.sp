ECHTR startup_late: bias start after EN rises on a settled supply
*------------------------------------------------------------------------------
* startup_late.sp    Supply ramp with EN low, EN raised 2 us after
*------------------------------------------------------------------------------
* With EN on the ramping rail the bias follows the ramp and has settled when
* the ramp ends, so only this case can show a slow start. EN is held low
* through the 10 us ramp and rises at 12 us, from the zero-current state.

.include environment.spice

VSUP VSUP  0 pwl(0 0 10u {vdd})
VEMF EMF   0 dc 0
RSRC EMF   RFIN 50
VDIG VDIG  0 pwl(0 0 10u {vdd})
VENA ENDRV 0 pwl(0 0 12u 0 12.0002u {vdd})
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 15u
let idd = -i(vsup)
wrdata startup.dat idd
.endc

.end
