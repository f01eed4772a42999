30 dBm interferer at 2.5 GHz into the powered lna
.include $ROOT/benches/powered.inc
.param interferer_start=1.5u

* ddn's dantenna islands stop ngspice in the interferer's first cycle with the default gmin
* (timestep too small at 1.502 us at tt), and rfout's ddn stops slow_hot and fast_hot with 1e-8.
* 100 nS across each junction carries every corner, and reltol=1e-3 keeps 500 ns of
* interferer near 4 minutes on the 454 islands
.options reltol=1e-3 gmin=1e-7

* 1 W available from the port, starting on a positive half cycle
Vport port 0 dc 0 sin(0 20 2.5e9 {interferer_start})

* 500 ns of interferer: the peak settles within its first 100 ns, and the 4 us record
* (cw_record) gives the same peak
.control
set num_threads=1
tran 20p 2u
let covered_ns = time[length(time)-1]*1e9
echo "covered_ns = $&covered_ns"

* rfin over the whole interferer, from its first cycle
let peak_wave = v(rfin)
let peak_from = 1.5u
let peak_to = 2u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

* settling check over the last 10 ns
let peak_from = 1.99u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_late_v = peak_value
echo "vpeak_late_v = $&vpeak_late_v"
.endc

* rfin against time into the run folder, for the datasheet's plot
.control
set wr_singlescale
set wr_vecnames
wrdata rfin_wave.txt v(rfin)
.endc
.end
