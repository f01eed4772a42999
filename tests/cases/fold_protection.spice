* esd_rfin with five islands in two groups and one wiring capacitor
.subckt esd_rfin rfin vdd vss stack
Cw0 rfin vss 4e-14
X0 rfin vdd dpantenna l=0.48u w=0.48u
X1 vss rfin dantenna l=0.48u w=0.48u
X2 rfin vdd dpantenna l=0.48u w=0.48u
X3 vss rfin dantenna l=0.48u w=0.48u
X4 vss rfin dantenna l=0.48u w=0.48u
.ends esd_rfin
