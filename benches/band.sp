ECHTR band: gain from 0.1 to 10 GHz in every state of EN and LOWGAIN
*------------------------------------------------------------------------------
* band.sp    Swept gain in the high-gain, low-gain and EN-low states
*------------------------------------------------------------------------------
* The high-gain operating point comes first, since M1's current there is what
* the other two states are judged against.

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
let idd = -i(vsup)
let m1 = v(xdut.src)/rsource
set m1_high = "$&m1"
if idd < idd_guard
  echo "band: supply current $&idd A is under the guard, no figure"
else
  ac dec 40 0.1e9 10e9
  let gain = mag(v(mixp)-v(mixn))/0.5
  meas ac high_mid_lin find gain at=2.44e9
  meas ac high_low_lin find gain at=1.2e9
  meas ac high_high_lin find gain at=6.3e9
  let gain_high_db = 20*log10(high_mid_lin)
  let gain_high_1g2_db = 20*log10(high_low_lin)
  let gain_high_6g3_db = 20*log10(high_high_lin)
  print gain_high_db gain_high_1g2_db gain_high_6g3_db
  let gain_db = db(gain)
  wrdata band_high.dat gain_db

  * low-gain mode
  alter vmod dc = $&vmode
  op
  let m1 = v(xdut.src)/rsource
  let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
  if m1 > 0.01*$m1_high or drop > 0.1
    echo "band: not in the bypass state (low-gain mode), M1 at $&m1 A against $m1_high A, bypass gate $&drop V under VDDB, no figure"
  else
    ac dec 40 0.1e9 10e9
    let gain = mag(v(mixp)-v(mixn))/0.5
    meas ac low_mid_lin find gain at=2.44e9
    meas ac low_low_lin find gain at=1.2e9
    meas ac low_high_lin find gain at=6.3e9
    let gain_low_db = 20*log10(low_mid_lin)
    let gain_low_1g2_db = 20*log10(low_low_lin)
    let gain_low_6g3_db = 20*log10(low_high_lin)
    print gain_low_db gain_low_1g2_db gain_low_6g3_db
    let gain_db = db(gain)
    wrdata band_low.dat gain_db
  end

  * EN low, LOWGAIN low
  alter vmod dc = 0
  alter vena dc = 0
  op
  let m1 = v(xdut.src)/rsource
  let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
  if m1 > 0.01*$m1_high or drop > 0.1
    echo "band: not in the bypass state (EN low, LOWGAIN low), M1 at $&m1 A against $m1_high A, bypass gate $&drop V under VDDB, no figure"
  else
    ac dec 40 0.1e9 10e9
    let gain = mag(v(mixp)-v(mixn))/0.5
    meas ac off_mid_lin find gain at=2.44e9
    meas ac off_low_lin find gain at=1.2e9
    meas ac off_high_lin find gain at=6.3e9
    let gain_off_db = 20*log10(off_mid_lin)
    let gain_off_1g2_db = 20*log10(off_low_lin)
    let gain_off_6g3_db = 20*log10(off_high_lin)
    print gain_off_db gain_off_1g2_db gain_off_6g3_db
    let gain_db = db(gain)
    wrdata band_off.dat gain_db
  end
end
.endc

.end
