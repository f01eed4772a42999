.include $ROOT/benches/settled.inc

* probe and blocker in series behind the 50 ohm port, as emf of a matched source
.param probe_dbm=-40
.param blocker_start=30n
.param blocker_ramp=20n
.csparam probe_dbm={probe_dbm}
.csparam blocker_dbm={blocker_dbm}
.csparam blocker_start={blocker_start}
.csparam blocker_ramp={blocker_ramp}
Vprobe port blocker sin(0 {sqrt(0.4*pow(10, probe_dbm/10))} 2.65e9)
Bblocker blocker 0 v = {sqrt(0.4*pow(10, blocker_dbm/10))}
+ * min(max((time - {blocker_start})/{blocker_ramp}, 0), 1)
+ * sin(2*pi*2.5e9*(time - {blocker_start}))

* above 0 dBm ngspice 45 stops on ddn's reverse knee within the blocker's ramp under the
* default gmin. 1e-7 carries 20 dBm at tt on the folded islands of the blocker sweeps and
* moves the supply current before the blocker by 2.6% (blocker_high_operating_point)
.control
if blocker_dbm > 0
  option gmin=1e-7
end
let stop_time = blocker_start + blocker_ramp + 2.2u + 21n
tran 5p $&stop_time
let measure_from = blocker_start + blocker_ramp + 2.2u
let measure_to = measure_from + 20n

* operating point before the blocker
let held_from = blocker_start - 20n
let held_to = blocker_start
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* probe's fundamental over 53 probe and 50 blocker cycles
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_from = measure_from
let tone_cycles = 53
.endc
.include $ROOT/benches/methods/tone.inc
.control
let probe_emf = sqrt(0.4*10^(probe_dbm/10))
let probe_gain_db = 20*log10(2*tone_amplitude/probe_emf)
echo "probe_gain_db = $&probe_gain_db"

* rfin and the supply over the same window
let average_from = measure_from
let average_to = measure_to
let average_wave = v(rfin)
.endc
.include $ROOT/benches/methods/average.inc
.control
let rfin_mean_v = average_value
echo "rfin_mean_v = $&rfin_mean_v"
let average_wave = -i(vsupply)
.endc
.include $ROOT/benches/methods/average.inc
.control
let supply_mean_ma = average_value*1e3
echo "supply_mean_ma = $&supply_mean_ma"

* the figures that the model's bench reads
echo "blocker_dbm = $&blocker_dbm" > blocker.txt
echo "probe_dbm = $&probe_dbm" >> blocker.txt
echo "probe_gain_db = $&probe_gain_db" >> blocker.txt
echo "rfin_mean_v = $&rfin_mean_v" >> blocker.txt
echo "rfin_op_v = $reference_rfin" >> blocker.txt
echo "supply_mean_ma = $&supply_mean_ma" >> blocker.txt
.endc
