.subckt inductor_q20 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.65e9*l/20}
.ends inductor_q20

.subckt inductor_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.65e9*l/10}
.ends inductor_q10
