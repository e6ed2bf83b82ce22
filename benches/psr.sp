ECHTR psr: supply rejection referred to the input
*------------------------------------------------------------------------------
* psr.sp    Ripple through the package, referred to the input
*------------------------------------------------------------------------------
* The ripple source sits in series with the package, so the bench's rail
* impedance is the same as in every other deck.

.include environment.spice

VSUP VSUP  0 dc {vdd} ac 0
VEMF EMF   0 dc 0 ac 1
RSRC EMF   RFIN 50
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
op
let idd = -i(vsup)
if idd < idd_guard
  echo "psr: supply current $&idd A is under the guard, no figure"
else
  let idd_ma = idd*1e3
  print idd_ma

  * signal gain
  ac lin 3 2.43e9 2.45e9
  let vdiff = mag(v(mixp)-v(mixn))
  meas ac signal find vdiff at=2.44e9
  let signal_gain = signal/0.5
  set signal_gain = "$&signal_gain"

  * ripple at the pin
  alter vemf ac = 0
  alter vsup ac = 1
  ac lin 3 2.43e9 2.45e9
  let vdiff = mag(v(mixp)-v(mixn))
  let rail = mag(v(xdut.vddf))
  meas ac ripple find vdiff at=2.44e9
  meas ac ripple_vddf find rail at=2.44e9
  let psr_db = 20*log10($signal_gain/ripple)
  let vddf_ripple_db = 20*log10(ripple_vddf)
  print psr_db vddf_ripple_db
end
.endc

.end
