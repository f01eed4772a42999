.subckt protection rfin vdd vss stack
X0 vss rfin dantenna l=0.48u w=0.48u
X1 vss rfin dantenna l=0.48u w=0.48u
X2 rfin vdd dpantenna l=0.48u w=0.48u
X3 vss rfin dantenna w=0.48u l=0.48u m=2
X4 vss rfin dantenna l=0.96u w=0.48u
X5 stack vss dpantenna l=0.48u w=0.48u
X6 rfin vdd dpantenna l=0.48u w=0.48u
C0 rfin vss 40f
.ends
