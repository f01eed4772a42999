band_switch_hold: the off band switch under a 2.5 GHz swing at g that reaches the cw limit
.param swing=2.0

* the supply through the package
Vsupply supply 0 dc {vdd}
Lfeed supply feed 1n
Rfeed feed vdd 0.2

* g at m1's gate level, swung through 50 ohm from 20 ns on, 2.6 V at its crest
Vsource source 0 dc 0.6 sin(0.6 {swing} 2.5g 20n 0 0)
Rsource source g 50

* low_band held at vss by the board, s on m1's source level
Vband band 0 0
Rband band low_band 1k
Xband g 0 low_band vdd 0 band_switch

.control
set num_threads=1
tran 5p 300n
meas tran x_mean_v avg v(xband.x) from=260n to=300n
meas tran x_peak_v max v(xband.x) from=20n to=300n
let x_hold = x_mean_v/v(vdd)[0]
echo "x_hold = $&x_hold"
echo "x_peak_v = $&x_peak_v"
.endc
.end
