# Midrac MDAC layout

namespace eval mdac {
    # Unit MIM (cap_mim_m3_1, 9.85 um square): met3 plate half sizes, top-plate met4 span
    variable plate_x 5.855
    variable plate_y 5.125
    variable top_x0 -5.46
    variable top_x1 4.0
    variable top_y 4.73
    variable pitch_x 13.0
}

# Convert um to Magic internal units
proc mdac::u {x} {
    return [expr {round($x * 200)}]
}

# Paint one rectangle (um)
proc mdac::rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
        [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

# Draw a via with its two metal pads, centred at x y
proc mdac::via {type x y {size 0.4}} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set half [expr {$size / 2 + 0.1}]
    foreach layer [dict get $pads $type] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place one generated device with its origin at x y (um)
proc mdac::device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    return [box values]
}

# Place one unit MIM centred at x y
proc mdac::unit {name x y} {
    variable plate_x
    variable plate_y
    box [u [expr {$x - $plate_x}]] [u [expr {$y - $plate_y}]] \
        [u [expr {$x - $plate_x}]] [u [expr {$y - $plate_y}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 9.85 l 9.85
}

# Label a port on the current box
proc mdac::port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    set ::pin(midrac_mdac,$name) [list $x0 $y0 $x1 $y1 $layer]
}

# Draw the capacitor array: 2 x 6 units in a dummy ring, returns track ends
proc mdac::array {x0 y0} {
    variable plate_x
    variable plate_y
    variable top_x0
    variable top_x1
    variable top_y
    variable pitch_x

    # Rows: bottom dummies, B, A, top dummies. Channels: six tracks or four tracks and a via row,
    # each kept 1.2 um off the plates (met3 1.34 um from an unrelated capm)
    set gap_side 9.0
    set gap_mid 8.4
    set yd0 [expr {$y0 + $plate_y}]
    set yb [expr {$yd0 + 2 * $plate_y + $gap_side}]
    set ya [expr {$yb + 2 * $plate_y + $gap_mid}]
    set yd3 [expr {$ya + 2 * $plate_y + $gap_side}]
    set rows [list $yd0 $yb $ya $yd3]
    for {set c 0} {$c < 8} {incr c} {
        lappend cols [expr {$x0 + $plate_x + $c * $pitch_x}]
    }

    # Common-centroid order: C2 and C3 point-symmetric pairs, C1a/C1b singles paired P with N
    set row_a {C2AP C3AP C1AP C1BP C3AN C2AN}
    set row_b {C2BN C3BN C1BN C1AN C3BP C2BP}
    set top_net {C1AP TPP C1BP TPP C2AP TPP C2BP TPP C3AP YPP C3BP YPP
                 C1AN TPN C1BN TPN C2AN TPN C2BN TPN C3AN YPN C3BN YPN}
    set bottom_net {C1AP B1AP C1BP B1BP C2AP BP C2BP BP C3AP OUTP C3BP OUTP
                    C1AN B1AN C1BN B1BN C2AN BN C2BN BN C3AN OUTN C3BN OUTN}

    # Units
    for {set i 0} {$i < 6} {incr i} {
        set x [lindex $cols [expr {$i + 1}]]
        unit X[lindex $row_a $i] $x $ya
        unit X[lindex $row_b $i] $x $yb
    }

    # Dummies: top plate met4 tied to the bottom plate's via strip
    set dummies {}
    for {set c 0} {$c < 8} {incr c} {
        lappend dummies [list $c 0] [list $c 3]
    }
    lappend dummies {0 1} {0 2} {7 1} {7 2}
    set n 0
    foreach d $dummies {
        lassign $d c r
        set x [lindex $cols $c]
        set y [lindex $rows $r]
        unit DUMMY[incr n] $x $y
        rect metal4 [expr {$x + $top_x0}] [expr {$y - $top_y}] [expr {$x + $plate_x - 0.02}] [expr {$y + $top_y}]
    }

    # Join the dummy ring: rows on met3, the left column on met4 over the tracks
    foreach r {0 3} {
        set y [lindex $rows $r]
        rect metal3 [lindex $cols 0] [expr {$y - $plate_y}] [lindex $cols 7] [expr {$y + $plate_y}]
    }
    set x7 [lindex $cols 7]
    rect metal3 [expr {$x7 - $plate_x}] [expr {$ya}] [expr {$x7 + $plate_x}] $yd3
    rect metal3 [expr {$x7 - $plate_x}] $yd0 [expr {$x7 + $plate_x}] $yb
    set x [lindex $cols 0]
    rect metal4 [expr {$x + $top_x0}] $yd0 [expr {$x + $plate_x - 0.02}] $yd3

    # Bottom-plate tracks: unit i of a row on track i, so that no stub crosses a track
    set left [expr {$x0 - 1.0}]
    set tracks {}
    for {set i 0} {$i < 6} {incr i} {
        set x [lindex $cols [expr {$i + 1}]]
        set ta [expr {$ya + $plate_y + 1.5 + 1.2 * $i}]
        set tb [expr {$yb - $plate_y - 1.5 - 1.2 * $i}]
        rect metal3 [expr {$x - 0.5}] [expr {$ya + $plate_y}] [expr {$x + 0.5}] [expr {$ta + 0.3}]
        rect metal3 $left [expr {$ta - 0.3}] [expr {$x + 0.5}] [expr {$ta + 0.3}]
        rect metal3 [expr {$x - 0.5}] [expr {$yb - $plate_y}] [expr {$x + 0.5}] [expr {$tb - 0.3}]
        rect metal3 $left [expr {$tb - 0.3}] [expr {$x + 0.5}] [expr {$tb + 0.3}]
        lappend tracks [dict get $bottom_net [lindex $row_a $i]] $ta
        lappend tracks [dict get $bottom_net [lindex $row_b $i]] $tb
    }

    # Top-plate tracks between rows A and B (met4), with met3 jumpers under the nearer tracks
    set level {TPP 1 YPP 2 YPN 3 TPN 4}
    set right [expr {[lindex $cols 7] + $plate_x + 1.0}]
    set top_tracks {}
    foreach net {TPP YPP YPN TPN} {
        set ty [expr {$ya - $plate_y - 2.4 - 1.2 * ([dict get $level $net] - 1)}]
        rect metal4 [expr {[lindex $cols 1] - 3.5}] [expr {$ty - 0.3}] $right [expr {$ty + 0.3}]
        lappend top_tracks $net $ty
    }
    for {set i 0} {$i < 6} {incr i} {
        set xc [expr {[lindex $cols [expr {$i + 1}]] + ($top_x0 + $top_x1) / 2}]
        # Offset the two rows' stubs so that their jumpers never share a column
        foreach row [list $row_a $row_b] yc [list $ya $yb] near {1 4} side {-1 1} {
            set x [expr {$xc + 2.0 * $side}]
            set net [dict get $top_net [lindex $row $i]]
            set ty [dict get $top_tracks $net]
            set edge [expr {$yc + $side * $top_y}]
            if {[dict get $level $net] == $near} {
                rect metal4 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] $ty
            } else {
                set vy [expr {$yc + $side * ($plate_y + 1.5)}]
                rect metal4 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] $vy
                via via3 $x $vy
                rect metal3 [expr {$x - 0.3}] $vy [expr {$x + 0.3}] $ty
                via via3 $x $ty
            }
        }
    }
    return [list tracks $tracks top_tracks $top_tracks right $right left $left \
        bbox [list $x0 $y0 [expr {$x7 + $plate_x}] [expr {$yd3 + $plate_y}]]]
}
