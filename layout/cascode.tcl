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

# generated cells get names of their own, so cells merged from other GDS files cannot clash
proc cascode_generate {instance device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $instance {*}$args
    set cell cascode_$instance
    cellname rename [instance list celldef $instance] $cell
    select cell $instance
    delete
    return $cell
}

proc draw_cascode {} {
    load cascode
    select top cell
    erase *

    # two-finger units; m1's gate heads sit on both ends, m2's on one end only
    # source and drain metal is cut to 60% of the finger to keep it clear of the gate
    # heads and buses, whose coupling counts against the input capacitance
    set common {w 2 l 0.13 nf 2 m 1 guard 0 gate_ring 0 conn_gates 0 viagate 0 doports 0
        diffcov 60 viasrc 60 viadrn 60}
    set gm_unit [cascode_generate gm_unit sg13_lv_nmos {*}$common topc 1 botc 1]
    set cas_up [cascode_generate cas_up sg13_lv_nmos {*}$common topc 1 botc 0]
    set cas_down [cascode_generate cas_down sg13_lv_nmos {*}$common topc 0 botc 1]
    set dummy {w 2 l 0.13 nf 1 m 1 guard 0 gate_ring 0 conn_gates 0 viagate 0 viasrc 0 viadrn 0 doports 0}
    set dummy_up [cascode_generate dummy_up sg13_lv_nmos {*}$dummy topc 1 botc 0]
    set dummy_down [cascode_generate dummy_down sg13_lv_nmos {*}$dummy topc 0 botc 1]
    set cout [cascode_generate cout cap_cmim w 18 l 18 doports 0]

    # rows face the cascode gate side (up or down) towards a tap strip, and pairs of rows
    # share the gate heads between them; each row's diffusion runs from y to y + 2
    set width 46.0
    set x0 8.0
    set pitch 1.02
    set units 30
    set y0 45.0
    set rows [list [list $y0 down]]
    foreach {gap side} {2.44 up 5.6 down 2.44 up 5.0 up} {
        set y [expr {[lindex $rows end 0] + $gap}]
        lappend rows [list $y $side]
    }
    set y_top [lindex $rows end 0]
    set x_end [expr {$x0 + ($units - 1) * $pitch + 1.32}]
    set gate_spine {5.0 6.0}
    set cas_spine {40.5 41.3}
    set vss_spine {42.0 43.5}
    set strips {source {0.463 0.673} inner {0.883 1.093} drain {1.303 1.513}}
    set heads {}
    set taps {}

    foreach row $rows {
        lassign $row y side
        if {$side eq "up"} {
            set cas_unit $cas_up
            set cas_y [expr {$y + 2.22}]
            set bus_y [expr {$y + 3.15}]
            set tap_y [expr {$y + 3.8}]
            set dummy $dummy_up
            set dummy_y [expr {$y - 0.18}]
        } else {
            set cas_unit $cas_down
            set cas_y [expr {$y - 0.22}]
            set bus_y [expr {$y - 1.15}]
            set tap_y [expr {$y - 1.8}]
            set dummy $dummy_down
            set dummy_y [expr {$y - 0.37}]
        }
        lappend heads [format %.3f [expr {$y - 0.22}]] [format %.3f [expr {$y + 2.22}]]
        lappend taps [format %.3f $tap_y]

        # units share their end diffusion, the inner node
        for {set unit 0} {$unit < $units} {incr unit} {
            set x [expr {$x0 + $unit * $pitch}]
            set centre [expr {$x + 0.66}]
            if {$unit % 2 == 0} {
                cascode_place $gm_unit $x [expr {$y - 0.37}]
                set strip source
            } else {
                cascode_place $cas_unit $x [expr {$y - 0.18 - ($side eq "down" ? 0.19 : 0)}]
                cascode_rect m1 [expr {$centre - 0.385}] [expr {$cas_y - 0.13}] \
                    [expr {$centre + 0.385}] [expr {$cas_y + 0.13}]
                cascode_rect m1 [expr {$centre - 0.13}] [expr {min($cas_y, $bus_y)}] \
                    [expr {$centre + 0.13}] [expr {max($cas_y, $bus_y)}]
                set strip drain
            }
            set middle [expr {$y + [lindex [dict get $strips $strip] 0] + 0.105}]
            cascode_rect via2 [expr {$centre - 0.1}] [expr {$middle - 0.1}] \
                [expr {$centre + 0.1}] [expr {$middle + 0.1}]
        }
        for {set unit 0} {$unit <= $units} {incr unit} {
            set centre [expr {$x0 + $unit * $pitch + 0.15}]
            cascode_rect via2 [expr {$centre - 0.1}] [expr {$y + 0.888}] \
                [expr {$centre + 0.1}] [expr {$y + 1.088}]
        }

        # cascode gate bus on metal1, onto metal2 past the last unit
        cascode_rect m1 [expr {$x0 + 1.0}] [expr {$bus_y - 0.15}] \
            [expr {$x_end - 0.53}] [expr {$bus_y + 0.15}]
        cascode_rect via1 [expr {$x_end - 0.78}] [expr {$bus_y - 0.1}] \
            [expr {$x_end - 0.58}] [expr {$bus_y + 0.1}]
        cascode_rect m2 [expr {$x_end - 0.83}] [expr {$bus_y - 0.15}] \
            [lindex $cas_spine 1] [expr {$bus_y + 0.15}]

        # dummies, tied to the tap strip
        foreach x [list [expr {$x0 - 1.07}] [expr {$x_end + 0.26}]] {
            cascode_place $dummy $x $dummy_y
            cascode_rect m1 $x [expr {min($y + 0.07, $tap_y - 0.2)}] \
                [expr {$x + 0.81}] [expr {max($y + 1.93, $tap_y + 0.2)}]
        }

        # source, inner and drain strips on metal3
        foreach {name span} $strips {
            set right [expr {$name eq "inner" ? $x_end + 0.7 : $x_end}]
            cascode_rect m3 $x0 [expr {$y + [lindex $span 0]}] $right [expr {$y + [lindex $span 1]}]
        }
    }

    # gate heads, one bar and via per m1 unit and one metal2 bus per line of heads
    foreach head [lsort -unique -real $heads] {
        for {set unit 0} {$unit < $units} {incr unit 2} {
            set centre [expr {$x0 + $unit * $pitch + 0.66}]
            cascode_rect m1 [expr {$centre - 0.385}] [expr {$head - 0.13}] \
                [expr {$centre + 0.385}] [expr {$head + 0.13}]
            cascode_rect via1 [expr {$centre - 0.1}] [expr {$head - 0.1}] \
                [expr {$centre + 0.1}] [expr {$head + 0.1}]
        }
        cascode_rect m2 [lindex $gate_spine 0] [expr {$head - 0.12}] \
            [expr {$x_end - 0.3}] [expr {$head + 0.12}]
    }

    # where two rows share their heads, the cascode and dummy gates' ends meet: join them
    foreach head [lsort -real $heads] {
        if {[llength [lsearch -all $heads $head]] < 2} continue
        set gates [list [expr {$x0 - 1.07 + 0.405}] [expr {$x_end + 0.26 + 0.405}]]
        for {set unit 1} {$unit < $units} {incr unit 2} {
            set centre [expr {$x0 + $unit * $pitch + 0.66}]
            lappend gates [expr {$centre - 0.255}] [expr {$centre + 0.255}]
        }
        foreach x $gates {
            cascode_rect poly [expr {$x - 0.065}] [expr {$head - 0.12}] \
                [expr {$x + 0.065}] [expr {$head + 0.12}]
        }
    }

    # every shared diffusion is a node of its own until the inner strips join them
    cascode_rect m3 [expr {$x_end + 0.3}] [expr {$y0 + 0.883}] [expr {$x_end + 0.7}] [expr {$y_top + 1.093}]

    # substrate tap strips
    foreach tap [lsort -unique -real $taps] {
        cascode_rect psd 6.5 [expr {$tap - 0.25}] [lindex $vss_spine 1] [expr {$tap + 0.25}]
        cascode_rect psc 6.65 [expr {$tap - 0.1}] [expr {[lindex $vss_spine 1] - 0.15}] [expr {$tap + 0.1}]
        cascode_rect m1 6.6 [expr {$tap - 0.2}] [lindex $vss_spine 1] [expr {$tap + 0.2}]
        cascode_rect via1 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$tap - 0.1}] \
            [expr {[lindex $vss_spine 1] - 0.1}] [expr {$tap + 0.1}]
    }
    set tap_top [expr {[lindex [lsort -real $taps] end] + 0.2}]

    # vss spine down to the rail
    cascode_rect m2 [lindex $vss_spine 0] 1.0 [lindex $vss_spine 1] $tap_top
    cascode_rect via2 [expr {[lindex $vss_spine 0] + 0.1}] 1.0 [expr {[lindex $vss_spine 1] - 0.1}] 9.0
    cascode_rect m3 0 0 $width 10

    # source and drain straps on metal4, the source plate on metal5
    set above [expr {$tap_top + 1.0}]
    set straps 13
    set strap_pitch [expr {($x_end - $x0 - 1.6) / ($straps - 1)}]
    for {set strap 0} {$strap < $straps} {incr strap} {
        set x [expr {$x0 + $strap * $strap_pitch}]
        if {$strap % 2 == 0} {
            set span [dict get $strips source]
            cascode_rect m4 $x [expr {$y0 + [lindex $span 0]}] [expr {$x + 1.6}] [expr {$y_top + [lindex $span 1]}]
            cascode_rect via4 [expr {$x + 0.1}] [expr {$y0 + [lindex $span 0] + 0.1}] [expr {$x + 1.5}] [expr {$y_top + [lindex $span 1] - 0.1}]
        } else {
            set span [dict get $strips drain]
            cascode_rect m4 $x [expr {$y0 + [lindex $span 0]}] [expr {$x + 1.6}] [expr {$above + 2.0}]
        }
        foreach row $rows {
            set y [expr {[lindex $row 0] + [lindex $span 0] + 0.005}]
            cascode_rect via3 [expr {$x + 0.1}] $y [expr {$x + 1.5}] [expr {$y + 0.2}]
        }
    }
    cascode_rect m4 $x0 $above $x_end [expr {$above + 2.0}]
    set source [dict get $strips source]
    cascode_rect m5 $x0 [expr {$y0 + [lindex $source 0]}] 44.0 [expr {$y_top + [lindex $source 1]}]

    # cascode gate spine up to its pad on topmetal1
    cascode_rect m2 [lindex $cas_spine 0] [expr {$y0 - 1.3}] [lindex $cas_spine 1] [expr {$above + 2.5}]
    cascode_stack [expr {[lindex $cas_spine 0] + 0.1}] [expr {$above + 0.4}] \
        [expr {[lindex $cas_spine 1] - 0.1}] [expr {$above + 2.4}] 2 3
    cascode_stack 40.0 $above 43.5 [expr {$above + 2.5}] 3 6

    # gate: topmetal1 strap from the left edge down to the metal2 spine
    set heads [lsort -real $heads]
    cascode_rect m2 [lindex $gate_spine 0] [expr {[lindex $heads 0] - 0.12}] \
        [lindex $gate_spine 1] [expr {[lindex $heads end] + 0.12}]
    cascode_stack 4.5 53.5 6.5 56.5 2 6
    cascode_rect m6 0 53 7.0 57

    # output capacitor above the array, drain on its top plate
    set cap_y [expr {$above + 5.0}]
    cascode_place $cout 16.0 $cap_y
    cascode_stack 10.5 [expr {$above + 0.2}] 13.5 [expr {$above + 1.8}] 4 6
    cascode_rect m6 10.05 [expr {$above - 0.25}] 20.0 [expr {$cap_y + 3.0}]
    cascode_rect m5 35.2 [expr {$cap_y + 9.0}] 44.0 [expr {$cap_y + 13.0}]
    cascode_rect m6 34.0 [expr {$cap_y + 14.0}] 43.95 [expr {$cap_y + 17.0}]

    # ports
    set cas_pad [expr {$above - 0.45}]
    foreach {name layer x1 y1 x2 y2} [list \
        g m6 0 53 2 57 \
        s m5 42.0 50.0 44.0 58.0 \
        vcas m6 42.0 $cas_pad 43.95 [expr {$cas_pad + 3.4}] \
        d m6 42.0 [expr {$cap_y + 14.0}] 43.95 [expr {$cap_y + 17.0}] \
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
