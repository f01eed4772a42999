a step through 2 ohm and 1 nH into 10 ohm that a switch connects later, with known crossings
* the supply crosses half its level at 1.25 ns and the switch closes at 3.05 ns,
* after which the current rises to 1.2 V/12 ohm with a time constant of 1 nH/12 ohm
Vstep supply 0 pwl(0 0 1n 0 1.5n 1.2)
Rfeed supply feed 2
Lfeed feed vdd 1n
Vsense vdd clamp 0
Sswitch clamp on gate 0 switchmodel
Ron on 0 10
Vgate gate 0 pwl(0 0 3n 0 3.1n 1)
.model switchmodel sw vt=0.5 vh=0 ron=1m roff=1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 40n 0 5p
wrdata clamp.txt v(supply) i(vsense)
.endc
.end
