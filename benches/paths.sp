forward paths at rfin at the hbm peak current
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* reltol 1e-3: at 1e-4 the pg copy creeps at sub-picosecond steps near 1.5 ns, as in the hbm benches
.options method=gear reltol=1e-3 rshunt=1e12

* unpowered copies, one for each hbm mode: the reference pin is node 0 and the other supply floats
* the current ramps to 1.4 A in 20 ns, inside the clamp's on-time, so the clamp conducts as in the pulse
* one copy is driven in each run: all four driven together creep at sub-picosecond steps
.param drive_pg=1 drive_ng=0 drive_pv=0 drive_nv=0
Ipg 0 feed_pg pwl(0 0 20n {1.4*drive_pg})
Vpg feed_pg rfin_pg 0
Xpg rfin_pg rfout_pg vdd_pg 0 iref_pg en_pg lna
Ing 0 feed_ng pwl(0 0 20n {-1.4*drive_ng})
Vng feed_ng rfin_ng 0
Xng rfin_ng rfout_ng vdd_ng 0 iref_ng en_ng lna
Ipv 0 feed_pv pwl(0 0 20n {1.4*drive_pv})
Vpv feed_pv rfin_pv 0
Xpv rfin_pv rfout_pv 0 vss_pv iref_pv en_pv lna
Inv 0 feed_nv pwl(0 0 20n {-1.4*drive_nv})
Vnv feed_nv rfin_nv 0
Xnv rfin_nv rfout_nv 0 vss_nv iref_nv en_nv lna

.control
set num_threads=1

* hbm: one mode at a time at 1.33 A
set path_analysis = tran
let path_at = 1.33
tran 0.02n 20n
let path_voltage = v(rfin_pg)
let path_current = i(vpg)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "pg_v = $&path_value"
echo "pg_ohm = $&path_slope"
let vdd_pg_v = v(vdd_pg)[length(time)-1]
echo "vdd_pg_v = $&vdd_pg_v"

alterparam drive_pg=0
alterparam drive_pv=1
reset
tran 0.02n 20n
let path_voltage = v(rfin_pv)
let path_current = i(vpv)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "pv_v = $&path_value"
echo "pv_ohm = $&path_slope"
let vss_pv_v = v(vss_pv)[length(time)-1]
echo "vss_pv_v = $&vss_pv_v"

let path_at = -1.33
alterparam drive_pv=0
alterparam drive_ng=1
reset
tran 0.02n 20n
let path_voltage = v(rfin_ng)
let path_current = i(vng)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "ng_v = $&path_value"
echo "ng_ohm = $&path_slope"

alterparam drive_ng=0
alterparam drive_nv=1
reset
tran 0.02n 20n
let path_voltage = v(rfin_nv)
let path_current = i(vnv)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "nv_v = $&path_value"
echo "nv_ohm = $&path_slope"
.endc
.end
