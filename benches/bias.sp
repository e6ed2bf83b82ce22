ECHTR bias: M1 against its replica at both supply ends
*------------------------------------------------------------------------------
* bias.sp    DC sweep of M1 and the replica drain
*------------------------------------------------------------------------------
* M1's current is read from the DC drop across the source winding, whose
* series resistor is 1.916 ohm.

.include environment.spice

.csparam rsource = 1.916

VSUP VSUP  0 {vdd}
VDIG VDIG  0 {vdd}
VEMF EMF   0 dc 0
RSRC EMF   RFIN 50
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set offset_mv = 0
foreach supply 1.62 1.98
  alter vsup dc = $supply
  alter vdig dc = $supply
  alter vena dc = $supply
  op
  let m1_ma = v(xdut.src)/rsource*1e3
  let drain_mv = (v(xdut.drn) - v(xdut.xcore.replica))*1e3
  echo "bias at $supply V: M1 $&m1_ma mA, drain minus replica $&drain_mv mV"
  let worst = $offset_mv
  if abs(drain_mv) > worst
    let worst = abs(drain_mv)
  end
  set offset_mv = "$&worst"
  set m1_{$supply} = "$&m1_ma"
end
let m1_low_ma = $m1_1.62
let m1_high_ma = $m1_1.98
let drain_offset_mv = $offset_mv
print m1_low_ma m1_high_ma drain_offset_mv
.endc

.end
