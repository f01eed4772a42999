* lna_core's blocks, also included flat by benches that probe block pins
Xprotect rfin vdd vss stack esd_rfin
Xamplifier rfin s vcas d rfout vss cascode
Xclamp vdd vss esd_clamp
