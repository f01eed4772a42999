* gate_current where gate_voltage first reaches gate_low and gate_high in a rising dc sweep
.control
if vecmax(gate_voltage) < gate_high
  echo "Error: the sweep never reaches gate_high"
  let gate_high_current = sweep_below_gate_high
  quit 1
end
meas dc gate_low_current find gate_current when gate_voltage=$&gate_low cross=1
meas dc gate_high_current find gate_current when gate_voltage=$&gate_high cross=1
.endc
