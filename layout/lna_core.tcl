source layout/esd_clamp.tcl
source layout/esd_rfin.tcl
source layout/cascode.tcl

draw_esd_clamp
draw_esd_rfin
draw_cascode

proc core_cell_width {cell} {
    load $cell -quiet
    select top cell
    set corners [box values]
    select clear
    return [expr {[lindex $corners 2] - [lindex $corners 0]}]
}

# cells abut left to right on the vss rail
set x 0.0
foreach cell {esd_clamp esd_rfin cascode} {
    set left($cell) $x
    set x [expr {$x + [core_cell_width $cell]}]
}

load lna_core -quiet
foreach cell {esd_clamp esd_rfin cascode} {
    box values $left($cell) 0 $left($cell) 0
    getcell $cell
}

# ports: core name, cell, cell's port. each is painted and labelled in the top cell over its
# cell's own pin, so it lies on that pin's metal
set ports {
    {rfin   esd_rfin rfin}
    {stack  esd_rfin stack}
    {s      cascode  s}
    {vcas   cascode  vcas}
    {d      cascode  d}
    {rfout  cascode  out}
    {vdd    esd_rfin vdd}
    {vss    esd_rfin vss}
}
foreach port $ports {
    lassign $port name cell cell_port
    lassign $::cell_ports($cell,$cell_port) layer x1 y1 x2 y2
    box values [expr {$x1 + $left($cell)}] $y1 [expr {$x2 + $left($cell)}] $y2
    paint $layer
    label $name c $layer
    port make
}

gds write build/layout/lna_core.gds
quit -noprompt
