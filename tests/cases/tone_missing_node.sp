tone method on a node that the circuit does not have
Vport port 0 sin(0 0.02 2.65e9 1n)
Rload port 0 50
.control
set num_threads=1
tran 5p 30n
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_from = 5n
let tone_cycles = 53
.endc
.include $ROOT/benches/methods/tone.inc
.control
echo "tone_amplitude = $&tone_amplitude"
.endc
.end
