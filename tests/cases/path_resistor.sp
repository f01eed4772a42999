path method on a 100 ohm resistor in series with a diode, driven negative
Iramp 0 feed pwl(0 0 10n -2)
Vsense feed top 0
Rpath top mid 100
Dpath 0 mid dpath
.model dpath d is=1e-14 n=1
.control
set num_threads=1
tran 10p 10n
set path_analysis = tran
let path_voltage = v(top)
let path_current = i(vsense)
let path_at = -1.33
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "path_v = $&path_value"
echo "path_ohm = $&path_slope"
.endc
.end
