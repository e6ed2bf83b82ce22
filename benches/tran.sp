ECHTR tran: single tone at seven levels for the third-order fit
*------------------------------------------------------------------------------
* tran.sp    Single tone from -40 to -12 dBm available
*------------------------------------------------------------------------------
* The whole compression at -20 dBm is 0.02 to 0.03 dB, so every level starts
* from the operating point (reset) and runs at reltol 1e-4. A later level
* started from the end of the one before holds the previous level's bias for
* tens of ns. The highest level compresses the gain by about 0.2 dB and sits
* about 6 dB under the drain's clipping at ss_1v62_m40. File names carry the
* EMF amplitude in volts.
*
* The rectified bias still settles with a time constant near 50 ns at
* ss_1v62_m40, so 60 ns a level reads IIP3 0.06 to 0.12 dB lower than 100 ns
* a level does, and about 0.25 dB lower than 300 ns at ss_1v62_m40.

.include environment.spice

.option reltol=1e-4

VSUP VSUP  0 {vdd}
VDIG VDIG  0 {vdd}
VEMF EMF   0 dc 0 sin(0 0.0063 2.44e9)
RSRC EMF   RFIN 50
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
if idd < idd_guard
  echo "tran: supply current $&idd A is under the guard, no figure"
else
  * -40, -35, -30, -25, -20, -16 and -12 dBm available from 50 ohm
  foreach emf 0.006325 0.01125 0.02 0.03557 0.06325 0.1002 0.1589
    reset
    alter @vemf[sin] = [ 0 $emf 2.44e9 ]
    tran 10p 60n
    let vd = v(mixp)-v(mixn)
    wrdata tran_{$emf}.dat vd
  end
end
.endc

.end
