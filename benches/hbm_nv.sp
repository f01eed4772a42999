2 kV hbm, rfin negative to vdd, vss floating
* gear: with trapezoidal integration slow_cold did not reach 2 us in 150 s
.options method=gear
Vreference vdd 0 0
Xhbm vdd rfin hbm_network
.control
set floating_pin = vss
.endc
.include $ROOT/benches/hbm.inc
.end
