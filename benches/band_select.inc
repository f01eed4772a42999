* band select from the board through 1 kohm, at vss for the specification's band; a deck
* run with low_band=1 ties it to the supply, which it follows through a power-up ramp
.param low_band=0
Bband band 0 v={low_band}*v(supply)
Rband band low_band 1k
