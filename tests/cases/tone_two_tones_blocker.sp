tone method on the blocker, with the probe 40 dB under it
Vprobe port blocker sin(0 0.01 2.65e9 1n)
Vblocker blocker 0 sin(0 1 2.5e9 0.3n)
Rsource port rfout 50
Rload rfout 0 50

* a diode on a tone of its own varies the time step, as a real bench does
Vother other 0 sin(0 1.5 1.7e9)
Rother other diode 100
Ddiode diode 0 steep
.model steep d(is=1e-14 n=1)

.control
set num_threads=1
tran 10p 28n
let tone_wave = v(rfout)
let tone_frequency = 2.5e9
let tone_from = 7n
let tone_cycles = 50
.endc
.include $ROOT/benches/methods/tone.inc
.control
let gain_db = 20*log10(2*tone_amplitude/1)
echo "gain_db = $&gain_db"
.endc
.end
