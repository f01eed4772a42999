rfin waveform of the 30 dBm interferer at 2.5 GHz into the powered lna
* the cw bench's source, settings and run, so that both decks run the same circuit
.include $ROOT/benches/powered.inc
.param interferer_start=1.5u
.options reltol=1e-3 gmin=1e-7
Vport port 0 dc 0 sin(0 20 2.5e9 {interferer_start})

.control
set num_threads=1
tran 20p 2u
let covered_ns = time[length(time)-1]*1e9
echo "covered_ns = $&covered_ns"

* the cw bench's peak, to tie the waveform to its figure
let peak_wave = v(rfin)
let peak_from = 1.5u
let peak_to = 2u
.endc
.include $ROOT/benches/methods/peak.inc
.control
let vpeak_v = peak_value
echo "vpeak_v = $&vpeak_v"

* rfin against time into the run folder
set wr_singlescale
set wr_vecnames
wrdata rfin_wave.txt v(rfin)
.endc
.end
