* the band capacitor and its switch with the wiring of x and of the switch's gate, switch off
* with low_band and s at 0 and x held from vdd, as in the bench. Capacitors on g are left out
* of this copy, because they are rfin's own wiring and stay counted
Xreference_band gate 0 0 vdd 0 band_switch_reference
.include $ROOT/build/folded/band_switch_reference.sp
