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

# contacts of a unit's three diffusion columns redrawn over bands along the finger: the two end
# columns (inner, shared with the neighbouring units) over the inner band, the centre one over
# the band of ROLE
proc cascode_contacts {cell bands role} {
    load $cell
    select clear
    box values -10um -10um 10um 10um
    select area ndiff
    set bottom [lindex [select bbox] 1]
    select clear
    foreach {centre name} [list -0.51 inner 0.0 $role 0.51 inner] {
        set left [expr {$centre - 0.08}]
        set right [expr {$centre + 0.08}]
        box values [format %.3fum [expr {$centre - 0.15}]] [format %.3fum [expr {$bottom + 0.06}]] \
            [format %.3fum [expr {$centre + 0.15}]] [format %.3fum [expr {$bottom + 9.94}]]
        erase ndc
        erase m1
        cascode_rect ndiff $left [expr {$bottom + 0.06}] $right [expr {$bottom + 9.94}]
        lassign [dict get $bands $name] low high
        cascode_rect ndc $left [expr {$bottom + $low}] $right [expr {$bottom + $high}]
        cascode_rect m1 [expr {$centre - 0.13}] [expr {$bottom + $low - 0.05}] \
            [expr {$centre + 0.13}] [expr {$bottom + $high + 0.05}]
    }
    load cascode
}

# via column from a contact strip's metal1 up to a bus on metal TOP
proc cascode_column {centre y1 y2 top} {
    for {set level 2} {$level < $top} {incr level} {
        cascode_rect m$level [expr {$centre - 0.15}] [expr {$y1 - 0.1}] [expr {$centre + 0.15}] [expr {$y2 + 0.1}]
    }
    for {set level 1} {$level < $top} {incr level} {
        cascode_rect via$level [expr {$centre - 0.1}] $y1 [expr {$centre + 0.1}] $y2
    }
}

proc draw_cascode {} {
    load cascode
    select top cell
    erase *

    # the widest fingers allowed, because every finger adds gate heads and their wiring to g;
    # g's buses run on metal3, which kept them a little lighter than metal2 or metal4
    set finger 10.0
    set gate_level 3

    # two-finger units in one row; m1's gate heads sit on both ends, m2's on the top end only
    set common [list w $finger l 0.13 nf 2 m 1 guard 0 gate_ring 0 conn_gates 0 viagate 0 doports 0 \
        diffcov 100 viasrc 0 viadrn 0]
    set gm_unit [cascode_generate gm_unit sg13_lv_nmos {*}$common topc 1 botc 1]
    set cas_unit [cascode_generate cas_unit sg13_lv_nmos {*}$common topc 1 botc 0]
    set dummy [cascode_generate dummy sg13_lv_nmos w $finger l 0.13 nf 1 m 1 guard 0 gate_ring 0 \
        conn_gates 0 viagate 0 viasrc 0 viadrn 0 doports 0 topc 1 botc 0]
    set cout [cascode_generate cout cap_cmim w 18 l 18 doports 0]

    # contact bands along the finger, from its bottom edge: inner only over a short stub at the
    # bottom, then source, then drain at the top, so that no two of the three nets run side by
    # side on metal1 and inner needs nothing above metal1. The partial contacts cost some
    # diffusion resistance, so the source band is the longest
    set bands [dict create inner {0.7 0.95} source {1.5 5.2} drain {7.5 9.5}]
    cascode_contacts $gm_unit $bands source
    cascode_contacts $cas_unit $bands drain

    set width 46.0
    set x0 8.0
    set pitch 1.02
    set units 30
    set y 50.0
    set top [expr {$y + $finger}]
    set x_end [expr {$x0 + ($units - 1) * $pitch + 1.32}]
    set heads [list [expr {$y - 0.22}] [expr {$top + 0.22}]]
    set cas_bus [expr {$top + 1.15}]
    set taps [list [expr {$y - 2.5}] [expr {$top + 2.5}]]
    set gate_spine {5.0 6.0}
    set vss_spine {42.0 43.5}
    set drain_riser {40.6 41.8}
    set source_bus [list [expr {$y + 2.1}] [expr {$y + 3.3}]]
    set drain_bus [list [expr {$y + 8.25}] [expr {$y + 8.75}]]

    # units share their end diffusion, the inner node
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {$x0 + $unit * $pitch}]
        set centre [expr {$x + 0.66}]
        if {$unit % 2 == 0} {
            cascode_place $gm_unit $x [expr {$y - 0.37}]
            cascode_column $centre [expr {[lindex $source_bus 0] + 0.1}] [expr {[lindex $source_bus 1] - 0.1}] 3
        } else {
            cascode_place $cas_unit $x [expr {$y - 0.18}]
            cascode_rect m1 [expr {$centre - 0.385}] [expr {$top + 0.09}] \
                [expr {$centre + 0.385}] [expr {$top + 0.35}]
            cascode_rect m1 [expr {$centre - 0.13}] [expr {$top + 0.22}] \
                [expr {$centre + 0.13}] $cas_bus
            cascode_column $centre [expr {[lindex $drain_bus 0] + 0.05}] [expr {[lindex $drain_bus 1] - 0.05}] 5
        }
    }

    # inner stubs joined by one metal1 bar across the bottom of the fingers
    lassign [dict get $bands inner] low high
    cascode_rect m1 [expr {$x0 + 0.02}] [expr {$y + $low - 0.05}] [expr {$x_end - 0.02}] [expr {$y + $high + 0.05}]

    # source bus on metal3 across the source band, widened past the row to the s pin
    cascode_rect m3 [expr {$x0 + 0.36}] [lindex $source_bus 0] 44.0 [lindex $source_bus 1]
    cascode_rect m3 [expr {$x_end + 0.3}] [expr {$y + 1.6}] 44.0 [expr {$y + 4.8}]

    # s stub on metal4 from the bus's left end to the left edge, where the band switch abuts;
    # it runs below the gate strap and crosses the lower gate head line only
    cascode_rect m4 0 44.0 9.6 45.5
    cascode_rect m4 8.4 44.0 9.6 [lindex $source_bus 1]
    cascode_rect via3 8.55 [expr {[lindex $source_bus 0] + 0.15}] 9.45 [expr {[lindex $source_bus 1] - 0.15}]

    # drain bus on metal5, only 0.5 um wide because its edges set most of what d still couples
    # to g and s; its few ohms do not matter in the drain
    cascode_rect m5 [expr {$x0 + 1.3}] [lindex $drain_bus 0] [lindex $drain_riser 1] [lindex $drain_bus 1]
    cascode_rect via4 [expr {[lindex $drain_riser 0] + 0.1}] [expr {[lindex $drain_bus 0] + 0.1}] \
        [expr {[lindex $drain_riser 1] - 0.1}] [expr {[lindex $drain_bus 1] - 0.1}]

    # cascode gate bus on metal1, out to the vcas pin on metal2
    cascode_rect m1 [expr {$x0 + 1.0}] [expr {$cas_bus - 0.15}] [expr {$x_end - 0.53}] [expr {$cas_bus + 0.15}]
    cascode_rect via1 [expr {$x_end - 0.78}] [expr {$cas_bus - 0.1}] [expr {$x_end - 0.58}] [expr {$cas_bus + 0.1}]
    cascode_rect m2 [expr {$x_end - 0.83}] [expr {$cas_bus - 0.15}] 44.0 [expr {$cas_bus + 0.15}]

    # dummies at the row ends, tied to both tap strips
    foreach x [list [expr {$x0 - 1.07}] [expr {$x_end + 0.26}]] {
        cascode_place $dummy $x [expr {$y - 0.18}]
        cascode_rect m1 $x [expr {[lindex $taps 0] - 0.2}] [expr {$x + 0.81}] [expr {[lindex $taps 1] + 0.2}]
    }

    # m1 gate heads: one bar per unit and line, stacked up to a bus on the gate level
    foreach head $heads {
        for {set unit 0} {$unit < $units} {incr unit 2} {
            set centre [expr {$x0 + $unit * $pitch + 0.66}]
            cascode_rect m1 [expr {$centre - 0.385}] [expr {$head - 0.13}] \
                [expr {$centre + 0.385}] [expr {$head + 0.13}]
            cascode_stack [expr {$centre - 0.1}] [expr {$head - 0.1}] \
                [expr {$centre + 0.1}] [expr {$head + 0.1}] 1 $gate_level
        }
        cascode_rect m$gate_level [lindex $gate_spine 0] [expr {$head - 0.15}] \
            [expr {$x_end - 0.3}] [expr {$head + 0.15}]
    }
    cascode_rect m$gate_level {*}[lindex $gate_spine 0] [expr {[lindex $heads 0] - 0.15}] \
        [lindex $gate_spine 1] [expr {[lindex $heads 1] + 0.15}]

    # gate: topmetal1 strap from the left edge down to the spine
    cascode_stack 4.6 53.5 6.4 56.5 $gate_level 6
    cascode_rect m6 0 53 7.0 57

    # substrate tap strips, and the vss spine from the lower one down to the rail
    foreach tap $taps {
        cascode_rect psd 6.5 [expr {$tap - 0.25}] [lindex $vss_spine 1] [expr {$tap + 0.25}]
        cascode_rect psc 6.65 [expr {$tap - 0.1}] [expr {[lindex $vss_spine 1] - 0.15}] [expr {$tap + 0.1}]
        cascode_rect m1 6.6 [expr {$tap - 0.2}] [lindex $vss_spine 1] [expr {$tap + 0.2}]
    }
    set tap [lindex $taps 0]
    cascode_rect via1 [expr {[lindex $vss_spine 0] + 0.1}] [expr {$tap - 0.1}] \
        [expr {[lindex $vss_spine 1] - 0.1}] [expr {$tap + 0.1}]
    cascode_rect m2 {*}[lindex $vss_spine 0] 1.0 [lindex $vss_spine 1] [expr {$tap + 0.2}]
    cascode_rect via2 [expr {[lindex $vss_spine 0] + 0.1}] 1.0 [expr {[lindex $vss_spine 1] - 0.1}] 9.0
    cascode_rect m3 0 0 $width 10

    # drain riser on metal4 at the right end, up to the output capacitor's top plate
    set cap_y [expr {[lindex $taps 1] + 3.0}]
    cascode_rect m4 {*}[lindex $drain_riser 0] [lindex $drain_bus 0] [lindex $drain_riser 1] [expr {$cap_y + 16.5}]
    cascode_stack [expr {[lindex $drain_riser 0] + 0.1}] [expr {$cap_y + 14.5}] \
        [expr {[lindex $drain_riser 1] - 0.1}] [expr {$cap_y + 16.5}] 4 6
    cascode_place $cout 16.0 $cap_y
    cascode_rect m5 35.2 [expr {$cap_y + 9.0}] 40.0 [expr {$cap_y + 13.0}]
    cascode_rect m6 34.0 [expr {$cap_y + 14.0}] 43.95 [expr {$cap_y + 17.0}]

    # vcas pad at the end of its line, out to the right edge where the bias abuts
    cascode_rect m2 42.0 [expr {$cas_bus - 0.75}] $width [expr {$cas_bus + 0.75}]

    # the upper gate head line runs on to the right edge, where rb's end in the bias meets it
    cascode_rect m$gate_level [expr {$x_end - 0.5}] [expr {[lindex $heads 1] - 0.32}] $width [expr {[lindex $heads 1] + 0.18}]

    # out climbs to topmetal2 and leaves at the right edge, clear of d's topmetal1
    cascode_rect m6 36.1 [expr {$cap_y + 5.5}] 40.0 [expr {$cap_y + 12.3}]
    cascode_rect via5 36.6 [expr {$cap_y + 9.5}] 39.4 [expr {$cap_y + 11.7}]
    cascode_rect via6 36.6 [expr {$cap_y + 6.0}] 39.5 [expr {$cap_y + 8.5}]
    cascode_rect m7 36.1 [expr {$cap_y + 4.5}] $width [expr {$cap_y + 10.5}]

    # ports, kept for the core's labels
    foreach {name layer x1 y1 x2 y2} [list \
        g metal6 0 53 2 57 \
        s metal3 42.0 [expr {$y + 1.6}] 44.0 [expr {$y + 4.8}] \
        vcas metal2 42.0 [expr {$cas_bus - 0.75}] 44.0 [expr {$cas_bus + 0.75}] \
        d metal6 42.0 [expr {$cap_y + 14.0}] 43.95 [expr {$cap_y + 17.0}] \
        out metal5 36.0 [expr {$cap_y + 9.0}] 40.0 [expr {$cap_y + 13.0}] \
        vss metal3 0 0 $width 10] {
        cascode_rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
        set ::cell_ports(cascode,$name) [list $layer $x1 $y1 $x2 $y2]
    }
}
