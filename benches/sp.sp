s-parameters of the lna, 0.1 to 10 GHz
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* supply, reference and enable
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* ports
Vport port 0 dc 0 ac 1 portnum 1 z0 50
Xinput port rfin input_network
Xdut rfin rfout vdd 0 iref en low_band lna
.include $ROOT/benches/band_select.inc
Vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp dec 100 0.1e9 10e9 0

* the sweep as a table, which the touchstone sweep turns into lna.s2p
set wr_singlescale
set wr_vecnames
wrdata sparameters.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.include $ROOT/benches/methods/rollett.inc
.control
echo "kmin = $&kmin"
sp lin 10 2.6e9 2.69e9 0
let s21 = db(s_2_1)
let s21_db = s21[5]
let s11 = db(s_1_1)
let s11_db = s11[5]
let s21_ripple_db = vecmax(abs(s21 - s21_db))
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s21_ripple_db = $&s21_ripple_db"

* low band, 2.30 to 2.40 GHz in 10 MHz steps
sp lin 11 2.30e9 2.40e9 0
let s21_low = db(s_2_1)
let s11_low = db(s_1_1)
let s21_2300_db = s21_low[0]
let s21_2350_db = s21_low[5]
let s21_2400_db = s21_low[10]
let s11_2300_db = s11_low[0]
let s11_2350_db = s11_low[5]
let s11_2400_db = s11_low[10]
let s21_low_min_db = vecmin(s21_low)
let s21_low_spread_db = vecmax(s21_low) - s21_low_min_db
echo "s21_2300_db = $&s21_2300_db"
echo "s21_2350_db = $&s21_2350_db"
echo "s21_2400_db = $&s21_2400_db"
echo "s11_2300_db = $&s11_2300_db"
echo "s11_2350_db = $&s11_2350_db"
echo "s11_2400_db = $&s11_2400_db"
echo "s21_low_min_db = $&s21_low_min_db"
echo "s21_low_spread_db = $&s21_low_spread_db"

* where the input match sits, 2.0 to 3.0 GHz in 5 MHz steps
sp lin 201 2.0e9 3.0e9 0
let minimum_wave = db(s_1_1)
.endc
.include $ROOT/benches/methods/minimum_frequency.inc
.control
let s11_minimum_ghz = minimum_ghz
echo "s11_minimum_ghz = $&s11_minimum_ghz"
.endc
.end
