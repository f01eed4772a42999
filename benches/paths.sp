forward paths at rfin at the hbm peak current
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* itl2 500: with the default 50 a sweep point near a diode knee stops the sweep at fast_hot
* rshunt 1e9, gmin and abstol 1e-10: the unpowered operating point does not converge at fast_hot otherwise
.options rshunt=1e9 itl2=500 gmin=1e-10 abstol=1e-10

* unpowered copies, one for each hbm mode: the reference pin is node 0 and the other supply floats
* dc sweeps, so the clamp's rc trigger holds it off and pg and nv lose the path through it
Ipg 0 feed_pg dc 0
Vpg feed_pg rfin_pg 0
Xpg rfin_pg rfout_pg vdd_pg 0 iref_pg en_pg 0 lna
Ing 0 feed_ng dc 0
Vng feed_ng rfin_ng 0
Xng rfin_ng rfout_ng vdd_ng 0 iref_ng en_ng 0 lna
Ipv 0 feed_pv dc 0
Vpv feed_pv rfin_pv 0
Xpv rfin_pv rfout_pv 0 vss_pv iref_pv en_pv vss_pv lna
Inv 0 feed_nv dc 0
Vnv feed_nv rfin_nv 0
Xnv rfin_nv rfout_nv 0 vss_nv iref_nv en_nv vss_nv lna

.control
set num_threads=1

* one mode at a time to 1.33 A
set path_analysis = dc
let path_at = 1.33
dc Ipg 0 1.4 0.01
let path_voltage = v(rfin_pg)
let path_current = i(vpg)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "pg_v = $&path_value"
echo "pg_ohm = $&path_slope"

dc Ipv 0 1.4 0.01
let path_voltage = v(rfin_pv)
let path_current = i(vpv)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "pv_v = $&path_value"
echo "pv_ohm = $&path_slope"

let path_at = -1.33
dc Ing 0 -1.4 -0.01
let path_voltage = v(rfin_ng)
let path_current = i(vng)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "ng_v = $&path_value"
echo "ng_ohm = $&path_slope"

dc Inv 0 -1.4 -0.01
let path_voltage = v(rfin_nv)
let path_current = i(vnv)
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "nv_v = $&path_value"
echo "nv_ohm = $&path_slope"
.endc
.end
