2 kV hbm, rfin positive to vss, vdd floating
* gear: with trapezoidal integration fast_hot stalls at 1.1 ns
.options method=gear
* rfin rising stalls ngspice on ddn's dantenna islands near 47 ps at tt with the default
* gmin, and at slow_hot near 0.2 ns with 1e-8. 100 nS across each junction carries it, and it
* lowers the peak by 0.4% against 1e-8 at tt
.options gmin=1e-7
Vreference vss 0 0
Xhbm rfin vss hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc

* rfin against time into the run folder, for the datasheet's plot
.control
set wr_singlescale
set wr_vecnames
wrdata rfin_wave.txt v(rfin)
.endc
.end
