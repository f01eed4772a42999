admittance less a reference, with no reference source: the method must fail
Vrfin rfin 0 dc 0.5 ac 1
Cshunt rfin 0 100f
.control
set num_threads=1
.endc
.include $ROOT/benches/methods/admittance_less_reference.inc
.end
