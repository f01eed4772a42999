* voltage of path_voltage where path_current reaches path_at, and dV/dI over the last 5%
* path_at is signed, so a negative mode takes a negative current and gives a positive slope
.control
let path_reach = vecmax(path_current/path_at)
if path_reach < 1
  echo "Error: the current never reaches path_at"
  let path_value = current_short_of_path_at
  quit 1
end
let path_ratio = path_current/path_at
meas $path_analysis path_value find path_voltage when path_ratio=1 cross=1
meas $path_analysis path_below find path_voltage when path_ratio=0.95 cross=1
let path_slope = (path_value - path_below)/(0.05*path_at)
.endc
