admittance method on 100 fF beside 10 kohm
Vrfin rfin 0 dc 0.5 ac 1
Cshunt rfin 0 100f
Rshunt rfin 0 10k
.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance.inc
.end
