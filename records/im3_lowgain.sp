ECHTR im3_lowgain: two equal tones at 2.440 and 2.445 GHz in the low-gain mode
*------------------------------------------------------------------------------
* im3_lowgain.sp    Low-gain two-tone intermodulation at one level
*------------------------------------------------------------------------------
* Each tone is -10 dBm available, so the combined peak equals the phasor
* fit's top level of -4 dBm. The two EMFs are in series behind the one 50 ohm
* source resistor. The bias is off in this mode, so the run settles in 50 ns,
* and the record is one 200 ns beat period on an even 5 ps grid. The mode is
* set after reset, since reset undoes the alter. The file name carries the
* EMF amplitude of each tone in volts.

.include ../benches/environment.spice

.option reltol=1e-4

.csparam rsource = 1.916
.csparam vmode = {vdd}

VSUP  VSUP   0    {vdd}
VDIG  VDIG   0    {vdd}
VLOW  EMF    EMF2 dc 0 sin(0 0.2 2.440e9)
VHIGH EMF2   0    dc 0 sin(0 0.2 2.445e9)
RSRC  EMF    RFIN 50
VENA  ENDRV  0    {vdd}
VMOD  LOWDRV 0    0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high-gain mode
op
let m1 = v(xdut.src)/rsource
set m1_high = "$&m1"

* -10 dBm available a tone from 50 ohm
reset
alter vmod dc = $&vmode
op
let m1 = v(xdut.src)/rsource
let drop = v(xdut.xcore.vddb) - v(xdut.xcore.enb)
if m1 > 0.01*$m1_high or drop > 0.1
  echo "im3_lowgain: not in the low-gain state, M1 at $&m1 A against $m1_high A, bypass gate $&drop V under VDDB, no figure"
else
  tran 5p 250n 50n
  let vd = v(mixp)-v(mixn)
  linearize vd
  wrdata im3_0.2.dat vd
end
.endc

.end
