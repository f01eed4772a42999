* powered lna, flat so that ngspice's .probe reaches the block pins
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

* supply ramps in 100 ns, so the clamp fires and must release; the dc value is for the
* operating point that the bench compares its own with
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
.include $ROOT/benches/powered_lna.inc
.include $ROOT/benches/reference_up.inc

* each bench takes its reference operating point under the default options first, then sets
* its own options (method=gear reltol=1e-4 and any more) in its control block
.control
set num_threads=1
.endc
.include $ROOT/benches/methods/operating_point.inc
