* time from wake_edge until the fundamental of wake_wave stays within 1 dB of wake_reference
* the amplitude is taken over windows of wake_cycles whole cycles on a uniform grid, each
* window dated by its end, so the figure errs late by at most one window
.control
if wake_to > time[length(time)-1]
  echo "Error: the search ends after the run"
  let wake_time = search_after_the_end_of_the_run
  quit 1
end
let wake_cosine = wake_wave*cos(2*pi*wake_frequency*time)
let wake_sine = wake_wave*sin(2*pi*wake_frequency*time)
set wake_tran = $curplot
set wake_settings = ( $&wake_frequency $&wake_cycles $&wake_edge $&wake_to $&wake_reference )
linearize wake_cosine wake_sine
let wake_frequency = $wake_settings[1]
let wake_cycles = $wake_settings[2]
let wake_edge = $wake_settings[3]
let wake_to = $wake_settings[4]
let wake_reference = $wake_settings[5]
let wake_points = length(time)
let wake_step = time[1] - time[0]
let wake_span = floor(wake_cycles/(wake_frequency*wake_step) + 0.5)
let wake_in_phase = integ(wake_cosine)
let wake_quadrature = integ(wake_sine)
let wake_last = wake_points - 1
let wake_first = wake_last - wake_span
let wake_in_window = wake_in_phase[wake_span,wake_last] - wake_in_phase[0,wake_first]
let wake_quadrature_window = wake_quadrature[wake_span,wake_last] - wake_quadrature[0,wake_first]
let wake_end = time[wake_span,wake_last]
let wake_amplitude = 2*sqrt(wake_in_window^2 + wake_quadrature_window^2)/(wake_span*wake_step)
let wake_error = abs(20*log10(wake_amplitude/wake_reference + 1e-30))
let wake_searched = (wake_end - wake_span*wake_step ge wake_edge) & (wake_end le wake_to)
if vecmax(wake_searched) = 0
  echo "Error: no whole window between wake_edge and wake_to"
  let wake_time = no_window_to_search
  quit 1
end
let wake_index = vector(length(wake_end))
let wake_outside = (wake_error gt 1) & wake_searched
let wake_last_outside = vecmax(wake_outside*wake_index)
let wake_last_searched = vecmax(wake_searched*wake_index)
if wake_last_outside = wake_last_searched
  echo "Error: the fundamental is not within 1 dB by wake_to"
  let wake_time = not_awake_by_the_end_of_the_search
  quit 1
end
if vecmax(wake_outside) = 0
  let wake_first_searched = vecmin(wake_index + (1 - wake_searched)*wake_points)
  let wake_time = wake_end[wake_first_searched] - wake_edge
else
  let wake_time = wake_end[wake_last_outside + 1] - wake_edge
end
set wake_result = $&wake_time
setplot $wake_tran
let wake_time = $wake_result
.endc
