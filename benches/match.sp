input match of the lna, 2.4 to 2.9 GHz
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
sp lin 11 2.4e9 2.9e9 0
let s11 = db(s_1_1)
let index = 0
repeat 11
  let point = s11[index]
  let megahertz = 2400 + 50*index
  echo "s11_$&megahertz = $&point"
  let index = index + 1
end
.endc
.end
