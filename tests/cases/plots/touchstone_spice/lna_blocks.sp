Xls s vss inductor_q10 l=1n
Xld vdd d inductor_q10 l=6n
