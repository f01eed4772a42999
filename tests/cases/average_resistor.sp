average method on a resistor fed through a step
Vsupply supply 0 pwl(0 0 10n 0 11n 1.2)
Rload supply 0 1.2k
.control
set num_threads=1
tran 0.1n 100n
let average_wave = i(vsupply)
let average_from = 0
let average_to = 100n
.endc
.include $ROOT/benches/methods/average.inc
.control
let current_ma = -average_value*1e3
echo "current_ma = $&current_ma"
.endc
.end
