* mean of average_wave from average_from to average_to
.control
if average_to > time[length(time)-1]
  echo "Error: the window ends after the run"
  let average_value = window_after_the_end_of_the_run
  quit 1
end
meas tran average_value avg average_wave from=$&average_from to=$&average_to
.endc
