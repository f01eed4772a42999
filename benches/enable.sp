enable: the powered lna taken through en low, high and low, with a small 2.65 GHz tone after enable
.include $ROOT/spice/wiring.sp
.include $ROOT/spice/lna_core_blocks.sp
.include $ROOT/spice/lna_blocks.sp
.include $ROOT/spice/bench_networks.sp
* en first falls five rb cdc (2.2 us) after the supply's ramp, when rfin has settled from the
* power-up and from the charge that rhold puts on the band switch's node through cband
.param off_edge=2.5u on_edge=5.5u off_again_edge=8.1u
.param wake_start=5.4u wake_stop={wake_start + 2385/2.65e9}
.param gain_start=7.9u gain_stop={gain_start + 398/2.65e9}

* supply with reference and enable up, as in func; the dc value is for the reference
* operating point
Vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
Xfeed supply vdd supply_feed
Vground vss 0 0
.include $ROOT/benches/band_select.inc
Iref 0 iref 100u

* enable through 1 kohm with 1 ns edges
Venable enable 0 pwl(0 {vdd} {off_edge} {vdd} {off_edge + 1n} 0 {on_edge} 0 {on_edge + 1n} {vdd}
+ {off_again_edge} {vdd} {off_again_edge + 1n} 0)
Renable enable en 1k

* -30 dBm from the port across the enable edge, and again 2.5 us after it for the
* enabled gain; each burst ends on an equal tone in antiphase after whole cycles.
* the gap between bursts lets the time step grow, which keeps the run near 5 minutes
Vport port wake_end dc 0 sin(0 0.02 2.65e9 {wake_start})
Vwake_stop wake_end gain_in dc 0 sin(0 -0.02 2.65e9 {wake_stop})
Vgain gain_in gain_end dc 0 sin(0 0.02 2.65e9 {gain_start})
Vgain_stop gain_end 0 dc 0 sin(0 -0.02 2.65e9 {gain_stop})
Rsource port source 50
Xinput source rfin input_network
Rload rfout 0 50

.save v(rfout) v(rfin) i(vsupply)

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/operating_point.inc
.control
option method=gear reltol=1e-4 trtol=1
tran 10p 11u 0 100p

* operating point before en falls
let held_from = 2.3u
let held_to = 2.5u
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* disabled supply current 2.5 us after the edge, alone and with the reference
let average_wave = -i(vsupply)
let average_from = 5.0u
let average_to = 5.5u
.endc
.include $ROOT/benches/methods/average.inc
.control
let vdd_off_ua = average_value*1e6
let off_ua = vdd_off_ua + 100
echo "vdd_off_ua = $&vdd_off_ua"
echo "off_ua = $&off_ua"

* gain of the tone into 50 ohm, from the source's emf
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_from = 8.0u
let tone_cycles = 40
.endc
.include $ROOT/benches/methods/tone.inc
.control
let gain_db = 20*log10(2*tone_amplitude/0.02)
echo "gain_db = $&gain_db"

* wake-up to within 1 dB of that gain
let wake_wave = v(rfout)
let wake_frequency = 2.65e9
let wake_cycles = 4
let wake_edge = 5.5005u
let wake_to = 6.25u
let wake_reference = tone_amplitude
.endc
.include $ROOT/benches/methods/wake.inc
.control
let wake_us = wake_time*1e6
echo "wake_us = $&wake_us"

* disabled again after the tone
let average_from = 10.6u
let average_to = 11u
.endc
.include $ROOT/benches/methods/average.inc
.control
let off_again_ua = average_value*1e6 + 100
echo "off_again_ua = $&off_again_ua"
.endc
.end
