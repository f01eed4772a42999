* bench networks around the macro, never inside it

* application input: dc block and external gate inductor
* lg 8.0 nh puts the s11 minimum near 2.65 ghz at tt on the extracted core
.subckt input_network port rfin lg=8.0n
Cdc port lg_in 10p
Xlg lg_in rfin inductor_q30 l={lg}
.ends input_network

* supply feed: bond wire and board
.subckt supply_feed source vdd
Lfeed source feed 1n
Rfeed feed vdd 0.2
.ends supply_feed

* human body model, 2 kV on 100 pF
* the capacitor starts charged, so the deck must run tran with uic
.subckt hbm_network zap reference
Chbm charge reference 100p ic=2000
Rhbm charge series 1.5k
Lhbm series zap 8u
.ends hbm_network
