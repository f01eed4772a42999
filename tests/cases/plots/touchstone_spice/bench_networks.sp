* bench networks with values unlike the project's, for the de-embedding cases

.subckt input_network port rfin lg=4.0n
Cdc port lg_in 5p
Xlg lg_in rfin inductor_q20 l={lg}
.ends input_network

.subckt supply_feed source vdd
Lfeed source feed 2n
Rfeed feed vdd 0.5
.ends supply_feed
