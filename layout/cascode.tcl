proc cascode_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc cascode_stack {x1 y1 x2 y2 first last} {
    for {set level $first} {$level <= $last} {incr level} {
        set margin [expr {$level == 6 ? 0.45 : 0.1}]
        cascode_rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $first} {$level < $last} {incr level} {
        cascode_rect via$level $x1 $y1 $x2 $y2
    }
}

proc cascode_place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
}

proc cascode_generate {instance device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $instance {*}$args
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    return $cell
}

proc draw_cascode {} {
    load cascode
    select top cell
    erase *

    # two-finger units: m1 with gate heads on both ends, m2 with heads on top only
    set common {w 2 l 0.13 nf 2 m 1 guard 0 gate_ring 0 conn_gates 0 viagate 0 doports 0
        diffcov 80 viasrc 75 viadrn 75}
    set gm_unit [cascode_generate gm_unit sg13_lv_nmos {*}$common topc 1 botc 1]
    set cas_unit [cascode_generate cas_unit sg13_lv_nmos {*}$common topc 1 botc 0]
    set dummy [cascode_generate dummy sg13_lv_nmos w 2 l 0.13 nf 1 m 1 guard 0 \
        gate_ring 0 conn_gates 0 viagate 0 topc 0 botc 1 viasrc 0 viadrn 0 doports 0]
    set cout [cascode_generate cout cap_cmim w 18 l 18 doports 0]

    # row geometry, with each row's diffusion from y to y + 2
    set width 46.0
    set x0 8.0
    set pitch 1.02
    set units 30
    set rows 5
    set row_pitch 5.0
    set y0 43.0
    set x_end [expr {$x0 + ($units - 1) * $pitch + 1.32}]
    set y_top [expr {$y0 + ($rows - 1) * $row_pitch}]
    set gate_spine {5.0 6.0}
    set cas_spine {40.5 41.3}
    set vss_spine {42.0 43.5}
    set strips {source {0.27 0.6} inner {0.83 1.17} drain {1.4 1.73}}

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $row_pitch}]

        # units share their end diffusion, the inner node
        for {set unit 0} {$unit < $units} {incr unit} {
            set x [expr {$x0 + $unit * $pitch}]
            set centre [expr {$x + 0.66}]
            if {$unit % 2 == 0} {
                cascode_place $gm_unit $x [expr {$y - 0.37}]
                foreach {low high} {2.11 2.37 -0.37 -0.11} {
                    cascode_rect m1 [expr {$centre - 0.385}] [expr {$y + $low}] \
                        [expr {$centre + 0.385}] [expr {$y + $high}]
                    cascode_rect via1 [expr {$centre - 0.1}] [expr {$y + $low + 0.03}] \
                        [expr {$centre + 0.1}] [expr {$y + $high - 0.03}]
                }
                set strip source
            } else {
                cascode_place $cas_unit $x [expr {$y - 0.18}]
                cascode_rect m1 [expr {$centre - 0.385}] [expr {$y + 2.11}] \
                    [expr {$centre + 0.385}] [expr {$y + 2.37}]
                cascode_rect m1 [expr {$centre - 0.13}] [expr {$y + 2.37}] \
                    [expr {$centre + 0.13}] [expr {$y + 3.0}]
                set strip drain
            }
            set middle [expr {$y + [lindex [dict get $strips $strip] 0] + 0.165}]
            cascode_rect via2 [expr {$centre - 0.1}] [expr {$middle - 0.1}] \
                [expr {$centre + 0.1}] [expr {$middle + 0.1}]
        }
        for {set unit 0} {$unit <= $units} {incr unit} {
            set centre [expr {$x0 + $unit * $pitch + 0.15}]
            cascode_rect via2 [expr {$centre - 0.1}] [expr {$y + 0.9}] \
                [expr {$centre + 0.1}] [expr {$y + 1.1}]
        }

        # dummies, tied down to the tap strip below the row
        foreach x [list [expr {$x0 - 1.07}] [expr {$x_end + 0.26}]] {
            cascode_place $dummy $x [expr {$y - 0.37}]
            cascode_rect m1 $x [expr {$y - 1.4}] [expr {$x + 0.81}] [expr {$y + 1.93}]
        }

        # gate buses on metal2, cascode gate bus on metal1
        foreach {low high} {2.12 2.36 -0.36 -0.12} {
            cascode_rect m2 [lindex $gate_spine 0] [expr {$y + $low}] \
                [expr {$x_end - 0.3}] [expr {$y + $high}]
        }
        cascode_rect m1 [expr {$x0 + 1.0}] [expr {$y + 3.0}] \
            [lindex $cas_spine 1] [expr {$y + 3.3}]
        cascode_rect via1 [expr {[lindex $cas_spine 0] + 0.1}] [expr {$y + 3.05}] \
            [expr {[lindex $cas_spine 1] - 0.1}] [expr {$y + 3.25}]

        # source, inner and drain strips on metal3
        foreach {name span} $strips {
            set right [expr {$name eq "inner" ? $x_end + 0.7 : $x_end}]
            cascode_rect m3 $x0 [expr {$y + [lindex $span 0]}] $right [expr {$y + [lindex $span 1]}]
        }
    }

    # inner strips joined at the right end of the rows
    cascode_rect m3 [expr {$x_end + 0.3}] [expr {$y0 + 0.83}] [expr {$x_end + 0.7}] [expr {$y_top + 1.17}]

    # substrate tap strips between the rows
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$y0 + $row * $row_pitch}]
        cascode_rect psd 6.5 [expr {$y - 1.45}] [lindex $vss_spine 1] [expr {$y - 0.95}]
        cascode_rect psc 6.65 [expr {$y - 1.3}] [expr {[lindex $vss_spine 1] - 0.15}] [expr {$y - 1.1}]
        cascode_rect m1 6.6 [expr {$y - 1.4}] [lindex $vss_spine 1] [expr {$y - 1.0}]
        cascode_rect via1 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$y - 1.3}] \
            [expr {[lindex $vss_spine 1] - 0.1}] [expr {$y - 1.1}]
    }

    # vss spine down to the rail
    cascode_rect m2 [lindex $vss_spine 0] 1.0 [lindex $vss_spine 1] [expr {$y_top + $row_pitch - 1.0}]
    cascode_rect via2 [expr {[lindex $vss_spine 0] + 0.1}] 1.0 [expr {[lindex $vss_spine 1] - 0.1}] 9.0
    cascode_rect m3 0 0 $width 10

    # source and drain straps on metal4, the source plate on metal5
    set above [expr {$y_top + $row_pitch}]
    set straps 12
    set strap_pitch [expr {($x_end - $x0 - 1.6) / ($straps - 1)}]
    for {set strap 0} {$strap < $straps} {incr strap} {
        set x [expr {$x0 + $strap * $strap_pitch}]
        if {$strap % 2 == 0} {
            set span [dict get $strips source]
            cascode_rect m4 $x [expr {$y0 + [lindex $span 0]}] [expr {$x + 1.6}] [expr {$y_top + [lindex $span 1]}]
            cascode_rect via4 [expr {$x + 0.1}] [expr {$y0 + 0.4}] [expr {$x + 1.5}] [expr {$y_top + 0.5}]
        } else {
            set span [dict get $strips drain]
            cascode_rect m4 $x [expr {$y0 + [lindex $span 0]}] [expr {$x + 1.6}] [expr {$above + 2.0}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + $row * $row_pitch + [lindex $span 0] + 0.065}]
            cascode_rect via3 [expr {$x + 0.1}] $y [expr {$x + 1.5}] [expr {$y + 0.2}]
        }
    }
    cascode_rect m4 $x0 $above $x_end [expr {$above + 2.0}]
    set source [dict get $strips source]
    cascode_rect m5 $x0 [expr {$y0 + [lindex $source 0]}] 44.0 [expr {$y_top + [lindex $source 1]}]

    # cascode gate spine up to its pad on topmetal1
    cascode_rect m2 [lindex $cas_spine 0] [expr {$y0 + 3.0}] [lindex $cas_spine 1] [expr {$above + 2.5}]
    cascode_stack [expr {[lindex $cas_spine 0] + 0.1}] [expr {$above + 0.4}] \
        [expr {[lindex $cas_spine 1] - 0.1}] [expr {$above + 2.4}] 2 3
    cascode_stack 40.0 $above 43.5 [expr {$above + 2.5}] 3 6

    # gate: topmetal1 strap from the left edge down to the metal2 spine
    cascode_rect m2 [lindex $gate_spine 0] [expr {$y0 - 0.36}] [lindex $gate_spine 1] [expr {$y_top + 2.36}]
    cascode_stack 4.5 53.5 6.5 56.5 2 6
    cascode_rect m6 0 53 7.0 57

    # output capacitor above the array, drain on its top plate
    set cap_y [expr {$above + 5.0}]
    cascode_place $cout 16.0 $cap_y
    cascode_stack 10.5 [expr {$above + 0.2}] 13.5 [expr {$above + 1.8}] 4 6
    cascode_rect m6 10.05 [expr {$above - 0.25}] 20.0 [expr {$cap_y + 3.0}]
    cascode_rect m5 35.2 [expr {$cap_y + 9.0}] 44.0 [expr {$cap_y + 13.0}]

    # ports
    set cas_pad [expr {$above - 0.45}]
    foreach {name layer x1 y1 x2 y2} [list \
        g m6 0 53 2 57 \
        s m5 42.0 50.0 44.0 58.0 \
        vcas m6 42.0 $cas_pad 43.95 [expr {$cas_pad + 3.4}] \
        d m6 10.05 [expr {$cap_y - 1.0}] 14.0 [expr {$cap_y + 3.0}] \
        out m5 42.0 [expr {$cap_y + 9.0}] 44.0 [expr {$cap_y + 13.0}] \
        vss m3 0 0 $width 10] {
        cascode_rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    select top cell
    file mkdir build/layout
    gds write build/layout/cascode.gds
}
