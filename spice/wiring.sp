* estimated wire loads, each dropped once its block is drawn and extracted

* rfin: an 80 um pad of topmetal2 alone (31 fF by magic's coefficients) and the topmetal1 strap to m1's gate
.subckt rfin_wiring rfin vss
Cpad rfin vss 31f
Cstrap rfin vss 15f
.ends rfin_wiring

* ds1's n-well, the stack node, to substrate: no kit card or extraction rule covers it.
* 10.6 um square well, deep n-well card figures at 0.25 V (0.0565 fF/um2, 0.429 fF/um)
.subckt stack_well stack vss
Cwell stack vss 25f
.ends stack_well
