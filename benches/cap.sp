admittance of the rfin protection with the stack well and every wire on rfin outside m1's gate, rb and the band capacitor
.include $ROOT/spice/wiring.sp

* rfin held at its operating level (m1 gate at 0.62 V), supply at vdd
Vrfin rfin 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Xprotect rfin vdd 0 stack esd_rfin
Xwell stack 0 stack_well

* m2 on with both ends at 0, so m1 sits at vds 0
Vcascode vcas 0 {vdd}
Xamplifier rfin 0 vcas 0 0 0 cascode

* the bias with rb's end on rfin, mirror running and en up
Iref 0 iref 100u
Venable en 0 {vdd}
Xbias iref en rfin bias_vcas vdd 0 bias

* band switch off, low_band at vss and s at 0 as m1's source
Xband rfin 0 0 vdd 0 band_switch

* m1 and m2 as simulated, rb as drawn and the band switch as extracted less g's wiring, biased
* alike, so their own capacitance drops out
Vreference gate 0 dc 0.62 ac 1
.include $ROOT/build/folded/cascode_reference.sp
.include $ROOT/benches/reference_rb.inc
.include $ROOT/benches/reference_band.inc

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance_less_reference.inc
.end
