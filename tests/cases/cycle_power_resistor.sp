cycle power method on a resistor and a capacitor
Vwave wave 0 sin(0 1 2.5e9 0)
Rload wave 0 1k
Vcap wave capacitor 0
Cload capacitor 0 1p
.control
set num_threads=1
tran 2p 10n
let power_voltage = v(wave)
let power_frequency = 2.5e9
let power_from = 2n
let power_cycles = 15
let power_current = v(wave)/1k
.endc
.include $ROOT/benches/methods/cycle_power.inc
.control
let resistor_uw = power_mean*1e6
echo "resistor_uw = $&resistor_uw"
let power_current = i(vcap)
.endc
.include $ROOT/benches/methods/cycle_power.inc
.control
let capacitor_uw = power_mean*1e6
echo "capacitor_uw = $&capacitor_uw"
.endc
.end
