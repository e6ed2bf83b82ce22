ECHTR noise_lowgain: noise figure in the low-gain mode
*------------------------------------------------------------------------------
* noise_lowgain.sp    Low-gain input-referred noise around 2.44 GHz
*------------------------------------------------------------------------------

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

* low-gain mode
alter vmod dc = $&vmode
op
let m1 = v(xdut.src)/rsource
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
set m1_low = "$&m1"
set gate_drop = "$&drop"
if m1 > 0.01*$m1_high or drop > 0.1
  echo "noise_lowgain: not in the low-gain state, M1 at $m1_low A against $m1_high A, bypass gate $gate_drop V under VDDB, no figure"
else
  let m1_low_ua = $m1_low*1e6
  let gate_drop_v = $gate_drop
  print m1_low_ua gate_drop_v
  noise v(mixp,mixn) vemf lin 21 2.34e9 2.54e9

  * The noise plots are numbered on from the operating points, so the
  * spectrum is the plot before the integrated one, not noise1.
  setplot previous
  wrdata noise.dat inoise_spectrum
end
.endc

.end
