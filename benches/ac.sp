ECHTR ac: gain and S11 with the real mixer load
*------------------------------------------------------------------------------
* ac.sp    Gain at 2.44 GHz and worst S11 in band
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
  echo "ac: supply current $&idd A is under the guard, no figure"
else
  let idd_ma = idd*1e3
  print idd_ma

  * S11 from the node voltage, since the source's EMF is 1 V
  ac lin 161 2.2e9 2.6e9
  let gain = mag(v(mixp)-v(mixn))/0.5
  let refl = mag(2*v(rfin) - 1)
  meas ac gain_lin find gain at=2.44e9
  meas ac s11_lin max refl from=2.40e9 to=2.48e9
  let gain_db = 20*log10(gain_lin)
  let s11_db = 20*log10(s11_lin)
  print gain_db s11_db

  * swept curves for the datasheet
  let gain_sweep_db = db(gain)
  let s11_sweep_db = db(refl)
  wrdata ac.dat gain_sweep_db s11_sweep_db
end
.endc

.end
