source layout/esd_clamp.tcl
source layout/esd_rfin.tcl
source layout/cascode.tcl

draw_esd_clamp
draw_esd_rfin
draw_cascode
quit -noprompt
