2 kV hbm, rfin positive to vss, vdd floating
Vreference vss 0 0
Xhbm rfin vss hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc
.end
