an ac run that asks for a vector it does not have
Va a 0 dc 0 ac 1
Ra a 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 401 1e9 5e9
wrdata missing.txt i(vnone)
.endc
.end
