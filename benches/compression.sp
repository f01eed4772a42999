input 1 dB compression point at 2.65 GHz, a tone stepped by 1 dB from the settled operating point
.include $ROOT/benches/settled.inc

* each step rises 1 dB in 1 ns, then holds for the settling time and the measuring window
.param tone_first_dbm=-30
.param tone_step_db=1
.param tone_steps=19
.param tone_start=30n
.param tone_settle=9.8n
.param tone_period=20n
.csparam tone_first_dbm={tone_first_dbm}
.csparam tone_step_db={tone_step_db}
.csparam tone_steps={tone_steps}
.csparam tone_start={tone_start}
.csparam tone_settle={tone_settle}
.csparam tone_period={tone_period}
Bport port 0 v = u(time - {tone_start})
+ * sqrt(0.4*pow(10, ({tone_first_dbm} + {tone_step_db}*(floor((time - {tone_start})/{tone_period}) - 1
+ + min((time - {tone_start} - {tone_period}*floor((time - {tone_start})/{tone_period}))/1e-9, 1)))/10))
+ * sin(2*pi*2.65e9*time)

.control
let stop_time = tone_start + tone_steps*tone_period + 1n
tran 10p $&stop_time

* operating point before the tone
let held_from = tone_start - 20n
let held_to = tone_start
.endc
.include $ROOT/benches/methods/operating_point_held.inc
.control

* gain at each step over 27 cycles
let tone_wave = v(rfout)
let tone_frequency = 2.65e9
let tone_cycles = 27
let steps_start = tone_start
let steps_period = tone_period
let steps_settle = tone_settle
let steps_count = tone_steps
let steps_first_dbm = tone_first_dbm
let steps_db = tone_step_db
.endc
.include $ROOT/benches/methods/tone_steps.inc
.end
