rollett method on a matched 3 dB attenuator
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Rshunt_in port1 0 291.4214
Rseries port1 port2 17.67767
Rshunt_out port2 0 291.4214
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 5 1e9 3e9 0
.endc
.include $ROOT/benches/methods/rollett.inc
.control
echo "kmin = $&kmin"
.endc
.end
