minimum frequency of s11 of a series rlc at 2.8 GHz, from 2.0 to 3.0 GHz
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
L1 port1 n1 5n
C1 n1 n2 {1/((2*3.14159265358979*2.8e9)**2*5e-9)}
R1 n2 port2 10
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 201 2.0e9 3.0e9 0
let minimum_wave = db(s_1_1)
.endc
.include $ROOT/benches/methods/minimum_frequency.inc
.control
echo "minimum_ghz = $&minimum_ghz"
.endc
.end
