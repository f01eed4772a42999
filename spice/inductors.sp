* external gate inductor, q 30 at 2.65 ghz
.subckt inductor_q30 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.65e9*l/30}
.ends inductor_q30

* on-chip ld and ls, q 10 at 2.65 ghz
.subckt inductor_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.65e9*l/10}
.ends inductor_q10
