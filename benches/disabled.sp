disabled: the lna's static supply current with en low, in either band
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* supply and reference up, enable low
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Iref 0 iref 100u
Venable enable 0 0
Renable enable en 1k

* port and load
Rsource port 0 50
Xinput port rfin input_network
Xdut rfin rfout vdd 0 iref en low_band lna
.include $ROOT/benches/band_select.inc
Rload rfout 0 50

.control
set num_threads=1
op
let off_dc_ua = -i(vsupply)*1e6
echo "off_dc_ua = $&off_dc_ua"
.endc
.end
