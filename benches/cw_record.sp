4 us settling record of the 30 dBm interferer at 2.5 GHz
.include $ROOT/benches/powered.inc
.include $ROOT/benches/interferer.inc

* the cw bench's deck up to 2 us
.control
tran 20p 5.51u
let covered_ns = time[length(time)-1]*1e9
echo "covered_ns = $&covered_ns"

* operating point before the interferer
let held_from = 1.4u
let held_to = 1.5u
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* rfin over the whole interferer, from its first cycle
let peak_wave = v(rfin)
let peak_from = 1.5u
let peak_to = 5.51u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

* the window that the cw bench covers in ci
let peak_to = 2u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_early_v = peak_value
echo "vpeak_early_v = $&vpeak_early_v"

* the band switch's node x over the whole interferer
let peak_wave = v(xband.x)
let peak_to = 5.51u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let band_x_peak_v = peak_value
echo "band_x_peak_v = $&band_x_peak_v"

* settling check over the last 10 ns
let peak_wave = v(rfin)
let peak_from = 5.5u
let peak_to = 5.51u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_late_v = peak_value
echo "vpeak_late_v = $&vpeak_late_v"
.endc
.end
