wake method on a tone that is not within 1 dB by the end of the search
Vtone tone 0 sin(0 1 2.65e9)
Benvelope wave 0 v = v(tone)*(time > 1u ? 1 - exp(-(time - 1u)/1u) : 0)
Rload wave 0 1k
.control
set num_threads=1
tran 10p 2u
let wake_wave = v(wave)
let wake_frequency = 2.65e9
let wake_cycles = 4
let wake_edge = 1u
let wake_to = 1.9u
let wake_reference = 1
.endc
.include $ROOT/benches/methods/wake.inc
.control
let wake_ns = wake_time*1e9
echo "wake_ns = $&wake_ns"
.endc
.end
