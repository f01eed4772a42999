* drawn core: input protection, cascode pair and supply clamp
* the fifth port is the cascode's out, which is rfout at the level above
.include wiring.sp

.subckt lna_core rfin s vcas d rfout vdd vss
.include lna_core_blocks.sp
.ends lna_core
