2 kV hbm, rfin positive to vdd, vss floating
.options method=gear
* as in hbm_pg, ddn's dantenna islands hold ngspice past 5 minutes at tt, slow_hot and fast_hot
* with the default gmin, and at slow_hot and fast_hot with 1e-8. 100 nS across each junction
* carries every corner, and lowers the peak by 0.4% against 1e-8 at tt
.options gmin=1e-7
Vreference vdd 0 0
Xhbm rfin vdd hbm_network
.control
set floating_pin = vss
.endc
.include $ROOT/benches/hbm.inc
.end
