band change: the powered lna taken to the low band and back, with a small tone at each band's centre
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp
.param low_edge=2u high_edge=5u
.param low_start=1.97u low_stop={low_start + 611/2.35e9}
.param low_gain_start=4.47u low_gain_stop={low_gain_start + 118/2.35e9}
.param high_start=4.97u high_stop={high_start + 689/2.65e9}
.param high_gain_start=7.47u high_gain_stop={high_gain_start + 133/2.65e9}

* supply with reference and enable up, as in func; the dc value is for the reference
* operating point
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
Xfeed supply vdd supply_feed
Vground vss 0 0
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* low_band through the board's 1 kohm with 1 ns edges, up at low_edge and down at high_edge.
* the first edge waits about five rb cdc after the power-up, which moves rfin through cband as
* rhold charges x
Vband band 0 pwl(0 0 {low_edge} 0 {low_edge + 1n} {vdd} {high_edge} {vdd} {high_edge + 1n} 0)
Rband band low_band 1k

* -30 dBm from the port in four bursts: 2.35 GHz across the first edge and 2.5 us after it,
* 2.65 GHz across the second and 2.5 us after it. each burst ends on an equal tone in
* antiphase after whole cycles, so the time step can grow between bursts. the search after
* each edge ends after 200 ns, so a gain still moving there fails the run
Vport port low_end dc 0 sin(0 0.02 2.35e9 {low_start})
Vlow_stop low_end low_gain_in dc 0 sin(0 -0.02 2.35e9 {low_stop})
Vlow_gain low_gain_in low_gain_end dc 0 sin(0 0.02 2.35e9 {low_gain_start})
Vlow_gain_stop low_gain_end high_in dc 0 sin(0 -0.02 2.35e9 {low_gain_stop})
Vhigh high_in high_end dc 0 sin(0 0.02 2.65e9 {high_start})
Vhigh_stop high_end high_gain_in dc 0 sin(0 -0.02 2.65e9 {high_stop})
Vhigh_gain high_gain_in high_gain_end dc 0 sin(0 0.02 2.65e9 {high_gain_start})
Vhigh_gain_stop high_gain_end 0 dc 0 sin(0 -0.02 2.65e9 {high_gain_stop})
Rsource port source 50
Xinput source rfin input_network
Rload rfout 0 50

.save v(rfout) v(rfin) i(vsupply) v(xband.x)

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/operating_point.inc
.control
option method=gear reltol=1e-4 trtol=1
tran 10p 7.53u 0 100p

* operating point before the first burst
let held_from = 1.75u
let held_to = 1.95u
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* settled gain in the low band
let tone_wave = v(rfout)
let tone_frequency = 2.35e9
let tone_from = 4.5u
let tone_cycles = 40
.endc
.include $ROOT/benches/methods/tone.inc
.control
let low_gain_db = 20*log10(2*tone_amplitude/0.02)
echo "low_gain_db = $&low_gain_db"

* time to the low band's gain
let wake_wave = v(rfout)
let wake_frequency = 2.35e9
let wake_cycles = 4
let wake_edge = 2.0005u
let wake_to = 2.2u
let wake_reference = tone_amplitude
.endc
.include $ROOT/benches/methods/wake.inc
.control
let to_low_us = wake_time*1e6
echo "to_low_us = $&to_low_us"

* settled gain in the high band
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_from = 7.5u
let tone_cycles = 40
.endc
.include $ROOT/benches/methods/tone.inc
.control
let high_gain_db = 20*log10(2*tone_amplitude/0.02)
echo "high_gain_db = $&high_gain_db"

* time to the high band's gain
let wake_wave = v(rfout)
let wake_frequency = 2.65e9
let wake_cycles = 4
let wake_edge = 5.0005u
let wake_to = 5.2u
let wake_reference = tone_amplitude
.endc
.include $ROOT/benches/methods/wake.inc
.control
let to_high_us = wake_time*1e6
echo "to_high_us = $&to_high_us"
.endc
.end
