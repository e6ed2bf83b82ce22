ECHTR startup: bias settling after a 10 us supply ramp
*------------------------------------------------------------------------------
* startup.sp    Supply ramp with EN asserted
*------------------------------------------------------------------------------
* The digital rail and EN ramp with VDD, as they do on the chip.

.include environment.spice

VSUP VSUP  0 pwl(0 0 10u {vdd})
VEMF EMF   0 dc 0
RSRC EMF   RFIN 50
VDIG VDIG  0 pwl(0 0 10u {vdd})
VENA ENDRV 0 pwl(0 0 10u {vdd})
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 14u
let idd = -i(vsup)
wrdata startup.dat idd
.endc

.end
