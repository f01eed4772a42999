.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

* steady supply, so that the transient starts from the operating point
Vsupply supply 0 dc {vdd}
.include $ROOT/benches/powered_lna.inc
.include $ROOT/benches/reference_up.inc

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/operating_point.inc
.control
* operating_point.inc leaves the supply at the 0 V that a ramped bench starts from, and these
* benches start settled, so the supply goes back to the level of the reference
let steady_supply = v(supply)
alter vsupply dc = $&steady_supply
.endc
