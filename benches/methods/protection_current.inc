* sum of the magnitudes of the mean currents at protection_pins
* each pin is averaged on its own, so no leakage can cancel another
.control
if protection_to > time[length(time)-1]
  echo "Error: the window ends after the run"
  quit 1
end
let protection_sum = 0
foreach pin $protection_pins
  let protection_probe = i($pin)
  unlet protection_mean
  meas tran protection_mean avg protection_probe from=$&protection_from to=$&protection_to
  let protection_sum = protection_sum + abs(protection_mean)
end
.endc
