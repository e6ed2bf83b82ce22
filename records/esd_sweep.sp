ECHTR esd_sweep: the input protection from -2 to +2.5 V
*------------------------------------------------------------------------------
* esd_sweep.sp    Clamp voltages and leakage of esd_rfin
*------------------------------------------------------------------------------

XDUT RFIN 0 esd_rfin

VPIN RFIN 0 dc 0

* the corner's supply, for the current at a pin driven to the rail
VRAIL RAIL 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep runs to +2.5 V, because the string needs more than 2 V for
* 10 mA at -40 C.
dc VPIN -2 2.5 5m
let pin_a = -i(vpin)
wrdata esd_sweep.dat pin_a

* clamp voltages, upper string and lower diode
meas dc upper_1ma_v  find v(rfin) when pin_a=1m
meas dc upper_10ma_v find v(rfin) when pin_a=10m
meas dc lower_1ma_v  find v(rfin) when pin_a=-1m
meas dc lower_10ma_v find v(rfin) when pin_a=-10m

* leakage into the pin
meas dc leak_0v_a     find pin_a at=0
meas dc leak_plus_a   find pin_a at=0.2
meas dc leak_minus_a  find pin_a at=-0.2
let leak_0v_pa    = leak_0v_a*1e12
let leak_plus_pa  = leak_plus_a*1e12
let leak_minus_pa = leak_minus_a*1e12

* current at the rail
let rail_v = v(rail)[0]
meas dc rail_a find pin_a at=$&rail_v
let rail_ma = rail_a*1e3

print upper_1ma_v upper_10ma_v lower_1ma_v lower_10ma_v
print leak_0v_pa leak_plus_pa leak_minus_pa
print rail_v rail_ma
.endc

.end
