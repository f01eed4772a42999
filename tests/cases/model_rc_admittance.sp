port admittances of an rc two-port from the currents of the sources that hold its ports
* 1 kohm and 500 ohm to ground, 1 pF across, and a one-way 5 mS from port 1 to port 2
Va a 0 dc 0.5 ac 0
Vb b 0 dc 0.2 ac 0
Ra a 0 1k
Rb b 0 500
Cab a b 1p
Gforward b 0 a 0 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @va[acmag]=1
ac lin 401 1e9 5e9
wrdata drive_a.txt i(va) i(vb)
alter @va[acmag]=0
alter @vb[acmag]=1
ac lin 401 1e9 5e9
wrdata drive_b.txt i(va) i(vb)
.endc
.end
