* lna_core's blocks, also included flat by benches that probe block pins
Xdecap vdd vss decap
Xclamp vdd vss esd_clamp
Xprotect rfin vdd vss stack esd_rfin
Xamplifier rfin s vcas d rfout vss cascode
Xband rfin s low_band vdd vss band_switch
Xbias iref en rfin vcas vdd vss bias
Xoutput_protection rfout vdd vss esd_rfout
