* mean of power_voltage times power_current over whole cycles
* a lossless reactance averages to zero here, so only conduction remains
.control
let power_to = power_from + power_cycles/power_frequency
if power_to > time[length(time)-1]
  echo "Error: the window ends after the run"
  let power_mean = window_after_the_end_of_the_run
  quit 1
end
let power_product = power_voltage*power_current
meas tran power_integral integ power_product from=$&power_from to=$&power_to
let power_mean = power_integral/(power_to - power_from)
.endc
