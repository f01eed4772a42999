2 kV hbm, rfin positive to vss, vdd floating
* gear: with trapezoidal integration fast_hot stalls at 1.1 ns
.options method=gear
Vreference vss 0 0
Xhbm rfin vss hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc
.end
