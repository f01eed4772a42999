peak method with the positive half larger
Vwave wave 0 sin(0.2 1 1e9 0)
Rload wave 0 1k
.control
set num_threads=1
tran 5p 10n
let peak_wave = v(wave)
let peak_from = 2n
let peak_to = 10n
.endc
.include $ROOT/benches/methods/peak.inc
.control
echo "vpeak_v = $&peak_value"
.endc
.end
