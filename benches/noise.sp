noise figure of the lna at 2.65 GHz
.include $ROOT/spice/lna_core.sp
.include $ROOT/spice/lna.sp
.include $ROOT/spice/bench_networks.sp

* supply, reference and enable
Vsupply supply 0 {vdd}
Xfeed supply vdd supply_feed
Iref 0 iref 100u
Venable enable 0 {vdd}
Renable enable en 1k

* source and load are noiseless, the method adds the source's 290 K share
Vport port 0 dc 0 ac 1
Rsource port source 50 noisy=0
Xinput source rfin input_network
Xdut rfin rfout vdd 0 iref en low_band lna
.include $ROOT/benches/band_select.inc
Rload rfout 0 50 noisy=0

.control
set num_threads=1
.endc
.include $ROOT/benches/methods/noise_figure.inc
.control
echo "nf_db = $&nf_db"

* low band. the sweep leaves its own plot current, so the 2.65 GHz plot is set again after
* it for the model bench, which prints nf_db at the end of this deck
set noise_centre_plot = $curplot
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
setplot $noise_centre_plot
.endc
.end
