30 dBm interferer at 2.5 GHz into the powered lna
.include $ROOT/benches/powered.inc
.param interferer_start=1.5u

* 1 W available from the port, starting on a positive half cycle
Vport port 0 dc 0 sin(0 20 2.5e9 {interferer_start})

.control
set num_threads=1
tran 20p 5.51u

* rfin over the whole interferer, from its first cycle
let peak_wave = v(rfin)
let peak_from = 1.5u
let peak_to = 5.51u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

* settling check over the last 10 ns
let peak_from = 5.5u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_late_v = peak_value
echo "vpeak_late_v = $&vpeak_late_v"

* m1's gate conduction, whole cycles from the first
let power_voltage = v(rfin) - v(s)
let power_current = i(xamplifier:g)
let power_frequency = 2.5e9
let power_from = 1.5u
let power_cycles = 10000
.endc
.include $ROOT/benches/methods/cycle_power.inc
.control
let gate_power_uw = power_mean*1e6
echo "gate_power_uw = $&gate_power_uw"
.endc
.end
