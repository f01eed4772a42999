2 kV hbm, rfin positive to vdd, vss floating
.options method=gear
Vreference vdd 0 0
Xhbm rfin vdd hbm_network
.control
set floating_pin = vss
.endc
.include $ROOT/benches/hbm.inc
.end
