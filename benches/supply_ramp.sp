supply ramp against the clamp, the powered lna rising from 0 V
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp

Vsupply supply 0 dc {vdd} pwl(0 0 {supply_ramp} {vdd})
.csparam supply_ramp={supply_ramp}
.include $ROOT/benches/powered_lna.inc
.include $ROOT/benches/reference_up.inc
Vport port 0 0

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/operating_point.inc
.control
option method=gear reltol=1e-4
let stop_time = supply_ramp + 1.2u
tran 10p $&stop_time
let settled_at = supply_ramp + 1.2u

* clamp and supply from the start of the ramp
let peak_wave = i(xclamp:vdd)
let peak_from = 0
let peak_to = settled_at
.endc
.include $ROOT/benches/methods/peak.inc
.control
let clamp_peak_ma = peak_value*1e3
echo "clamp_peak_ma = $&clamp_peak_ma"
let peak_wave = v(vdd)
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vdd_peak_v = peak_value
echo "vdd_peak_v = $&vdd_peak_v"

* time the clamp carries more than 10 mA
let clamp_on_ns = 0
if clamp_peak_ma > 10
  meas tran clamp_on_start when i(xclamp:vdd)=10m rise=1
  meas tran clamp_on_end when i(xclamp:vdd)=10m fall=last
  let clamp_on_ns = (clamp_on_end - clamp_on_start)*1e9
end
echo "clamp_on_ns = $&clamp_on_ns"

* released and settled over the last 100 ns
let held_from = settled_at - 100n
let held_to = settled_at
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control
let average_from = held_from
let average_to = held_to
let average_wave = i(xclamp:vdd)
.endc
.include $ROOT/benches/methods/average.inc
.control
let clamp_end_ua = average_value*1e6
echo "clamp_end_ua = $&clamp_end_ua"
.endc
.end
