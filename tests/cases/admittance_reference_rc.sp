admittance less a reference: 100 fF and 10 kohm beside a 500 fF gate that the reference repeats
Vrfin rfin 0 dc 0.5 ac 1
Cshunt rfin 0 100f
Rshunt rfin 0 10k
Cgate rfin 0 500f
Vreference gate 0 dc 0.5 ac 1
Creference gate 0 500f
.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance_less_reference.inc
.end
