tone method on a matched 3 dB attenuator
Vport port 0 sin(0 0.02 2.65e9 1n)
Rsource port input 50
Rshunt_in input 0 291.4214
Rseries input rfout 17.67767
Rshunt_out rfout 0 291.4214
Rload rfout 0 50
.control
set num_threads=1
tran 5p 20n
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_from = 5n
let tone_cycles = 30
.endc
.include $ROOT/benches/methods/tone.inc
.control
let gain_db = 20*log10(2*tone_amplitude/0.02)
echo "gain_db = $&gain_db"
.endc
.end
