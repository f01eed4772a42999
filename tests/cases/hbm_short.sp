hbm network into a short
.include $ROOT/spice/bench_networks.sp
Xhbm zap 0 hbm_network
Vshort zap 0 0
.control
set num_threads=1
tran 0.1n 300n uic
let current = abs(i(vshort))
meas tran ipeak_a max current
echo "ipeak_a = $&ipeak_a"
.endc
.end
