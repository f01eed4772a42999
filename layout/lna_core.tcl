set cells {decap esd_clamp esd_rfin band_switch cascode bias esd_rfout}
foreach cell $cells {
    source layout/$cell.tcl
}
foreach cell $cells {
    draw_$cell
}

proc core_cell_width {cell} {
    load $cell -quiet
    select top cell
    set corners [box values]
    select clear
    return [expr {[lindex $corners 2] - [lindex $corners 0]}]
}

# cells abut left to right on the rails
set x 0.0
foreach cell $cells {
    set left($cell) $x
    set x [expr {$x + [core_cell_width $cell]}]
}

load lna_core -quiet
foreach cell $cells {
    box values $left($cell) 0 $left($cell) 0
    getcell $cell
}

# the core's own metal, kept to two bridges: the vdd rail over the cascode, which has none,
# and rfout on topmetal2 over the bias from the cascode's output capacitor to its pad
box values $left(cascode) 100 $left(bias) 110
paint metal3
box values [expr {$left(bias) - 2}] 70 [expr {$left(esd_rfout) + 2}] 76
paint metal7

# ports: core name, cell, cell's port. each is painted and labelled in the top cell over its
# cell's own pin, so it lies on that pin's metal
set ports {
    {rfin   esd_rfin  rfin}
    {stack  esd_rfin  stack}
    {s      cascode   s}
    {d      cascode   d}
    {rfout  esd_rfout rfout}
    {vdd    esd_rfin  vdd}
    {vss    esd_rfin  vss}
    {iref   bias      iref}
    {en     bias      en}
    {low_band band_switch low_band}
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
