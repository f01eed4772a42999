.subckt protection rfin vdd vss
X0 vss rfin dantenna l=0.48u w=0.48u m=1.5
.ends
