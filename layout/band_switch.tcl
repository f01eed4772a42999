proc band_switch_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# generated device centred on (x, y)
proc band_switch_device {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args doports 0
    select cell $name
    set bbox [box values]
    move e [format %.3fum [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]
    move n [format %.3fum [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]
    select clear
}

# rppd bar standing from y0, with its heads' centres at y0 + 0.19 and y0 + length + 0.67
proc band_switch_resistor {name x y0 length} {
    box values [expr {$x - 0.25}] $y0 [expr {$x - 0.25}] $y0
    magic::gencell sg13g2::rppd $name w 0.5 l $length guard 0 bar 0 doports 0
    select clear
}

# vias from metal FIRST up to metal LAST over one region, topmetal1 enclosing its cuts widely
proc band_switch_stack {x1 y1 x2 y2 first last} {
    for {set level $first} {$level <= $last} {incr level} {
        set margin [expr {$level == 6 ? 0.45 : 0.1}]
        band_switch_rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $first} {$level < $last} {incr level} {
        band_switch_rect via$level $x1 $y1 $x2 $y2
    }
}

# contacts of the switch's diffusion columns redrawn over half the finger, the sources below
# the channel's middle and x above it, so that no x metal runs beside s metal or a gate bar
proc band_switch_contacts {cell columns pitch} {
    load $cell
    select clear
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {($column - $columns / 2.0) * $pitch}]
        if {$column % 2} {
            set band {0.9 2.3}
        } else {
            set band {-2.3 -0.7}
        }
        box values [expr {$x - 0.15}] -2.43 [expr {$x + 0.15}] 2.43
        erase hvndiffc
        erase m1
        band_switch_rect hvndiff [expr {$x - 0.08}] -2.43 [expr {$x + 0.08}] 2.43
        band_switch_rect hvndiffc [expr {$x - 0.08}] [lindex $band 0] [expr {$x + 0.08}] [lindex $band 1]
        band_switch_rect m1 [expr {$x - 0.13}] [expr {[lindex $band 0] - 0.05}] [expr {$x + 0.13}] [expr {[lindex $band 1] + 0.05}]
    }
    load band_switch
}

proc draw_band_switch {} {
    set width 23.5
    load band_switch -quiet
    select top cell
    erase *
    box values 0 0 0 0

    # rails, the vss one over a substrate tap that the taps beside the switch rise from
    band_switch_rect m3 0 0 $width 10
    band_switch_rect m3 0 100 $width 110
    esd_clamp_tap psd psc 2.2 1.2 [expr {$width - 2.2}] 3.0
    band_switch_rect m2 2.4 1.4 [expr {$width - 2.4}] 2.8
    band_switch_rect via1 2.5 1.5 [expr {$width - 2.5}] 2.7
    band_switch_rect via2 2.5 1.5 [expr {$width - 2.5}] 2.7
    esd_clamp_tap psd psc 3.3 1.2 4.1 49.0
    esd_clamp_tap psd psc 19.0 1.2 19.8 49.0

    # switch: six rows of twelve 5 um fingers, sources on the even diffusion columns. Each
    # row has an x bus above its middle and an s bus below on metal2, and gate bars on metal1
    # at both finger ends
    set centre 11.43
    set pitch 0.83
    set rows {14.0 20.4 26.8 33.2 39.6 46.0}
    set x_spine {5.15 5.45}
    set gate_spine {16.95 17.25}
    set s_spine {17.8 18.4}
    foreach y $rows {
        set name switch_[lsearch $rows $y]
        band_switch_device sg13_hv_nmos $name $centre $y w 5 l 0.45 nf 12 m 1 guard 0 gate_ring 0 \
            conn_gates 0 viagate 0 diffcov 100 viasrc 0 viadrn 0 topc 1 botc 1
        band_switch_rect m2 [expr {$centre - 5.11}] [expr {$y - 2.0}] [lindex $s_spine 1] [expr {$y - 0.8}]
        band_switch_rect m2 [lindex $x_spine 0] [expr {$y + 1.2}] [expr {$centre + 4.28}] [expr {$y + 1.8}]
        for {set column 0} {$column <= 12} {incr column} {
            set x [expr {$centre + ($column - 6) * $pitch}]
            if {$column % 2} {
                band_switch_rect via1 [expr {$x - 0.1}] [expr {$y + 1.25}] [expr {$x + 0.1}] [expr {$y + 1.75}]
            } else {
                band_switch_rect via1 [expr {$x - 0.1}] [expr {$y - 1.9}] [expr {$x + 0.1}] [expr {$y - 0.9}]
            }
        }
        foreach side {-1 1} {
            set bar [expr {$y + $side * 2.78}]
            band_switch_rect m1 [expr {$centre - 4.77}] [expr {$bar - 0.14}] [lindex $gate_spine 1] [expr {$bar + 0.14}]
        }
        band_switch_rect via2 [expr {[lindex $s_spine 0] + 0.1}] [expr {$y - 1.9}] \
            [expr {[lindex $s_spine 1] - 0.1}] [expr {$y - 0.9}]
    }

    band_switch_contacts [instance list celldef switch_0] 12 $pitch

    # gate spine down to rgate's lower head
    band_switch_rect m1 [lindex $gate_spine 0] 9.99 [lindex $gate_spine 1] [expr {[lindex $rows end] + 2.92}]
    band_switch_rect via1 [expr {[lindex $gate_spine 0] + 0.05}] 10.09 [expr {[lindex $gate_spine 1] - 0.05}] 10.29
    band_switch_rect m2 [lindex $gate_spine 0] 9.99 21.73 10.39

    # gate riser on metal2 beside the right tap, up to the gate capacitor's top plate
    band_switch_rect m2 20.0 9.99 20.2 72.0
    band_switch_stack 19.2 72.0 21.0 73.8 2 6

    # rgate from the gate up to the low_band pin
    band_switch_resistor rgate 21.5 10.0 40.0
    band_switch_rect m2 21.0 50.3 22.0 51.4

    # s spine on metal3 from the row buses up to the metal4 exit at the right edge, where the
    # cascode's own s stub meets it
    band_switch_rect m3 [lindex $s_spine 0] [expr {[lindex $rows 0] - 2.0}] [lindex $s_spine 1] 45.5
    band_switch_rect via3 [expr {[lindex $s_spine 0] + 0.1}] 44.15 [expr {[lindex $s_spine 1] - 0.1}] 45.35
    band_switch_rect m4 [lindex $s_spine 0] 44.0 $width 45.5

    # s riser on metal3 from the exit up to the gate capacitor's bottom plate. It and the gate
    # riser cross under the rfin strap as narrow lines on the lower metals, because each
    # crossing adds to rfin's capacitance
    band_switch_rect via3 22.05 44.15 22.45 45.35
    band_switch_rect m3 22.0 44.0 22.5 45.5
    band_switch_rect m3 22.15 44.0 22.35 76.1
    band_switch_rect m3 21.95 75.3 22.55 76.1
    foreach level {3 4} {
        band_switch_rect via$level 22.05 75.4 22.45 76.0
        band_switch_rect m[expr {$level + 1}] 21.95 75.3 22.55 76.1
    }
    band_switch_rect m5 21.95 75.3 22.55 77.5

    # x spine from rhold's lower head up to the band capacitor's bottom plate
    band_switch_resistor rhold 1.8 12.6 80.0
    band_switch_rect m2 1.57 12.59 [lindex $x_spine 1] 12.99
    band_switch_rect m2 [lindex $x_spine 0] 12.59 [lindex $x_spine 1] 51.6
    band_switch_rect m2 5.0 50.6 5.6 51.6
    foreach level {2 3 4} {
        band_switch_rect via$level 5.1 50.8 5.5 51.4
        band_switch_rect m[expr {$level + 1}] 5.0 50.6 5.6 51.6
    }

    # rhold's upper head to the vdd rail
    band_switch_rect m2 1.57 93.07 2.03 101.5
    band_switch_rect m2 1.3 100.1 2.3 101.5
    band_switch_rect via2 1.5 100.3 2.1 101.3

    # band capacitor under the rfin strap, its top plate on g. The plate's own topmetal1 stays
    # inside the mim, where the bottom plate shields it from the substrate, because topmetal1
    # over the bottom plate's rim is g to x outside the capacitor
    set plate_x 11.4
    set plate_y 57.0
    band_switch_device cap_cmim cband $plate_x $plate_y w 12 l 12
    band_switch_rect m6 0 53 $width 57

    # gate capacitor above the band capacitor, clear of the strap by some 20 um, its top plate
    # on the gate
    set hold_x 11.75
    set hold_y 87.5
    band_switch_device cap_cmim cgate $hold_x $hold_y w 20 l 20
    band_switch_rect m6 18.75 71.55 21.45 [expr {$hold_y - 9.0}]

    # ports, kept for the core's labels; x is labelled for the benches' probes
    foreach {name layer x1 y1 x2 y2} [list \
        g metal6 0 53 2 57 \
        s metal4 [expr {$width - 2}] 44.0 $width 45.5 \
        low_band metal2 21.0 50.3 22.0 51.4 \
        vdd metal3 0 100 $width 110 \
        vss metal3 0 0 $width 10] {
        band_switch_rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
        set ::cell_ports(band_switch,$name) [list $layer $x1 $y1 $x2 $y2]
    }
    box values [lindex $x_spine 0] 30.0 [lindex $x_spine 1] 31.0
    label x c metal2
}
