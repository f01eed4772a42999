path method on a 50 ohm resistor and a 200 ohm resistor in a dc sweep
Iramp 0 low dc 0
Rlow low 0 50
Vhigh high 0 dc 0
Rhigh high 0 200
.control
set num_threads=1
dc Iramp 0 0.5 0.01
set path_analysis = dc
let path_voltage = v(low)
let path_current = v(low)/50
let path_at = 0.35
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "low_v = $&path_value"
echo "low_ohm = $&path_slope"
let path_voltage = v(low)*4
let path_current = v(low)/50
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "high_v = $&path_value"
echo "high_ohm = $&path_slope"
.endc
.end
