* noise figure at 2.65 GHz from port vport to node rfout
* the source and load resistors are noiseless, so inoise is the added noise alone
* and the source's own share is taken at exactly 290 K
.control
noise v(rfout) vport lin 1 2.65e9 2.65e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
.endc
