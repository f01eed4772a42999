* estimated wire loads, each dropped once its block is drawn and extracted

* rfin: an 80 um pad of topmetal2 alone (31 fF by magic's coefficients) and the topmetal1 strap to m1's gate
.subckt rfin_wiring rfin vss
Cpad rfin vss 31f
Cstrap rfin vss 15f
.ends rfin_wiring
