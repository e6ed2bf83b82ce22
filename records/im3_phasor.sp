ECHTR im3_phasor: low-gain single tone at four levels for the record's phasor fit
*------------------------------------------------------------------------------
* im3_phasor.sp    Low-gain single tone from -16 to -4 dBm, for make im3
*------------------------------------------------------------------------------
* With the bypass on, M1's gate swings 1.4 times half the EMF, and M1
* conducts on its peaks from about -3 dBm at ff_1v98_85 (0 dBm at tt_1v8_27).
* The gain then expands (0.7 dB at 0 dBm at ff_1v98_85), which a cubic reads
* as an intercept 6 dB low, so the top level is -4 dBm. At -16 dBm the
* third-order term is still 100 to 200 times the fit's noise.
*
* Each level starts from reset, which also undoes the mode's alter, so the
* mode is set again and the low-gain state checked at every level. The bias
* is off, so the last 32 periods of 24 ns read the intercept within 0.01 dB
* of the last 40 periods of 40 ns. File names carry the EMF amplitude in
* volts.

.include ../benches/environment.spice

.option reltol=1e-4

.csparam rsource = 1.916
.csparam vmode = {vdd}

VSUP VSUP   0 {vdd}
VDIG VDIG   0 {vdd}
VEMF EMF    0 dc 0 sin(0 0.1002 2.44e9)
RSRC EMF    RFIN 50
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

* -16, -12, -8 and -4 dBm available from 50 ohm
foreach emf 0.1002 0.1589 0.2518 0.3991
  reset
  alter vmod dc = $&vmode
  alter @vemf[sin] = [ 0 $emf 2.44e9 ]
  op
  let m1 = v(xdut.src)/rsource
  let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
  if m1 > 0.01*$m1_high or drop > 0.1
    echo "im3_phasor: not in the low-gain state at EMF $emf V, M1 at $&m1 A against $m1_high A, bypass gate $&drop V under VDDB, no level written"
  else
    tran 10p 24n
    let vd = v(mixp)-v(mixn)
    let vs = v(emf)
    wrdata lowgain_{$emf}.dat vd vs
  end
end
.endc

.end
