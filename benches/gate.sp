gate: m1's dc gate current with its gate at the cw and hbm limits, powered and enabled
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Vground vss 0 0
.include $ROOT/benches/band_select.inc
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* the port's 50 ohm through lg, without cdc, which would block the dc drive
Vgate port 0 0
Rsource port source 50
Xlg source rfin inductor_q30 l=7.5n
Rload rfout 0 50

.probe i(xamplifier,1)

.control
set num_threads=1
dc vgate 0 5.5 10m
let gate_voltage = v(rfin)
let gate_current = i(xamplifier:g)
let gate_low = 2.6
let gate_high = 5.0
.endc
.include $ROOT/benches/methods/gate_current.inc
.control
let gate_cw_ua = gate_low_current*1e6
let gate_hbm_ua = gate_high_current*1e6
echo "gate_cw_ua = $&gate_cw_ua"
echo "gate_hbm_ua = $&gate_hbm_ua"
.endc
.end
