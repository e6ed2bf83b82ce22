ECHTR sp_lowgain: two-port S-parameters in the low-gain mode
*------------------------------------------------------------------------------
* sp_lowgain.sp    Low-gain S-parameters from 0.1 to 10 GHz
*------------------------------------------------------------------------------
* The ports are those of the sp bench. M1's high-gain current is read first,
* since the low-gain state is judged against it.

.include environment.spice

* sweep end, raised only by the mu record
.param sweep_stop = 10e9
.csparam stop_hz = {sweep_stop}

* source winding's DC resistance at 27 C and its temperature coefficient
.csparam rsource    = {winding_loss ? 1.916*ladder_dc : 1.916*8/winding_q}
.csparam rsource_tc = {winding_loss*aluminium}
.csparam vmode = {vdd}

VSUP VSUP   0 {vdd}
VP1  RFIN   0 dc 0 ac 1 portnum 1 z0 50
VP2  MIXP   MIXN dc 0 ac 0 portnum 2 z0 100
VDIG VDIG   0 {vdd}
VENA ENDRV  0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high-gain mode, read through the source winding at the run's temperature
op
let resistance = rsource*(1 + rsource_tc*(@r.xdut.xt1.rs[temp] - 27))
set rsource_hot = "$&resistance"
let m1 = v(xdut.src)/$rsource_hot
set m1_high = "$&m1"

* low-gain mode
alter vmod dc = $&vmode
op
let m1 = v(xdut.src)/$rsource_hot
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
set m1_low = "$&m1"
set gate_drop = "$&drop"
if m1 > 0.01*$m1_high or drop > 0.1
  echo "sp_lowgain: not in the low-gain state, M1 at $m1_low A against $m1_high A, bypass gate $gate_drop V under VDDB, no figure"
else
  let m1_low_ua = $m1_low*1e6
  let gate_drop_v = $gate_drop
  print m1_low_ua gate_drop_v
  sp dec 40 1e8 $&stop_hz
  wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
end
.endc

.end
