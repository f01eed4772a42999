* drawn core: every block on silicon, exactly as its layout holds them. the stack well's
* estimate sits in lna, because an ideal element here would fail the core's lvs
.subckt lna_core rfin stack s d rfout vdd vss iref en low_band
.include lna_core_blocks.sp
.ends lna_core
