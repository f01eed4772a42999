power-up with iref and en already up, then a small tone through the lna, 2.65 GHz unless set
.include $ROOT/benches/powered.inc
* the tone starts five rb cdc (2.2 us) after the supply's ramp, when rfin has settled from the
* power-up and from the charge that rhold puts on the band switch's node through cband
.param tone_start=2.5u tone_frequency=2.65e9
.csparam tone_frequency={tone_frequency}

* -30 dBm from the port
Vport port 0 dc 0 sin(0 0.02 {tone_frequency} {tone_start})

.control
* the step may grow to 100 ps over the settled microsecond before the tone; trtol=1 holds it
* short on the tone, as in the enable and band change benches
option method=gear reltol=1e-4 trtol=1
tran 10p 2.52u 0 100p

* operating point before the tone
let held_from = 2.3u
let held_to = 2.5u
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* settled supply power, reference included
let average_from = 2.3u
let average_to = 2.5u
let average_wave = -i(vsupply)
.endc
.include $ROOT/benches/methods/average.inc
.control
let p_mw = (average_value + 100u)*v(supply)[length(time)-1]*1e3
echo "p_mw = $&p_mw"

* protection blocks' supply pins, before the tone
set protection_pins = ( xprotect:vdd xprotect:vss xclamp:vdd xclamp:vss xoutput_protection:vdd xoutput_protection:vss )
let protection_from = 2.3u
let protection_to = 2.5u
.endc
.include $ROOT/benches/methods/protection_current.inc
.control
let iprot_ua = protection_sum*1e6
echo "iprot_ua = $&iprot_ua"

* gain of the tone into 50 ohm, from the source's emf
let tone_wave = v(rfout)
let tone_from = 2.504u
let tone_cycles = floor(15.1n*tone_frequency)
.endc
.include $ROOT/benches/methods/tone.inc
.control
let gain_db = 20*log10(2*tone_amplitude/0.02)
echo "gain_db = $&gain_db"
.endc
.end
