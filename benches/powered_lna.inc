* the lna's supply feed, reference, enable, port and load around the flat blocks; the deck
* that includes it gives the blocks and vsupply
Xfeed supply vdd supply_feed
Vground vss 0 0

* reference and enable are up before the supply, so rfin starts at its bias.
* ngspice 45 stalls on the kit's dantenna card (tt 700 ns, nbv 48.9) when ddn's
* reverse bias creeps through its first 80 mV, which a later reference would force.
* en is up with it so that this power-up and its rows keep one set-up, and its
* edges are taken in the enable bench
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* 50 ohm port and load
Rsource port source 50
Xinput source rfin input_network
Rload rfout 0 50

* block pins
.probe i(xprotect,2) i(xprotect,3) i(xclamp,1) i(xclamp,2)
.probe i(xoutput_protection,2) i(xoutput_protection,3)
.probe i(xamplifier,1)
