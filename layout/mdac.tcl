# Midrac MDAC layout

namespace eval draw {
    # Cell being drawn: names its device cells and its ::pin entries
    variable cell midrac_mdac
    # Unit MIM (cap_mim_m3_1, 9.85 um square): met3 plate half sizes, top-plate met4 span
    variable plate_x 5.855
    variable plate_y 5.125
    variable top_x0 -5.46
    variable top_x1 4.0
    variable top_y 4.73
    # Column pitch: a plate's met3 stays 1.34 um from the next unit's capm
    variable pitch_x 13.0
}

# Convert um to Magic internal units
proc draw::u {x} {
    return [expr {round($x * 200)}]
}

# Paint one rectangle (um)
proc draw::rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
        [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}

# Paint a rectangle of half sizes hx hy centred at x y, snapped as a whole so that it keeps its size
proc draw::centred {layer x y hx hy} {
    set cx [u $x]
    set cy [u $y]
    box [expr {$cx - [u $hx]}] [expr {$cy - [u $hy]}] [expr {$cx + [u $hx]}] [expr {$cy + [u $hy]}]
    paint $layer
}

# Draw a via with its two metal pads, centred at x y
proc draw::via {type x y {size 0.4} {margin 0.1}} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set half [expr {$size / 2 + $margin}]
    foreach layer [dict get $pads $type] {
        centred $layer $x $y $half $half
    }
    centred $type $x $y [expr {$size / 2}] [expr {$size / 2}]
}

# Generate a cell with the kit's device generator under the name given, leaving no instance of it
proc draw::prototype {name model args} {
    box 0 0 0 0
    magic::gencell sky130::$model prototype {*}$args
    set generated [instance list celldef prototype]
    select cell prototype
    delete
    cellname rename $generated $name
    return $name
}

# Place one square MIM (met3 plate centred at x y), its cell named after the instance
proc draw::unit {name x y {w 9.85}} {
    variable cell
    box [u [expr {$x - $w / 2 - 0.93}]] [u [expr {$y - $w / 2 - 0.2}]] \
        [u [expr {$x - $w / 2 - 0.93}]] [u [expr {$y - $w / 2 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    cellname rename [instance list celldef $name] ${cell}_$name
}

# Draw a pin, label it as a port and record it in ::pin under key (default: its name)
proc draw::pin {name layer x0 y0 x1 y1 {key ""}} {
    rect $layer $x0 $y0 $x1 $y1
    variable cell
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    set ::pin($cell,[expr {$key eq "" ? $name : $key}]) [list $x0 $y0 $x1 $y1 $layer]
}

# Draw the capacitor array: 2 x 6 units in a dummy ring, returns track ends
proc draw::array {x0 y0} {
    variable plate_x
    variable plate_y
    variable top_x0
    variable top_x1
    variable top_y
    variable pitch_x

    # Rows: bottom dummies, B, A, top dummies. Channels: six tracks or four tracks and a via row,
    # each kept 1.2 um off the plates (met3 1.34 um from an unrelated capm); the top-plate tracks
    # 1.8 um apart to cut their coupling
    set gap_side 9.0
    set gap_mid 10.2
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

    # Place the active units
    for {set i 0} {$i < 6} {incr i} {
        set x [lindex $cols [expr {$i + 1}]]
        unit X[lindex $row_a $i] $x $ya
        unit X[lindex $row_b $i] $x $yb
    }

    # Place the dummies, each top plate tied to its bottom plate's via strip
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

    # Run the bottom-plate tracks: unit i of a row on track i, so that no stub crosses a track
    set left [expr {$x0 - 1.8}]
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

    # Run the top-plate tracks between rows A and B (met4), with met3 jumpers under the nearer ones
    set level {TPP 1 YPP 2 YPN 3 TPN 4}
    set right [expr {[lindex $cols 7] + $plate_x + 1.0}]
    set top_tracks {}
    foreach net {TPP YPP YPN TPN} {
        set ty [expr {$ya - $plate_y - 2.4 - 1.8 * ([dict get $level $net] - 1)}]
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

# Half width of a generated MOS: strip pitch L + 0.29, widened to 0.48 between fingers at L 0.15
proc draw::half_width {l nf} {
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    return [expr {$nf * $pitch / 2 + 0.57}]
}

# Place one MOS with its S/D bars run to buses on side dir (-1 left, +1 right), the gate to the other.
# Nets: gate, the upper bar, the lower bar (the strip next to the ring); "ring" ties to the body ring.
proc draw::mos {name type l w nf cx cy dir gate up down} {
    variable busx
    variable taps
    set half_x [half_width $l $nf]
    set pitch [expr {($half_x - 0.57) * 2 / $nf}]
    set pmos [string match *pfet* $type]
    set gy [expr {$w / 2 + ($pmos ? 0.32 : 0.275)}]
    set ring [expr {$dir < 0 ? "viagl" : "viagr"}]
    box [u [expr {$cx - $half_x}]] [u $cy] [u [expr {$cx - $half_x}]] [u $cy]
    magic::gencell sky130::$type $name w $w l $l nf $nf $ring 100
    # Name the device cell after its instance: generated names can repeat within one run
    variable cell
    cellname rename [instance list celldef $name] ${cell}_$name
    select cell $name
    set bb [box values]
    move by [expr {[u $cx] - ([lindex $bb 0] + [lindex $bb 2]) / 2}] \
        [expr {[u $cy] - ([lindex $bb 1] + [lindex $bb 3]) / 2}]
    select clear

    # Gate: bars over the top and bottom contacts, joined beyond the last strip
    set first [expr {$cx - $nf * $pitch / 2}]
    set last [expr {$cx + $nf * $pitch / 2}]
    set gx [expr {$dir < 0 ? $last + 0.55 : $first - 0.55}]
    foreach s {1 -1} {
        set y [expr {$cy + $s * $gy}]
        rect metal1 $first [expr {$y - 0.115}] $last [expr {$y + 0.115}]
        rect metal1 [expr {$dir < 0 ? $last : $gx}] [expr {$y - 0.115}] [expr {$dir < 0 ? $gx : $first}] [expr {$y + 0.115}]
        via via1 $gx $y 0.26 0.06
    }
    rect metal2 [expr {$gx - 0.19}] [expr {$cy - $gy}] [expr {$gx + 0.19}] [expr {$cy + $gy}]
    bar $gx $cy $gate

    # Source and drain strips: vias, then one bar per bus net
    set near [expr {$dir < 0 ? 0 : $nf % 2}]
    set dy [expr {$w < 1.0 ? 0 : 0.3}]
    set nets [expr {$near == 0 ? [list $down $up] : [list $up $down]}]
    foreach parity {0 1} net $nets {
        set strips {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend strips [expr {$first + $k * $pitch}]
        }
        if {$net eq "ring"} {
            # Tie the near strip to the ring's met1, join the others on met2
            set y [expr {$cy - $dy}]
            set xr [expr {$cx + $dir * $half_x}]
            set xs [expr {$dir < 0 ? [lindex $strips 0] : [lindex $strips end]}]
            rect metal1 $xs [expr {$y - 0.1}] $xr [expr {$y + 0.1}]
            if {[llength $strips] > 1} {
                foreach x $strips { strip_via $x $y }
                rect metal2 [expr {[lindex $strips 0] - 0.2}] [expr {$y - 0.19}] \
                    [expr {[lindex $strips end] + 0.2}] [expr {$y + 0.19}]
            }
            continue
        }
        set y [expr {$cy + ($parity == $near ? -$dy : $dy)}]
        foreach x $strips { strip_via $x $y }
        set xfar [expr {$dir < 0 ? [lindex $strips end] : [lindex $strips 0]}]
        bar [expr {$xfar - $dir * 0.2}] $y $net
    }
    return [list [expr {$cx - $half_x}] [expr {$cx + $half_x}]]
}

# Via1 on a source/drain strip, no wider than the strip's pitch allows
proc draw::strip_via {x y} {
    centred metal1 $x $y 0.13 0.19
    centred metal2 $x $y 0.13 0.13
    centred via1 $x $y 0.13 0.13
}

# Run a met2 bar at y from x to the bus of net, with a via to the bus
proc draw::bar {x y net} {
    variable busx
    variable taps
    set xb [dict get $busx $net]
    rect metal2 $x [expr {$y - 0.19}] $xb [expr {$y + 0.19}]
    via via2 $xb $y 0.32 0.07
    dict lappend taps $net $y
}

# Draw a met3 bus at x over y0..y1
proc draw::bus {net y0 y1} {
    variable busx
    set x [dict get $busx $net]
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

# Draw every bus over its taps; a bus in pins runs on to a pin at the top or bottom edge
proc draw::buses {height pins} {
    variable busx
    variable taps
    foreach {net ys} $taps {
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        if {[dict exists $pins $net]} {
            set x [dict get $busx $net]
            set name [lindex [split $net @] 0]
            if {[dict get $pins $net] eq "top"} {
                set y1 $height
                pin $name metal3 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
            } else {
                set y0 0
                pin $name metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
            }
        }
        bus $net [expr {max($y0 - 0.2, 0)}] [expr {min($y1 + 0.2, $height)}]
    }
}

# Run a met4 link at y over the buses of nets, with a via3 on each
proc draw::link {y x0 x1 nets} {
    variable busx
    variable taps
    rect metal4 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    foreach net $nets {
        via via3 [dict get $busx $net] $y
        dict lappend taps $net $y
    }
}

# Stack a column of rows downwards from y, gap apart; each row is {height devices...}
proc draw::rows {y gap rows} {
    foreach row $rows {
        set h [lindex $row 0]
        set cy [expr {$y - $h / 2}]
        foreach d [lrange $row 1 end] {
            lassign $d name type l w nf x dir gate up down
            set half_x [half_width $l $nf]
            mos $name $type $l $w $nf [expr {$x - $dir * $half_x}] $cy $dir $gate $up $down
        }
        set y [expr {$y - $h - $gap}]
    }
    return $y
}

proc draw_midrac_mdac {} {
    namespace upvar draw busx busx taps taps
    set draw::cell midrac_mdac
    load midrac_mdac
    snap internal
    box -1000 -1000 100000 100000
    select area
    delete
    set taps {}
    set width 182.0
    set height 89.9

    # Bus columns (um): pfet gates, pfet column, signals, nfet column, nfet gates, array, top-plate side
    set busx {}
    set x 1.5
    foreach net {P3B P1IB P2DB@p P1B SLB SHB SNLB SNHB P2@p P2DN@p P2B@p P2DBN@p} {
        dict set busx $net $x
        set x [expr {$x + 1.0}]
    }
    set pright 23.5
    set x 25.0
    # Mirror the P and N nets about the column's middle, the references at its ends, where the
    # other nets' bars and links cross VREFP and VREFN alike
    foreach net {VREFP VINP BP OUTP B1AP B1BP P2DN P2D P2DBN P2DB B1BN B1AN OUTN BN VINN VREFN} {
        dict set busx $net $x
        set x [expr {$x + 1.0}]
    }
    set nleft 41.5
    set x 47.0
    # Put the delay chain's own nets first, so that the phase lines stay beyond Magic's 8 um
    # coupling halo of the N side's signal buses, as the pfet gates stay beyond the P side's
    foreach net {P2D@n P2DN@n P2DBN@n P3 P1I P1 SNL SNH SL SH P2@n P2B@n} {
        dict set busx $net $x
        set x [expr {$x + 1.0}]
    }
    # Give each pair one column: the P half's switches lie above the N half's, so that the two
    # segments of a column sit at one distance from every phase line
    set x 167.0
    foreach pair {{TPP TPN} {YPP YPN} VCMI {XP XN}} {
        foreach net $pair {
            dict set busx $net $x
        }
        set x [expr {$x + 1.0}]
    }
    set rleft 173.5
    dict set busx P1E 177.0
    dict set busx P2@r 178.0
    dict set busx P3@r 179.0

    # Capacitor array
    set info [draw::array 60.5 7.0]

    # Bottom-plate switches: TG pairs side by side, P side above the delay chain, N side below.
    # Rows 0.48 um apart: the pfet wells merge and the tap rings keep their 0.27 um spacing.
    set p sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8_lvt
    set ps sky130_fd_pr__pfet_01v8
    set ns sky130_fd_pr__nfet_01v8
    foreach s {P N} {
        set B [expr {$s eq "P" ? "BP" : "BN"}]
        set O [expr {$s eq "P" ? "OUTP" : "OUTN"}]
        set V [expr {$s eq "P" ? "VINP" : "VINN"}]
        set A1 B1A$s
        set B1 B1B$s
        # C1a/C1b reference switches: pfet to VREFP, nfet to VREFN, selects swapped on the N side
        set ra [expr {$s eq "P" ? {SLB SNL} : {SNLB SL}}]
        set rb [expr {$s eq "P" ? {SHB SNH} : {SNHB SH}}]
        set r [list \
            [list 4.08 [list XS3P$s $p 0.35 2.42 12 $pright 1 P3B $V $B] [list XS3N$s $n 0.15 2.0 6 $nleft -1 P3 $V $B]] \
            [list 4.06 [list XS1IP$s $p 0.35 2.4 10 $pright 1 P1IB $O $B] [list XS1IN$s $n 0.15 2.0 5 $nleft -1 P1I $O $B]] \
            [list 4.035 [list XS1AP$s $p 0.35 2.375 8 $pright 1 P1B $B $A1] [list XS1AN$s $n 0.15 2.0 4 $nleft -1 P1 $B $A1]] \
            [list 4.035 [list XS1BP$s $p 0.35 2.375 8 $pright 1 P1B $B $B1] [list XS1BN$s $n 0.15 2.0 4 $nleft -1 P1 $B $B1]] \
            [list 3.66 [list XRAP$s $p 0.35 2.0 4 $pright 1 [lindex $ra 0] $A1 VREFP] [list XRAN$s $ns 0.15 1.5 2 $nleft -1 [lindex $ra 1] $A1 VREFN]] \
            [list 3.66 [list XRBP$s $p 0.35 2.0 4 $pright 1 [lindex $rb 0] $B1 VREFP] [list XRBN$s $ns 0.15 1.5 2 $nleft -1 [lindex $rb 1] $B1 VREFN]] \
            [list 4.06 [list XS2P$s $p 0.35 2.4 10 $pright 1 P2DB@p $O $B] [list XS2N$s $n 0.15 2.0 5 $nleft -1 P2D@n $O $B]]]
        set rows_$s $r
    }
    set delay [list \
        [list 2.5 [list XDA1P $ps 0.5 0.84 1 $pright 1 P2@p P2DN ring] [list XDA1N $ns 0.5 0.42 1 $nleft -1 P2@n P2DN ring]] \
        [list 3.66 [list XDA2P $ps 0.15 2.0 1 $pright 1 P2DN@p P2D ring] [list XDA2N $ns 0.15 1.0 1 $nleft -1 P2DN@n P2D ring]] \
        [list 5.02 [list XDB1P $ps 0.5 3.36 1 $pright 1 P2B@p P2DBN ring] [list XDB1N $ns 0.5 1.68 1 $nleft -1 P2B@n P2DBN ring]] \
        [list 5.66 [list XDB2P $ps 0.15 4.0 2 $pright 1 P2DBN@p P2DB ring] [list XDB2N $ns 0.15 2.0 2 $nleft -1 P2DBN@n P2DB ring]]]
    set y [draw::rows 86.5 0.48 $rows_P]
    set y [draw::rows $y 0.48 $delay]
    set y [draw::rows $y 0.48 [lreverse $rows_N]]

    # Top-plate switches (lvt nfets), P side above N side, centred on the top-plate tracks so
    # that each pair's two segments mirror about one line
    set levels [lmap {net level} [dict get $info top_tracks] {set level}]
    set centre [expr {([tcl::mathfunc::min {*}$levels] + [tcl::mathfunc::max {*}$levels]) / 2}]
    set heights {3.6 3.6 3.1 3.6 3.1}
    set switch_top [expr {$centre + [tcl::mathop::+ {*}$heights] + 0.5}]
    set y $switch_top
    foreach s {P N} {
        set X X$s
        set T TP$s
        set Y YP$s
        set devices [list \
            [list XTXN$s $n 0.15 1.5 2 $rleft -1 P2@r $T $X] \
            [list XTCN$s $n 0.15 1.5 2 $rleft -1 P1E $T VCMI] \
            [list XYXN$s $n 0.15 1.0 2 $rleft -1 P1E $Y $X] \
            [list XYCN$s $n 0.15 1.5 2 $rleft -1 P2@r $Y VCMI] \
            [list XXCN$s $n 0.15 1.0 1 $rleft -1 P3@r $X VCMI]]
        set r [lmap h $heights d $devices {list $h $d}]
        if {$s eq "N"} { set r [lreverse $r] }
        set y [draw::rows $y 0 $r]
        set y [expr {$y - 1.0}]
    }
    set switch_bottom [expr {$y + 1.0}]

    # Tap-ring ties: pfet rings to VDD, nfet rings to VSS
    draw::rect metal1 [expr {$pright - 0.115}] 5.0 [expr {$pright + 0.115}] $height
    draw::rect metal1 [expr {$nleft - 0.115}] 0 [expr {$nleft + 0.115}] 86.0
    draw::rect metal1 [expr {$rleft - 0.115}] 0 [expr {$rleft + 0.115}] $switch_top

    # Bottom-plate tracks up to met4 beside the array, over to their buses
    set x0 59.0
    foreach {net y} [dict get $info tracks] {
        draw::via via3 $x0 $y
        draw::link $y [dict get $busx $net] $x0 [list $net]
    }
    foreach {net y} [dict get $info top_tracks] {
        draw::link $y [expr {[dict get $info right] - 0.5}] [dict get $busx $net] [list $net]
    }

    # Delay-chain links between the gate and signal buses
    set y 36.0
    foreach nets {{P2DN@p P2DN P2DN@n} {P2DBN@p P2DBN P2DBN@n} {P2D P2D@n} {P2DB@p P2DB} {P2@p P2@n} {P2B@p P2B@n}} {
        set xs [lmap net $nets {dict get $busx $net}]
        draw::link $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $nets
        set y [expr {$y + 1.2}]
    }

    # Links around the array: OUTP above it, OUTN below, X to the right edge, XP and XN
    # mirrored about the top-plate switches' middle. Both OUT links start at the signal column's
    # left end, so that each crosses its own side's reference and inputs. Each pin runs 1.8 um
    # in, so that its via stays 1 um off the outline.
    set edge [expr {$width - 1.5}]
    set out_x [dict get $busx VREFP]
    set x_mid [expr {($switch_top + $switch_bottom) / 2}]
    foreach {net y x0} [list OUTP 84.8 $out_x OUTN 4.0 $out_x XP [expr {$x_mid + 4.5}] [dict get $busx XP] \
                            XN [expr {$x_mid - 4.5}] [dict get $busx XN]] {
        draw::link $y $x0 $edge [list $net]
        draw::via via3 $edge $y
        draw::pin $net metal3 [expr {$width - 1.8}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    }

    # Run the phase buses that the links cross over the whole height, so that each crosses the
    # links of both halves. P3 and P2 of the top-plate switches leave at the top edge and join
    # their other buses at the level above, away from OUTP and OUTN.
    foreach net {P3 P1I P1 SNL SNH SL SH P2@n P2B@n P1E P2@r P3@r} {
        dict lappend taps $net 0.2 [expr {$height - 0.2}]
    }

    # Buses, run to their pins at the top or bottom edge
    draw::buses $height {VINP top BP top VREFP top P3B top P1IB top P1B top SLB top SHB top
        SNLB top SNHB top P3 top P1I top P1 top SNL top SNH top SL top SH top VCMI top P1E top
        VINN bottom BN bottom VREFN bottom P2@n bottom P2B@n bottom}
    foreach {net name} {P3@r P3 P2@r P2} {
        set x [dict get $busx $net]
        draw::pin $name metal3 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height $net
    }
    # P1EB drives nothing here (the early-phase switches are NMOS only)
    draw::pin P1EB metal3 175.2 [expr {$height - 1.0}] 175.8 $height

    # Dummy ring to VSS through the bottom dummy row
    draw::rect metal3 90.0 1.1 100.0 7.2
    draw::rect metal2 90.0 1.1 100.0 2.1
    draw::rect via2 90.2 1.3 99.8 1.9
    draw::rect via1 90.2 1.3 99.8 1.9

    # Supply straps
    draw::pin VSS metal1 0 0 $width 2.4
    draw::pin VDD metal1 0 [expr {$height - 2.4}] $width $height
    writeall force midrac_mdac {*}[cellname list children midrac_mdac]
    return $info
}
