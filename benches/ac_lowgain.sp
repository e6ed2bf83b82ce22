ECHTR ac_lowgain: low-gain gain, S11 and the step from the high-gain mode
*------------------------------------------------------------------------------
* ac_lowgain.sp    Both modes at 2.44 GHz, low-gain S11 in band
*------------------------------------------------------------------------------
* The high-gain operating point comes first, since it gives M1's current that
* the low-gain state is judged against, and a return from the low-gain state
* could settle in the multiplier's zero-current state.

.include environment.spice

.csparam rsource = 1.916
.csparam vmode = {vdd}

VSUP VSUP   0 {vdd}
VEMF EMF    0 dc 0 ac 1
RSRC EMF    RFIN 50
VDIG VDIG   0 {vdd}
VENA ENDRV  0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high-gain mode
op
let m1 = v(xdut.src)/rsource
set m1_high = "$&m1"
ac lin 1 2.44e9 2.44e9
let gain = db(v(mixp)-v(mixn)) - db(0.5)
set gain_high = "$&gain"

* low-gain mode
alter vmod dc = $&vmode
op
let m1 = v(xdut.src)/rsource
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
set m1_low = "$&m1"
set gate_drop = "$&drop"
if m1 > 0.01*$m1_high or drop > 0.1
  echo "ac_lowgain: not in the low-gain state, M1 at $m1_low A against $m1_high A, bypass gate $gate_drop V under VDDB, no figure"
else
  ac lin 161 2.2e9 2.6e9
  let gain = mag(v(mixp)-v(mixn))/0.5
  let refl = mag(2*v(rfin) - 1)
  meas ac gain_lin find gain at=2.44e9
  meas ac s11_lin max refl from=2.40e9 to=2.48e9
  let gain_lowgain_db = 20*log10(gain_lin)
  let s11_lowgain_db = 20*log10(s11_lin)
  let gain_step_db = $gain_high - gain_lowgain_db
  let m1_low_ua = $m1_low*1e6
  let m1_high_ma = $m1_high*1e3
  let gain_high_db = $gain_high
  let gate_drop_v = $gate_drop
  print gain_lowgain_db s11_lowgain_db gain_step_db gain_high_db m1_low_ua m1_high_ma gate_drop_v

  * swept curves for the datasheet
  let gain_sweep_db = db(gain)
  let s11_sweep_db = db(refl)
  wrdata ac_lowgain.dat gain_sweep_db s11_sweep_db
end
.endc

.end
