2 kV hbm, rfin negative to vss, vdd floating
* trapezoidal: with gear, fast_hot stalls at 0.36 ns on rfout's dantenna (design notes)
.options method=trap
Vreference vss 0 0
Xhbm vss rfin hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc
.end
