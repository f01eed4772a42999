noise current of a 20 ohm resistor into a held node, read across a 1 ohm noiseless sense resistor
Vin in 0 dc 0 ac 1
Rin in d 1meg noisy=0
Rnoisy d 0 20
Vheld held 0 dc 0
Rsense held d 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(d,held) vin lin 401 1e9 5e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
