* esd_rfin as the lna's extraction gives it, its islands already folded
.subckt esd_rfin rfin vdd vss stack
Cw0 rfin vss 4e-14
X0 rfin vdd dpantenna l=0.48u w=0.48u m=2
X1 vss rfin dantenna l=0.48u w=0.48u m=2
X3 vss rfin dantenna l=0.48u w=0.48u
.ends esd_rfin
