ECHTR strong: one strong tone, gain compression and M1's peak voltages
*------------------------------------------------------------------------------
* strong.sp    Single tone at 2.44 GHz in one mode
*------------------------------------------------------------------------------
* The tone's EMF amplitude is 2 sqrt(2 * 50 ohm * P) for pin_dbm available.
* The deck runs the low-gain mode unless enable or lowgain is set to 0. M1's
* high-gain current is read first, since the low-gain and off states are
* judged against it. File names carry the state and the EMF amplitude in
* volts.
*
* Every state settles within 10 ns, so the post step reads 10 to 20 ns. The
* high-gain bias moves the gain by another 0.02 dB up to 60 ns at
* ss_1v62_m40. At 10 ps and reltol 1e-4 the transient's gain at -40 dBm lies
* within 0.02 dB of the .ac gain in either mode.

.include environment.spice

.option reltol=1e-4

.param pin_dbm = -10
.param enable  = 1
.param lowgain = 1

.csparam rsource  = 1.916
.csparam emf      = {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.csparam enable_v = {enable*vdd}
.csparam mode_v   = {lowgain*vdd}

VSUP VSUP   0 {vdd}
VEMF EMF    0 dc 0 ac 1 sin(0 {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))} 2.44e9)
RSRC EMF    RFIN 50
VDIG VDIG   0 {vdd}
VENA ENDRV  0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set emf_v = "$&emf"

* high-gain mode
op
let m1 = v(xdut.src)/rsource
set m1_high = "$&m1"

* chosen state
alter vena dc = $&enable_v
alter vmod dc = $&mode_v
op
let m1 = v(xdut.src)/rsource
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
let idd = -i(vsup)
set m1_state = "$&m1"
set gate_drop = "$&drop"
set idd_state = "$&idd"

* guard of each state
set ready = 1
if enable_v > 0.5 and mode_v < 0.5
  set state = highgain
  if idd < idd_guard
    echo "strong: supply current $idd_state A is under the guard, no figure"
    set ready = 0
  end
else
  set state = lowgain
  if enable_v < 0.5
    set state = off
  end
  if m1 > 0.01*$m1_high or drop > 0.1
    echo "strong: not in the $state state, M1 at $m1_state A against $m1_high A, bypass gate $gate_drop V under VDDB, no figure"
    set ready = 0
  end
end

if $ready = 1
  let m1_state_ua = $m1_state*1e6
  let idd_state_ma = $idd_state*1e3
  let gate_drop_v = $gate_drop
  print m1_state_ua idd_state_ma gate_drop_v

  save v(mixp) v(mixn) v(xdut.drn) v(xdut.src) v(xdut.xcore.g)

  * small-signal gain
  ac lin 1 2.44e9 2.44e9
  let vd = v(mixp)-v(mixn)
  wrdata small_{$state}.dat vd

  * tone
  tran 10p 20n
  let vd  = v(mixp)-v(mixn)
  let vds = v(xdut.drn)-v(xdut.src)
  let vgd = v(xdut.xcore.g)-v(xdut.drn)
  let vgs = v(xdut.xcore.g)-v(xdut.src)
  wrdata tone_{$state}_{$emf_v}.dat vd vds vgd vgs
end
.endc

.end
