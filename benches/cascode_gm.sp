cascode_gm: transconductance and bias current of the cascode alone
* gate at its operating level through the 50 ohm port, drain and cascode gate at vdd
Vgate port 0 dc 0.62 ac 1
Rsource port g 50
Vsupply vdd 0 {vdd}
Vdrain vdd d 0
Xdut g 0 vdd d 0 0 cascode

.control
set num_threads=1
op
let id_ma = i(vdrain)*1e3
echo "id_ma = $&id_ma"
ac lin 1 100e6 100e6
let gm_ms = mag(i(vdrain))/mag(v(g))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
