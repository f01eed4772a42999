input capacitance of the assembled core in operation, m1's gate and the protection
Vrfin rfin 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Iref 0 iref 100u
Venable en 0 {vdd}
Vdrain d 0 {vdd}
Xcore rfin stack 0 d rfout vdd 0 iref en 0 lna_core
Rload rfout 0 50

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance.inc
.end
