band_switch_on: the band capacitor's branch with the switch closed
* g at rfin's operating level as m1's gate, s at ground as through ls, low_band at the supply
* through the board's 1 kohm
Vrfin g 0 dc 0.62 ac 1
Vsupply vdd 0 {vdd}
Rband vdd low_band 1k
Xdut g 0 low_band vdd 0 band_switch

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance.inc
.end
