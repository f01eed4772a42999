rfin waveform of the 2 kV hbm discharge, rfin positive to vss, vdd floating
* the hbm_pg bench's source and settings, so that both decks run the same circuit
.options method=gear
.options gmin=1e-7
Vreference vss 0 0
Xhbm rfin vss hbm_network
.control
set floating_pin = vdd
.endc
.include $ROOT/benches/hbm.inc

* rfin against time into the run folder
.control
set wr_singlescale
set wr_vecnames
wrdata rfin_wave.txt v(rfin)
.endc
.end
