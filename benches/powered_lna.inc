* the lna's supply feed, port and load around the flat blocks; the deck that includes it
* gives the blocks, vsupply, the reference and enable
Xfeed supply vdd supply_feed
Vground vss 0 0
.include $ROOT/benches/band_select.inc

* 50 ohm port and load
Rsource port source 50
Xinput source rfin input_network
Rload rfout 0 50

* block pins
.probe i(xprotect,2) i(xprotect,3) i(xclamp,1) i(xclamp,2)
.probe i(xoutput_protection,2) i(xoutput_protection,3)
.probe i(xamplifier,1)
