tone steps method on a matched 3 dB attenuator, four steps of 5 dB
.param first_dbm=-30
.param step_db=5
.param period=12n
Bport port 0 v = u(time - 1n)
+ * sqrt(0.4*pow(10, ({first_dbm} + {step_db}*(floor((time - 1n)/{period}) - 1
+ + min((time - 1n - {period}*floor((time - 1n)/{period}))/1e-9, 1)))/10))
+ * sin(2*pi*2.65e9*time)
Rsource port input 50
Rshunt_in input 0 291.4214
Rseries input rfout 17.67767
Rshunt_out rfout 0 291.4214
Rload rfout 0 50
.control
set num_threads=1
tran 5p 50n
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_cycles = 26
let steps_start = 1n
let steps_period = 12n
let steps_settle = 2n
let steps_count = 4
let steps_first_dbm = -30
let steps_db = 5
.endc
.include $ROOT/benches/methods/tone_steps.inc
.control
echo "last_level_dbm = $&steps_level_dbm"
echo "last_gain_db = $&steps_gain_db"
.endc
.end
