admittance of the rfin protection, pad and wiring included
.include $ROOT/spice/wiring.sp

* rfin held at its operating level (m1 gate at 0.62 V), supply at vdd
Vrfin rfin 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Xprotect rfin vdd 0 stack esd_rfin
Xwell stack 0 stack_well
Xwiring rfin 0 rfin_wiring

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance.inc
.end
