ECHTR noise: noise figure from a 50 ohm source
*------------------------------------------------------------------------------
* noise.sp    Input-referred noise around 2.44 GHz
*------------------------------------------------------------------------------

.include environment.spice

VSUP VSUP  0 {vdd}
VEMF EMF   0 dc 0 ac 1
RSRC EMF   RFIN 50
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
if idd < idd_guard
  echo "noise: supply current $&idd A is under the guard, no figure"
else
  let idd_ma = idd*1e3
  print idd_ma
  noise v(mixp,mixn) vemf lin 21 2.34e9 2.54e9
  setplot noise1
  wrdata noise.dat inoise_spectrum
end
.endc

.end
