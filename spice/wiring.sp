* ds1's n-well, the stack node, to substrate: no kit card or extraction rule covers it.
* drawn well 11.92 x 14.32 um (170.7 um2, 52.5 um), deep n-well card figures at 0.25 V
* (0.0565 fF/um2, 0.429 fF/um)
.subckt stack_well stack vss
Cwell stack vss 32f
.ends stack_well
