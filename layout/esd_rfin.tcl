proc esd_rfin_paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# paint a ring of the given width whose outer edge is (x0 y0 x1 y1)
proc esd_rfin_frame {layer x0 y0 x1 y1 width} {
    esd_rfin_paint $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    esd_rfin_paint $layer $x0 [expr {$y1 - $width}] $x1 $y1
    esd_rfin_paint $layer $x0 $y0 [expr {$x0 + $width}] $y1
    esd_rfin_paint $layer [expr {$x1 - $width}] $y0 $x1 $y1
}

# move an instance so that its bounding box starts at (x, y)
proc esd_rfin_place {name x y} {
    select cell $name
    set bbox [box values]
    move e [format %.3fum [expr {$x - [lindex $bbox 0]}]]
    move n [format %.3fum [expr {$y - [lindex $bbox 1]}]]
    select clear
}

# generated diode array with its first island centred on (x, y); the tap grid is left
# without contacts and Metal1, which beside every rfin column cost about 0.3 fF an island
proc esd_rfin_array {device name x y nx ny} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w 0.48 l 0.48 nx $nx ny $ny doverlap 1 doports 0 \
        elc 0 erc 0 etc 0 ebc 0 full_metal 0 vias 1
    esd_rfin_place $name [expr {$x - 1.06}] [expr {$y - 1.06}]
}

# 1 um tap ring over the generator's outer ring; its Metal1 keeps to the outer 0.6 um
proc esd_rfin_ring {tap contact x y nx ny} {
    set x1 [expr {$x + ($nx - 1) * 1.2}]
    set y1 [expr {$y + ($ny - 1) * 1.2}]
    set outer [list [expr {$x - 1.45}] [expr {$y - 1.45}] [expr {$x1 + 1.45}] [expr {$y1 + 1.45}]]
    esd_rfin_frame $tap {*}$outer 1.0
    esd_rfin_frame metal1 {*}$outer 0.6
    esd_rfin_frame $contact [expr {$x - 1.35}] [expr {$y - 1.35}] [expr {$x1 + 1.35}] [expr {$y1 + 1.35}] 0.4
}

# n-well over a dpantenna array and its ring, and a substrate tap ring outside
proc esd_rfin_well {x y nx ny} {
    set x1 [expr {$x + ($nx - 1) * 1.2}]
    set y1 [expr {$y + ($ny - 1) * 1.2}]
    esd_rfin_paint nwell [expr {$x - 1.76}] [expr {$y - 1.76}] [expr {$x1 + 1.76}] [expr {$y1 + 1.76}]
    set outer [list [expr {$x - 3.26}] [expr {$y - 3.26}] [expr {$x1 + 3.26}] [expr {$y1 + 3.26}]]
    esd_rfin_frame psd {*}$outer 1.0
    esd_rfin_frame metal1 {*}$outer 1.0
    esd_rfin_frame psc [expr {$x - 3.16}] [expr {$y - 3.16}] [expr {$x1 + 3.16}] [expr {$y1 + 3.16}] 0.8
}

# Metal2 down each island column over the generator's via pads
proc esd_rfin_columns {x y nx ny} {
    set y0 [expr {$y - 0.215}]
    set y1 [expr {$y + ($ny - 1) * 1.2 + 0.215}]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + $i * 1.2}]
        esd_rfin_paint metal2 [expr {$xc - 0.17}] $y0 [expr {$xc + 0.17}] $y1
    }
}

# one via stack to TopMetal1 on the middle island of each column
proc esd_rfin_stacks {x y nx ny} {
    set ym [expr {$y + int($ny / 2) * 1.2}]
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + $i * 1.2}]
        foreach layer {metal2 metal3 metal4 metal5} {
            esd_rfin_paint $layer [expr {$xc - 0.31}] [expr {$ym - 0.42}] [expr {$xc + 0.31}] [expr {$ym + 0.42}]
        }
        foreach layer {via2 via3 via4} {
            esd_rfin_paint $layer [expr {$xc - 0.17}] [expr {$ym - 0.3}] [expr {$xc + 0.17}] [expr {$ym + 0.3}]
        }
        esd_rfin_paint via5 [expr {$xc - 0.31}] [expr {$ym - 0.31}] [expr {$xc + 0.31}] [expr {$ym + 0.31}]
    }
}

proc draw_esd_rfin {} {
    set pad_x 10.0
    set width [expr {$pad_x + 158.0}]

    load esd_rfin -silent

    # pad: the generator's square pad with TopMetal2 alone, then a tab for the TopVia2 drop;
    # neighbours keep 2 um from the edge, so the pad sits 10 um in (Pad.d1R)
    box values 0 0 0 0
    magic::gencell sg13g2::bondpad pad width 80 height 80 depth 1 shape square
    esd_rfin_place pad $pad_x 15
    set tab_x [expr {$pad_x + 80}]
    esd_rfin_paint metal7 $tab_x 50 [expr {$tab_x + 8}] 60
    esd_rfin_paint metal6 [expr {$tab_x + 0.5}] 50 [expr {$tab_x + 8}] 60
    esd_rfin_paint via6 [expr {$tab_x + 1}] 50.5 [expr {$tab_x + 7.5}] 59.5

    # ddn: 8 x 14 and 6 x 17 islands, each array in its own ptap ring; no point of
    # the uncontacted tap grid may lie more than 6 um from a contact (LU.d1)
    set ddn_x [expr {$tab_x + 12.8}]
    set ddn2_x [expr {$ddn_x + 7 * 1.2 + 2.9}]
    foreach {name x nx ny} [list ddn1 $ddn_x 8 14 ddn2 $ddn2_x 6 17] {
        set y [expr {55.0 - ($ny - 1) * 0.6}]
        esd_rfin_array dantenna $name $x $y $nx $ny
        esd_rfin_ring psd psc $x $y $nx $ny
        esd_rfin_columns $x $y $nx $ny
        esd_rfin_stacks $x $y $nx $ny
    }

    # dup, ds1 and ds2: 8 x 10 islands each in its own n-well (ds1's is the stack node);
    # neighbours share the ptap ring between them
    set row 49.6
    set dup_x [expr {$ddn2_x + 11.8}]
    set ds1_x [expr {$dup_x + 13.92}]
    set ds2_x [expr {$ds1_x + 13.92}]
    foreach {name x} [list dup $dup_x ds1 $ds1_x ds2 $ds2_x] {
        esd_rfin_array dpantenna $name $x $row 8 10
        esd_rfin_ring nsd nsc $x $row 8 10
        esd_rfin_well $x $row 8 10
        esd_rfin_columns $x $row 8 10
    }
    esd_rfin_stacks $dup_x $row 8 10
    esd_rfin_stacks $ds1_x $row 8 10

    # strap: 10 um wide from the pad over the rfin diodes, 4 um past them
    set strap_end [expr {$ds1_x + 9.2}]
    esd_rfin_paint metal6 [expr {$tab_x + 0.5}] 50 $strap_end 60
    esd_rfin_paint metal6 $strap_end 53 $width 57

    # ds2's anode columns run on up to the stack bus on ds1's ring
    for {set i 0} {$i < 8} {incr i} {
        set xc [expr {$ds2_x + $i * 1.2}]
        esd_rfin_paint metal2 [expr {$xc - 0.17}] [expr {$row + 10.8}] [expr {$xc + 0.17}] 61.9
    }
    esd_rfin_paint metal2 [expr {$ds1_x - 1.45}] 61.2 [expr {$ds2_x + 8.57}] 61.9
    esd_rfin_paint via1 [expr {$ds1_x - 1.35}] 61.35 [expr {$ds1_x + 9.75}] 61.75

    # ds2's well ties to its ptap ring
    esd_rfin_frame metal1 [expr {$ds2_x - 3.26}] [expr {$row - 3.26}] [expr {$ds2_x + 11.66}] [expr {$row + 14.06}] 2.41

    # rails
    esd_rfin_paint metal3 0 0 $width 10
    esd_rfin_paint metal3 0 100 $width 110

    # substrate ties under the vss rail
    esd_rfin_paint psd 2.2 1 [expr {$width - 2.2}] 3
    esd_rfin_paint metal1 2.2 1 [expr {$width - 2.2}] 3
    esd_rfin_paint psc 2.3 1.1 [expr {$width - 2.3}] 2.9
    esd_rfin_paint metal2 2.4 1.2 [expr {$width - 2.4}] 2.8
    esd_rfin_paint via1 2.4 1.2 [expr {$width - 2.4}] 2.8
    esd_rfin_paint via2 2.4 1.2 [expr {$width - 2.4}] 2.8

    # vss straps from the tap rings down to the rail
    set straps [list $ddn_x [expr {$ddn_x + 8.4}] 45.75 $ddn2_x [expr {$ddn2_x + 6.0}] 43.95]
    foreach x [list $dup_x $ds1_x $ds2_x] {
        lappend straps [expr {$x + 0.5}] [expr {$x + 7.9}] [expr {$row - 3.26}]
    }
    foreach {x0 x1 ring} $straps {
        esd_rfin_paint metal2 $x0 1 $x1 [expr {$ring + 0.6}]
        esd_rfin_paint via2 $x0 4 $x1 9
        esd_rfin_paint via1 $x0 [expr {$ring + 0.1}] $x1 [expr {$ring + 0.5}]
    }

    # vdd strap from dup's n-well ring up to the rail
    esd_rfin_paint metal2 [expr {$dup_x + 1}] 61.2 [expr {$dup_x + 7.4}] 109
    esd_rfin_paint via1 [expr {$dup_x + 1}] 61.35 [expr {$dup_x + 7.4}] 61.75
    esd_rfin_paint via2 [expr {$dup_x + 1}] 101 [expr {$dup_x + 7.4}] 109

    # ports
    foreach {name layer x0 y0 x1 y1} [list \
        rfin metal6 [expr {$width - 2}] 53 $width 57 \
        vdd metal3 0 100 $width 110 \
        vss metal3 0 0 $width 10 \
        stack metal1 [expr {$ds1_x - 1.4}] 52 [expr {$ds1_x - 0.9}] 58] {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        select clear
        select area label
        port make
        port class inout
    }

    select top cell
    file mkdir build/layout
    gds write build/layout/esd_rfin.gds
}
