* macro: the drawn core with the stack well's estimate and the lumped spirals
.include lna_core.sp
.include wiring.sp

.subckt lna rfin rfout vdd vss iref en low_band
Xcore rfin stack s d rfout vdd vss iref en low_band lna_core
.include lna_blocks.sp
.ends lna
