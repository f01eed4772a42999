noise sweep on a parallel rc in series with a 50 ohm source and load
* f - 1 = (t/290 k) re(z)/50 with z = r/(1 + j w r c), and w r c = 1 at 2.35 GHz
Vport port 0 dc 0 ac 1
Rsource port input 50 noisy=0
Rparallel input rfout 50
Cparallel input rfout 1.35453p
Rload rfout 0 50 noisy=0
.control
set num_threads=1
set noise_points = 3
set noise_start = 2.30e9
set noise_stop = 2.40e9
.endc
.include $ROOT/benches/methods/noise_figure_sweep.inc
.control
let nf_2300_db = nf_sweep_db[0]
let nf_2350_db = nf_sweep_db[1]
let nf_2400_db = nf_sweep_db[2]
echo "nf_2300_db = $&nf_2300_db"
echo "nf_2350_db = $&nf_2350_db"
echo "nf_2400_db = $&nf_2400_db"
.endc
.end
