forward paths at rfin at the current of a 30 dbm interferer
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* powered copy for the cw paths, loaded as in operation
Vsupply supply 0 {vdd}
Xfeed supply vdd_cw supply_feed
Iref 0 iref_cw 100u
Venable enable 0 {vdd}
Renable enable en_cw 1k
Icw 0 feed_cw dc 0
Vcw feed_cw rfin_cw 0
Xcw rfin_cw rfout_cw vdd_cw 0 iref_cw en_cw 0 lna
Rload rfout_cw 0 50

.control
set num_threads=1

* cw: dc sweeps of the powered copy, 0.35 A each way
set path_analysis = dc
dc Icw 0 0.36 0.005
let path_voltage = v(rfin_cw)
let path_current = i(vcw)
let path_at = 0.35
.endc
.include $ROOT/benches/methods/path.inc
.control
let cw_pos_v = path_value
let cw_pos_ohm = path_slope
echo "cw_pos_v = $&cw_pos_v"
echo "cw_pos_ohm = $&cw_pos_ohm"

dc Icw 0 -0.36 -0.005
let path_voltage = v(rfin_cw)
let path_current = i(vcw)
let path_at = -0.35
.endc
.include $ROOT/benches/methods/path.inc
.control
let cw_neg_v = path_value
let cw_neg_ohm = path_slope
echo "cw_neg_v = $&cw_neg_v"
echo "cw_neg_ohm = $&cw_neg_ohm"
.endc
.end
