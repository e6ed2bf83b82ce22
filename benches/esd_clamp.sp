ECHTR esd_clamp: the input protection's string at +1 mA
*------------------------------------------------------------------------------
* esd_clamp.sp    DC clamp voltages of esd_rfin alone
*------------------------------------------------------------------------------

XDUT RFIN 0 esd_rfin

* current into RFIN, set by the control block
IPIN 0 RFIN dc 0

.control
set num_threads=1

* string, then the lower diode, each printed before the next sweep
dc IPIN 0 1m 10u
meas dc string_v find v(rfin) at=1m
print string_v

dc IPIN 0 -1m -10u
meas dc lower_v find v(rfin) at=-1m
print lower_v
.endc

.end
