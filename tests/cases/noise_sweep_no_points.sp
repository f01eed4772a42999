noise sweep with its point count left unset
Vport port 0 dc 0 ac 1
Rsource port input 50 noisy=0
Rparallel input rfout 50
Rload rfout 0 50 noisy=0
.control
set num_threads=1
set noise_start = 2.30e9
set noise_stop = 2.40e9
.endc
.include $ROOT/benches/methods/noise_figure_sweep.inc
.control
let nf_2300_db = nf_sweep_db[0]
echo "nf_2300_db = $&nf_2300_db"
.endc
.end
