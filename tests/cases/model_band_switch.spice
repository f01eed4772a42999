* a band switch of known admittance: 200 fF and 30 ohm in series from g to s, 50 fF from s to vss
.subckt band_switch g s low_band vdd vss
Cband g x 200f
Rswitch x s 30
Csource s vss 50f
Rgate low_band vss 20k
.ends band_switch
