path method where the current stops short of path_at
Iramp 0 feed pwl(0 0 10n 1)
Vsense feed top 0
Rpath top 0 100
.control
set num_threads=1
tran 10p 10n
set path_analysis = tran
let path_voltage = v(top)
let path_current = i(vsense)
let path_at = 1.33
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "path_v = $&path_value"
.endc
.end
