capacitance of rfin on the assembled core, the core's own metal included, less m1's gate, rb and the band capacitor
.include $ROOT/spice/wiring.sp

* rfin at its operating level, supply, reference and enable up; the drain held at 0 as in the
* lna's cap bench, so that m1 sits at vds 0 like its reference
Vrfin rfin 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Iref 0 iref 100u
Venable en 0 {vdd}
Xcore rfin stack 0 0 rfout vdd 0 iref en 0 lna_core
Xwell stack 0 stack_well
Rload rfout 0 50

* m1 and m2 as simulated, rb as drawn and the band switch as extracted less g's wiring, biased
* alike; low_band is at vss in the core above
Vcascode vcas 0 {vdd}
Vreference gate 0 dc 0.62 ac 1
.include $ROOT/build/folded/cascode_reference.sp
.include $ROOT/benches/reference_rb.inc
.include $ROOT/benches/reference_band.inc

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance_less_reference.inc
.end
