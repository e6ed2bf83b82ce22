ECHTR function: whole circuit through every enable state
*------------------------------------------------------------------------------
* function.sp    EN low, rising, falling and a 50 ns low pulse
*------------------------------------------------------------------------------
* A -30 dBm tone (20 mV of EMF) runs throughout. EN rises at 50 ns, is low
* from 0.55 to 0.60 us and falls at 1.10 us. The windows read by the post step
* are 0.50 to 0.55 us (on), 1.05 to 1.10 us (after the pulse) and 1.15 to
* 1.20 us (off, after EN falls). The bias takes up to 0.4 us to settle at
* ss_1v62_m40.

.include environment.spice

VSUP VSUP  0 {vdd}
VDIG VDIG  0 {vdd}
VEMF EMF   0 dc 0 sin(0 0.02 2.44e9)
RSRC EMF   RFIN 50
VENA ENDRV 0 pwl(0 0  50n 0  50.2n {vdd}  0.55u {vdd}  0.5502u 0  0.60u 0  0.6002u {vdd}
+                1.10u {vdd}  1.1002u 0)
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1.20u
let vd = v(mixp)-v(mixn)
let idd = -i(vsup)
wrdata function.dat vd idd
.endc

.end
