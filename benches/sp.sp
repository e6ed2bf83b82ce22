ECHTR sp: two-port S-parameters for the stability factor
*------------------------------------------------------------------------------
* sp.sp    S-parameters from 0.1 to 10 GHz
*------------------------------------------------------------------------------
* mu does not depend on the ports' reference impedance, so port 2 is a
* 100 ohm differential port across the mixer gates, beside the mixer itself.

.include environment.spice

* sweep end, raised only by the mu record
.param sweep_stop = 10e9
.csparam stop_hz = {sweep_stop}
.csparam skin_loss = {winding_loss}

VSUP VSUP  0 {vdd}
VP1  RFIN  0 dc 0 ac 1 portnum 1 z0 50
VP2  MIXP  MIXN dc 0 ac 0 portnum 2 z0 100
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if skin_loss > 0.5
  echo "sp: windings with skin-effect loss"
end
op
let idd = -i(vsup)
if idd < idd_guard
  echo "sp: supply current $&idd A is under the guard, no figure"
else
  let idd_ma = idd*1e3
  print idd_ma
  sp dec 40 1e8 $&stop_hz
  wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
end
.endc

.end
