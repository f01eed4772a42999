* esd_rfin with a resistor that the fold does not know
.subckt esd_rfin rfin vdd vss stack
X0 rfin vdd dpantenna l=0.48u w=0.48u
R1 rfin vss 1k
.ends esd_rfin
