clamp_release: esd_clamp alone, fired by a 10 ns supply edge and left to settle

* supply through the package
Vsupply supply 0 pwl(0 0 10n {vdd})
Lfeed supply feed 1n
Rfeed feed vdd 0.2

Xclamp vdd 0 esd_clamp

.save i(vsupply)

.control
set num_threads=1
tran 1n 12u

* peak supply current while the clamp holds
let peak_wave = -i(vsupply)
let peak_from = 0
let peak_to = 200n
.endc
.include $ROOT/benches/methods/peak.inc
.control
let fired_ma = peak_value*1e3
echo "fired_ma = $&fired_ma"

* settled supply current
let average_wave = -i(vsupply)
let average_from = 10u
let average_to = 12u
.endc
.include $ROOT/benches/methods/average.inc
.control
let off_ua = average_value*1e6
echo "off_ua = $&off_ua"
.endc
.end
