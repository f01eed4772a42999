* macro: core, bias, output protection, decap and the lumped spirals
.include lna_core.sp
.include wiring.sp

.subckt lna rfin rfout vdd vss iref en
Xcore rfin stack s vcas d rfout vdd vss lna_core
.include lna_blocks.sp
.ends lna
