admittance of esd_rfin alone, with its pad, strap and diodes

* rfin held at m1's gate level, stack left to its own diodes
* vrfin has no source resistance: it would add R(wC)^2 to the printed g_us
Vrfin rfin 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Xprotect rfin vdd 0 stack esd_rfin

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance.inc
.end
