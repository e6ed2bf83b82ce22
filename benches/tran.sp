ECHTR tran: single tone at five levels for the third-order fit
*------------------------------------------------------------------------------
* tran.sp    Single tone from -40 to -20 dBm available
*------------------------------------------------------------------------------
* The highest level stays more than 10 dB under the input level at which the
* drain clips. File names carry the EMF amplitude in volts.

.include environment.spice

VSUP VSUP  0 {vdd}
VDIG VDIG  0 {vdd}
VEMF EMF   0 dc 0 sin(0 0.0063 2.44e9)
RSRC EMF   RFIN 50
VENA ENDRV 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
if idd < idd_guard
  echo "tran: supply current $&idd A is under the guard, no figure"
else
  foreach emf 0.00632 0.01125 0.02 0.03557 0.06325
    alter @vemf[sin] = [ 0 $emf 2.44e9 ]
    tran 10p 150n
    let vd = v(mixp)-v(mixn)
    wrdata tran_{$emf}.dat vd
  end
end
.endc

.end
