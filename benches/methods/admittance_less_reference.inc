* admittance into vrfin's node less that into vreference's node: capacitance at 100 mhz,
* conductance at 2.65 ghz. each figure is printed before the next analysis replaces the plot
.control
ac lin 1 100e6 100e6
let admittance = -i(vrfin) + i(vreference)
let c_ff = imag(admittance)/(2*pi*100e6)*1e15
echo "c_ff = $&c_ff"
ac lin 1 2.65e9 2.65e9
let admittance = -i(vrfin) + i(vreference)
let g_us = real(admittance)*1e6
echo "g_us = $&g_us"
.endc
