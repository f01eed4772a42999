* noise figure from port vport to node rfout at noise_points frequencies from noise_start to
* noise_stop, taken as noise_figure.inc takes it, into nf_sweep_db. the sweep's spectrum is
* the plot just before its integrated noise, and the sweep's plot stays current
.control
noise v(rfout) vport lin $noise_points $noise_start $noise_stop
setplot previous
if length(inoise_spectrum) ne $noise_points
  echo "Error: the plot before the integrated noise is not the sweep's spectrum"
  let nf_sweep_db = spectrum_not_found
  quit 1
end

* ngspice gives a node that is not in the circuit zero noise, not an error
if vecmin(onoise_spectrum) le 0
  echo "Error: no noise reaches rfout"
  let nf_sweep_db = no_noise_at_the_output
  quit 1
end
let nf_sweep_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
.endc
