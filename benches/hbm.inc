* unpowered lna, flat so that ngspice's .probe reaches the block pins
* iref, en and rfout are open, and the deck ties one supply pin to node 0
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

.probe i(xhbm,1) i(xamplifier,1)
.options method=gear reltol=1e-4 rshunt=1e12

* the run ends at 50 ns, after the peak: ngspice 45 stops near 56 ns on the kit's
* dantenna card as ddn's junction leaves breakdown, so the tail is not simulated
.control
set num_threads=1
tran 0.1n 50n uic

* rfin against the reference pin
let peak_wave = v(rfin)
let peak_from = 0
let peak_to = 50n
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

let peak_wave = v($floating_pin)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vfloat_v = peak_value
echo "vfloat_v = $&vfloat_v"

let peak_wave = i(xhbm:zap)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let ipeak_a = peak_value
echo "ipeak_a = $&ipeak_a"

* charge through m1's gate pin in the run; the displacement charge still held
* at 50 ns is counted too, so the figure bounds the conduction from above
let average_wave = i(xamplifier:g)
let average_from = 0
let average_to = 50n
.endc
.include $ROOT/benches/methods/average.inc
.control
let gate_charge_nc = abs(average_value)*50n*1e9
echo "gate_charge_nc = $&gate_charge_nc"
.endc
