path method with no current vector
Iramp 0 top pwl(0 0 10n 2)
Rpath top 0 100
.control
set num_threads=1
tran 10p 10n
set path_analysis = tran
let path_voltage = v(top)
let path_at = 1.33
.endc
.include $ROOT/benches/methods/path.inc
.control
echo "path_v = $&path_value"
.endc
.end
