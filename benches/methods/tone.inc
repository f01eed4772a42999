* fundamental amplitude of tone_wave over whole cycles
.control
let tone_to = tone_from + tone_cycles/tone_frequency
if tone_to > time[length(time)-1]
  echo "Error: the window ends after the run"
  let tone_amplitude = window_after_the_end_of_the_run
  quit 1
end
let tone_cosine = tone_wave*cos(2*pi*tone_frequency*time)
let tone_sine = tone_wave*sin(2*pi*tone_frequency*time)
meas tran tone_in_phase integ tone_cosine from=$&tone_from to=$&tone_to
meas tran tone_quadrature integ tone_sine from=$&tone_from to=$&tone_to
let tone_amplitude = 2*sqrt(tone_in_phase^2 + tone_quadrature^2)/(tone_to - tone_from)
.endc
