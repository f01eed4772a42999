2 kV hbm, rfin positive to vdd, vss floating
.options method=gear
* rfin rising stalls ngspice on ddn's dantenna islands near 47 ps at tt with the default
* gmin, and at slow_hot near 0.2 ns with 1e-8. 100 nS across each junction carries it, and it
* lowers the peak by 0.4% against 1e-8 at tt
.options gmin=1e-7
Vreference vdd 0 0
Xhbm rfin vdd hbm_network
.control
set floating_pin = vss
.endc
.include $ROOT/benches/hbm.inc
.end
