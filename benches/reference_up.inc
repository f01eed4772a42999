* reference and enable are up before the supply, so rfin starts at its bias.
* ngspice 45 stalls on the kit's dantenna card (tt 700 ns, nbv 48.9) when ddn's
* reverse bias creeps through its first 80 mV, which a later reference would force (the
* startup record).
* en is up with it so that this power-up and its rows keep one set-up, and its
* edges are taken in the enable bench
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k
