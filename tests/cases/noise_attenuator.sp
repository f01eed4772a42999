noise method on a matched 3 dB attenuator
Vport port 0 dc 0 ac 1
Rsource port input 50 noisy=0
Rshunt_in input 0 291.4214
Rseries input rfout 17.67767
Rshunt_out rfout 0 291.4214
Rload rfout 0 50 noisy=0
.control
set num_threads=1
.endc
.include $ROOT/benches/methods/noise_figure.inc
.control
echo "nf_db = $&nf_db"
.endc
.end
