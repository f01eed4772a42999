* frequency in GHz of minimum_wave's least value over the sweep of the current plot. A least
* value at either end of the sweep is no minimum, so the run fails there
.control
let minimum_points = length(minimum_wave)
if minimum_points < 3
  echo "Error: a minimum needs at least three points"
  let minimum_ghz = too_few_points_for_a_minimum
  quit 1
end
let minimum_index = 0
let minimum_step = 1
while minimum_step < minimum_points
  if minimum_wave[minimum_step] < minimum_wave[minimum_index]
    let minimum_index = minimum_step
  end
  let minimum_step = minimum_step + 1
end
if minimum_index = 0
  echo "Error: the least value is at the start of the sweep"
  let minimum_ghz = minimum_at_the_start_of_the_sweep
  quit 1
end
if minimum_index = minimum_points - 1
  echo "Error: the least value is at the end of the sweep"
  let minimum_ghz = minimum_at_the_end_of_the_sweep
  quit 1
end
let minimum_ghz = real(frequency[minimum_index])/1e9
.endc
