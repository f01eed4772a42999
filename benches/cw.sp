30 dBm interferer at 2.5 GHz into the powered lna
.include $ROOT/benches/powered.inc
.include $ROOT/benches/interferer.inc

* 500 ns of interferer: the peak settles within its first 100 ns, and the 4 us record
* (cw_record) gives the same peak
.control
tran 20p 2u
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
let peak_to = 2u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

* m2, drain to source and gate to drain
let peak_wave = v(d) - v(xamplifier.inner)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let m2_vds_peak_v = peak_value
echo "m2_vds_peak_v = $&m2_vds_peak_v"
let peak_wave = v(vcas) - v(d)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let m2_vgd_peak_v = peak_value
echo "m2_vgd_peak_v = $&m2_vgd_peak_v"

* m1, gate to source
let peak_wave = v(rfin) - v(s)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let m1_vgs_peak_v = peak_value
echo "m1_vgs_peak_v = $&m1_vgs_peak_v"

* the band switch's node x, against vss and against the switch's gate
let peak_wave = v(xband.x)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let band_x_peak_v = peak_value
echo "band_x_peak_v = $&band_x_peak_v"
let peak_wave = v(xband.x) - v(xband.gate)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let band_x_gate_peak_v = peak_value
echo "band_x_gate_peak_v = $&band_x_gate_peak_v"

* settling check over the last 10 ns
let peak_wave = v(rfin)
let peak_from = 1.99u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_late_v = peak_value
echo "vpeak_late_v = $&vpeak_late_v"
.endc

* rfin against time into the run folder, for the datasheet's plot
.control
set wr_singlescale
set wr_vecnames
wrdata rfin_wave.txt v(rfin)
.endc
.end
