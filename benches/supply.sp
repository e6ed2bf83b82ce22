ECHTR supply: gain at both ends of the supply range
*------------------------------------------------------------------------------
* supply.sp    Gain at 1.62 V and 1.98 V, same sample
*------------------------------------------------------------------------------
* The supply is set here, so each corner's own vdd reaches only the mixer,
* which stands for the next stage.

.include environment.spice

VSUP VSUP  0 {vdd}
VEMF EMF   0 dc 0 ac 1
RSRC EMF   RFIN 50
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
let ok = 1

* low end
alter vsup dc = 1.62
alter vdig dc = 1.62
alter vena dc = 1.62
op
let idd_low = -i(vsup)
if idd_low < idd_guard
  let ok = 0
end
set idd_low = "$&idd_low"
ac lin 3 2.43e9 2.45e9
let vdiff = mag(v(mixp)-v(mixn))
meas ac gain_low find vdiff at=2.44e9
let gain_low_db = 20*log10(gain_low/0.5)
set gain_low_db = "$&gain_low_db"

* high end
alter vsup dc = 1.98
alter vdig dc = 1.98
alter vena dc = 1.98
op
let idd_high = -i(vsup)
if idd_high < idd_guard
  let ok = 0
end
set idd_high = "$&idd_high"
set ok = "$&ok"
ac lin 3 2.43e9 2.45e9
let vdiff = mag(v(mixp)-v(mixn))
meas ac gain_high find vdiff at=2.44e9
let gain_high_db = 20*log10(gain_high/0.5)

if $ok = 0
  echo "supply: supply current $idd_low A or $idd_high A is under the guard, no figure"
else
  let gain_low_db = $gain_low_db
  let gain_delta_db = abs(gain_high_db - gain_low_db)
  print gain_low_db gain_high_db gain_delta_db
end
.endc

.end
