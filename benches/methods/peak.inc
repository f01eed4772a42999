* largest magnitude of peak_wave from peak_from to peak_to
.control
if peak_to > time[length(time)-1]
  echo "Error: the window ends after the run"
  let peak_value = window_after_the_end_of_the_run
  quit 1
end
let peak_magnitude = abs(peak_wave)
meas tran peak_value max peak_magnitude from=$&peak_from to=$&peak_to
.endc
