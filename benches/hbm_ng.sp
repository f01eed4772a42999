2 kV hbm, rfin negative to vss, vdd floating
Vreference vss 0 0
Xhbm vss rfin hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc
.end
