ECHTR im3: two equal tones at 2.440 and 2.445 GHz on the transistors
*------------------------------------------------------------------------------
* im3.sp    Two-tone intermodulation at two levels
*------------------------------------------------------------------------------
* The two EMFs are in series behind the one 50 ohm source resistor. Every
* level starts from the operating point (reset) at reltol 1e-4, as in the tran
* bench. The rectified bias settles with a time constant near 50 ns at
* ss_1v62_m40, so each level runs 200 ns before its record starts. The record
* is one 200 ns beat period, interpolated onto an even 5 ps grid, so that
* both tones and both third-order products fall on whole cycles and need no
* window. File names carry the EMF amplitude of each tone in volts.

.include ../benches/environment.spice

.option reltol=1e-4

VSUP  VSUP  0    {vdd}
VDIG  VDIG  0    {vdd}
VLOW  EMF   EMF2 dc 0 sin(0 0.03557 2.440e9)
VHIGH EMF2  0    dc 0 sin(0 0.03557 2.445e9)
RSRC  EMF   RFIN 50
VENA  ENDRV 0    {vdd}
VMOD  LOWDRV 0    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
if idd < idd_guard
  echo "im3: supply current $&idd A is under the guard, no figure"
else
  * -25 and -20 dBm available a tone from 50 ohm
  foreach emf 0.03557 0.06325
    reset
    alter @vlow[sin] = [ 0 $emf 2.440e9 ]
    alter @vhigh[sin] = [ 0 $emf 2.445e9 ]
    tran 5p 400n 200n
    let vd = v(mixp)-v(mixn)
    linearize vd
    wrdata im3_{$emf}.dat vd
  end
end
.endc

.end
