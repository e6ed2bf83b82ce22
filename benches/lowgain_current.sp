ECHTR lowgain_current: supply current in the low-gain state, EN high and low
*------------------------------------------------------------------------------
* lowgain_current.sp    VSUP current after LOWGAIN rises and after EN falls
*------------------------------------------------------------------------------
* Only VSUP is counted, as in the function bench. VDIG feeds the bench's
* buffers and VMIX the mixer, which are not part of ECHTR. LOWGAIN rises at
* 0.1 us and EN falls at 0.8 us, and each current is the mean over the last
* 0.1 us before the next edge or the end.

.include environment.spice

.csparam rsource = 1.916

VSUP VSUP   0 {vdd}
VEMF EMF    0 dc 0
RSRC EMF    RFIN 50
VDIG VDIG   0 {vdd}
VENA ENDRV  0 pwl(0 {vdd}  0.8u {vdd}  0.801u 0)
VMOD LOWDRV 0 pwl(0 0  0.1u 0  0.101u {vdd})

.control
set num_threads=1
save xdut.src xdut.xcore.vddb xdut.xcore.enb vsup#branch

* Gear integration, because the trapezoidal rule rings in the idle windings
* by tens of microamperes of M1's reading.
option method=gear
tran 2n 1.5u
let m1 = v(xdut.src)/rsource
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
let isup = -i(vsup)

* high-gain reference
meas tran m1_high avg m1   from=0.05u to=0.1u
meas tran idd_high avg isup from=0.05u to=0.1u

* low-gain mode, EN high
meas tran m1_low   avg m1   from=0.7u to=0.8u
meas tran drop_low avg drop from=0.7u to=0.8u
meas tran idd_low  avg isup from=0.7u to=0.8u

* EN low, LOWGAIN high
meas tran m1_off   avg m1   from=1.4u to=1.5u
meas tran drop_off avg drop from=1.4u to=1.5u
meas tran idd_off  avg isup from=1.4u to=1.5u

if idd_high < idd_guard
  echo "lowgain_current: supply current $&idd_high A in the high-gain mode is under the guard, no figure"
else
  if m1_low > 0.01*m1_high or drop_low > 0.1
    echo "lowgain_current: not in the low-gain state with EN high, M1 at $&m1_low A against $&m1_high A, bypass gate $&drop_low V under VDDB, no figure"
  else
    let current_lowgain_ua = idd_low*1e6
    print current_lowgain_ua
  end
  if m1_off > 0.01*m1_high or drop_off > 0.1
    echo "lowgain_current: not in the low-gain state with EN low, M1 at $&m1_off A against $&m1_high A, bypass gate $&drop_off V under VDDB, no figure"
  else
    let off_current_lowgain_ua = idd_off*1e6
    print off_current_lowgain_ua
  end
end
.endc

.end
