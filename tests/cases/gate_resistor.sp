gate current method on 1 Mohm from gate to source
.subckt device g s
Rgate g s 1meg
.ends device
Vdrive drive 0 0
Rsource drive g 1k
Xdevice g 0 device
.probe i(xdevice,1)
.control
set num_threads=1
dc vdrive 0 5.5 10m
let gate_voltage = v(g)
let gate_current = i(xdevice:g)
let gate_low = 2.6
let gate_high = 5.0
.endc
.include $ROOT/benches/methods/gate_current.inc
.control
let gate_low_ua = gate_low_current*1e6
let gate_high_ua = gate_high_current*1e6
echo "gate_low_ua = $&gate_low_ua"
echo "gate_high_ua = $&gate_high_ua"
.endc
.end
