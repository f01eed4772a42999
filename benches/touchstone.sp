s-parameters of the lna for its touchstone file, 0.1 to 10 GHz in 10 MHz steps
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* supply, reference and enable
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* ports
Vport port 0 dc 0 ac 1 portnum 1 z0 50
Xinput port rfin input_network
Xdut rfin rfout vdd 0 iref en lna
Vload rfout 0 dc 0 ac 0 portnum 2 z0 50

* each complex vector is written as a real and an imaginary column
.control
set num_threads=1
sp lin 991 0.1e9 10e9 0
set wr_singlescale
set wr_vecnames
wrdata sparameters.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
