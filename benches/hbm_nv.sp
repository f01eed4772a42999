2 kV hbm, rfin negative to vdd, vss floating
Vreference vdd 0 0
Xhbm vdd rfin hbm_network
.control
set floating_pin = vss
.endc
.include $ROOT/benches/hbm.inc
.end
