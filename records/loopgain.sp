ECHTR loopgain: holding-loop gain broken at the replica's gates
*------------------------------------------------------------------------------
* loopgain.sp    Voltage injection between VBIAS and the replica's gates
*------------------------------------------------------------------------------
* Runs only on the copy that tcl/loopgain.tcl writes, where VBREAK sits in
* series between VBIAS and RGATE, the replica's gates. The gates load the
* source some 200 times more lightly than VBIAS does at the unity-gain
* frequency, so the injection reads the loop gain within 0.5 %.

.include environment.spice

VSUP VSUP  0 {vdd}
VEMF EMF   0 dc 0
RSRC EMF   RFIN 50
VDIG VDIG  0 {vdd}
VENA ENDRV 0 {vdd}
VMOD LOWDRV 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vsup)
if idd < idd_guard
  echo "loopgain: supply current $&idd A is under the guard, no figure"
else
  ac dec 40 1e3 1e10
  let loop = -v(xdut.xcore.vbias)/v(xdut.xcore.rgate)
  wrdata loopgain.dat loop
end
.endc

.end
