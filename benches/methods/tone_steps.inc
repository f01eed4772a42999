* gain of tone_wave's fundamental in each of steps_count level steps, over tone_cycles whole
* cycles that start steps_settle into each step, from the emf of a matched source at the
* step's level (steps_first_dbm, rising by steps_db); one line "level_dbm gain_db" a step
* is written to tone_steps.txt
.control
let steps_end = steps_start + steps_count*steps_period
if steps_end > time[length(time)-1]
  echo "Error: the last step ends after the run"
  let steps_gain_db = steps_after_the_end_of_the_run
  quit 1
end
if steps_settle + tone_cycles/tone_frequency > steps_period
  echo "Error: the window does not fit in a step"
  let steps_gain_db = window_longer_than_a_step
  quit 1
end
let steps_cosine = tone_wave*cos(2*pi*tone_frequency*time)
let steps_sine = tone_wave*sin(2*pi*tone_frequency*time)
echo "* level_dbm gain_db" > tone_steps.txt
let steps_index = 0
while steps_index < steps_count
  let steps_from = steps_start + steps_index*steps_period + steps_settle
  let steps_to = steps_from + tone_cycles/tone_frequency
  meas tran steps_in_phase integ steps_cosine from=$&steps_from to=$&steps_to
  meas tran steps_quadrature integ steps_sine from=$&steps_from to=$&steps_to
  let steps_amplitude = 2*sqrt(steps_in_phase^2 + steps_quadrature^2)/(steps_to - steps_from)
  let steps_level_dbm = steps_first_dbm + steps_index*steps_db
  let steps_gain_db = 20*log10(2*steps_amplitude/sqrt(0.4*10^(steps_level_dbm/10)))
  echo "$&steps_level_dbm $&steps_gain_db" >> tone_steps.txt
  let steps_index = steps_index + 1
end
.endc
