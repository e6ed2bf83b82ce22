ECHTR power: supply power, enabled
*------------------------------------------------------------------------------
* power.sp    Supply power from a settled transient
*------------------------------------------------------------------------------
* The current is taken from a transient, because a failed operating point
* would fall back to one silently.

.include environment.spice

VSUP VSUP  0 {vdd}
VEMF EMF   0 dc 0
RSRC EMF   RFIN 50
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
tran 2n 1u
let psup = -i(vsup)*v(vsup)
let isup = -i(vsup)
meas tran power_w avg psup from=0.8u to=1u
meas tran idd avg isup from=0.8u to=1u
if idd < idd_guard
  echo "power: supply current $&idd A is under the guard, no figure"
else
  let power_mw = power_w*1e3
  let idd_ma = idd*1e3
  print power_mw idd_ma
end
.endc

.end
