power-up with the reference rising after the supply starts
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

Vsupply supply 0 pwl(0 0 100n {vdd})
Iref 0 iref pwl(0 0 {reference_delay} 0 {reference_delay + 100n} 100u)
Venable enable 0 pwl(0 0 100n {vdd})
Renable enable en 1k
.include $ROOT/benches/powered_lna.inc
Vport port 0 0

* rfin follows the mirror through rb and cdc (0.44 us) and crosses ddn's reverse knee at
* 3 n vt slowly, where the dantenna card's current and charge jump. there ngspice 45 crawls
* at steps near 2e-19 s without end; a 50 ns largest step sets its smallest step at 5e-19 s,
* so the crawl ends as timestep too small, which names the node
.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 2.5u 0 50n
let settled_at = 2.5u
let held_from = 2.4u
let held_to = 2.5u
meas tran rfin_settled_v avg v(rfin) from=$&held_from to=$&held_to
meas tran supply_settled_ma avg i(vsupply) from=$&held_from to=$&held_to
let supply_settled_ma = -supply_settled_ma*1e3
echo "rfin_settled_v = $&rfin_settled_v"
echo "supply_settled_ma = $&supply_settled_ma"
.endc
.end
