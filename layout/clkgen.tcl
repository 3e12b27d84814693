# Midrac clock generator layout

# Drawing helpers of the blocks (layout/mdac.tcl)
source [file join [file dirname [file normalize [info script]]] mdac.tcl]

namespace eval clkgen {
    # Device models
    variable p sky130_fd_pr__pfet_01v8
    variable n sky130_fd_pr__nfet_01v8
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable nlvt sky130_fd_pr__nfet_01v8_lvt

    # Met2 tracks: a gate 0.8 um over its near strips (less coupling from output to input), far
    # strips 0.6 um under them, rows' tracks 0.7 um apart; met3 buses 1 um apart; met4 links 1.2
    variable gate_gap 0.8
    variable far_gap 0.6
    variable row_gap 0.7
    variable bus_pitch 1.0
    variable link_pitch 1.2

    # Prototype device cells by model, finger width, length and fingers
    variable proto

    # Per stack: placed devices, extra taps, bus columns and x, bus ends
    variable stacks
    # Rows being collected by the gate procedures
    variable rows
    # Links placed so far: {net y first last}; buses drawn: {net x y0 y1}
    variable links
    variable drawn
}

interp alias {} clkgen::u {} draw::u
interp alias {} clkgen::rect {} draw::rect
interp alias {} clkgen::via {} draw::via

# Generate a device cell once and measure its diffusion and tap ring (um, cell coordinates).
# The ring carries met1 on its far side, away from the buses: left for pfets, right for nfets.
# One finger has its gate contact on top only, so that its far strip can reach below it.
proc clkgen::proto {model w l nf} {
    variable proto
    set key $model/$w/$l/$nf
    if {[info exists proto($key)]} {
        return $proto($key)
    }
    set pmos [string match *pfet* $model]
    set ring [expr {$pmos ? "viagl" : "viagr"}]
    set botc [expr {$nf == 1 ? 0 : 1}]
    set name [draw::prototype midrac_clkgen_dev[array size proto] $model w $w l $l nf $nf $ring 100 \
        topc 1 botc $botc]

    # Measure diffusion and ring in the cell's own coordinates
    load $name
    set scale 0.005
    foreach {what layer} [list diff [expr {$pmos ? "pdiff" : "ndiff"}] \
                               tap [expr {$pmos ? "nsubdiff" : "psubdiff"}]] {
        select clear
        box -100000 -100000 100000 100000
        select area $layer
        set $what [lmap v [select bbox] {expr {$v * $scale}}]
    }
    select clear
    load midrac_clkgen
    lassign $diff dx0 dy0 dx1 dy1
    lassign $tap tx0 ty0 tx1 ty1
    set proto($key) [dict create cell $name pmos $pmos \
        dcx [expr {($dx0 + $dx1) / 2}] dcy [expr {($dy0 + $dy1) / 2}] \
        below [expr {($dy0 + $dy1) / 2 - $ty0}] above [expr {$ty1 - ($dy0 + $dy1) / 2}] \
        half [expr {($tx1 - $tx0) / 2}]]
    return $proto($key)
}

# One device: name, model, finger width, length, fingers, gate, near net, far net ("ring": body)
proc clkgen::dev {name model w l nf gate near far} {
    return [list $name $model $w $l $nf $gate $near $far]
}

# Vertical geometry of a device whose near strips sit on track tr: diffusion centre, gate contact,
# lowest and highest metal of its own, ring bottom and top (um)
proc clkgen::vgeom {d tr} {
    variable far_gap
    lassign $d name model w l nf gate near far
    set pr [proto $model $w $l $nf]
    set pmos [dict get $pr pmos]
    set cy [expr {$tr - ($w >= 1 ? 0.3 : 0)}]
    set off [expr {$pmos ? 0.32 : 0.275}]
    set yc [expr {$cy + $w / 2 + $off}]
    set lo [expr {$cy - $w / 2}]
    if {$nf > 1} {
        set lo [expr {$cy - $w / 2 - $off - 0.115}]
    } elseif {$far ne "ring" && $w < 1} {
        set lo [expr {$tr - $far_gap - 0.19}]
    }
    return [dict create cy $cy yc $yc lo $lo \
        rlo [expr {$cy - [dict get $pr below]}] rhi [expr {$cy + [dict get $pr above]}]]
}

# Does a device put a bar on the track below its near strips?
proc clkgen::uses_far_track {d} {
    lassign $d name model w l nf gate near far
    return [expr {$far ne "ring" || $nf > 1}]
}

# Queue a row: a pfet (left column, bars to the right) and an nfet (right column, bars to the
# left), either may be empty. Two devices share a row only where their bars carry the same nets.
proc clkgen::row {pdev ndev} {
    variable rows
    lappend rows [list $pdev $ndev]
}

# Gates, as in the schematic's gate cells; widths are totals, split into nf fingers
proc clkgen::inv {name a y wn wp {l 0.15} {nfn 1} {nfp 1} {lvt 0}} {
    variable p
    variable n
    variable plvt
    variable nlvt
    set pm [expr {$lvt ? $plvt : $p}]
    set nm [expr {$lvt ? $nlvt : $n}]
    set lp [expr {$lvt ? 0.35 : $l}]
    row [dev ${name}_MP $pm [expr {double($wp) / $nfp}] $lp $nfp $a $y ring] \
        [dev ${name}_MN $nm [expr {double($wn) / $nfn}] $l $nfn $a $y ring]
}

proc clkgen::nand2 {name a b y wn wp} {
    variable p
    variable n
    set ns ${name}/NS
    row [dev ${name}_MPA $p $wp 0.15 1 $a $y ring] [dev ${name}_MNA $n $wn 0.15 1 $a $y $ns]
    row [dev ${name}_MPB $p $wp 0.15 1 $b $y ring] {}
    row {} [dev ${name}_MNB $n $wn 0.15 1 $b $ns ring]
}

proc clkgen::nor2 {name a b y wn wp} {
    variable p
    variable n
    set ps ${name}/PS
    row [dev ${name}_MPA $p $wp 0.15 1 $a $y $ps] [dev ${name}_MNA $n $wn 0.15 1 $a $y ring]
    row [dev ${name}_MPB $p $wp 0.15 1 $b $ps ring] {}
    row {} [dev ${name}_MNB $n $wn 0.15 1 $b $y ring]
}

# Stack the queued rows upwards from y0 in stack name: place each row as low as its two columns
# allow. Rings of one column stay 0.4 um apart: their contacts would collide where they overlap,
# and their implants need 0.38 um.
proc clkgen::place_rows {name y0} {
    variable rows
    variable stacks
    variable gate_gap
    variable far_gap
    variable row_gap
    set top {p {rhi "" mhi ""} n {rhi "" mhi ""}}
    set last_track [expr {$y0 - $row_gap}]
    set placed {}
    foreach r $rows {
        lassign $r pdev ndev
        # Lowest near track that every constraint allows
        set far 0
        foreach d [list $pdev $ndev] {
            if {[llength $d] && [uses_far_track $d]} {
                set far 1
            }
        }
        set tr [expr {$last_track + $row_gap + ($far ? $far_gap : 0)}]
        foreach side {p n} d [list $pdev $ndev] {
            if {![llength $d]} continue
            set g [vgeom $d 0]
            set rhi [dict get $top $side rhi]
            set mhi [dict get $top $side mhi]
            if {$rhi ne ""} {
                set tr [expr {max($tr, $rhi + 0.4 - [dict get $g rlo], $mhi + 0.14 - [dict get $g lo])}]
            } else {
                set tr [expr {max($tr, $y0 - [dict get $g rlo])}]
            }
        }
        set tr [expr {ceil($tr * 200 - 1e-6) / 200.0}]

        # Gate track above the near track and every gate contact of the row
        set tg [expr {$tr + $gate_gap}]
        foreach d [list $pdev $ndev] {
            if {[llength $d]} {
                set tg [expr {max($tg, [dict get [vgeom $d $tr] yc])}]
            }
        }
        set tg [expr {ceil($tg * 200 - 1e-6) / 200.0}]
        foreach side {p n} d [list $pdev $ndev] {
            if {![llength $d]} continue
            set g [vgeom $d $tr]
            dict set top $side rhi [dict get $g rhi]
            dict set top $side mhi [expr {$tg + 0.19}]
            lappend placed [list $side $d $tr $tg]
        }
        set last_track $tg
    }
    set rows {}
    set ys [list [dict get $top p rhi] [dict get $top n rhi]]
    set ytop [tcl::mathfunc::max {*}[lmap v $ys {expr {$v eq "" ? $y0 : $v}}]]
    dict set stacks $name placed $placed
    dict set stacks $name y0 $y0
    dict set stacks $name ytop $ytop
    return $ytop
}

# The nets a placed device puts on its tracks: {net y}
proc clkgen::device_taps {d tr tg} {
    variable far_gap
    lassign $d name model w l nf gate near far
    set taps [list $gate $tg $near $tr]
    if {$far ne "ring"} {
        lappend taps $far [expr {$tr - $far_gap}]
    }
    return $taps
}

# Collect every net's taps in a stack, and any extra ones (links, pins)
proc clkgen::stack_taps {name} {
    variable stacks
    set taps {}
    foreach item [dict get $stacks $name placed] {
        lassign $item side d tr tg
        foreach {net y} [device_taps $d $tr $tg] {
            dict lappend taps $net $y
        }
    }
    if {[dict exists $stacks $name extra]} {
        foreach {net y} [dict get $stacks $name extra] {
            dict lappend taps $net $y
        }
    }
    return $taps
}

# Add a tap to a stack's net (a link or a pin)
proc clkgen::extra {name net y} {
    variable stacks
    set taps {}
    if {[dict exists $stacks $name extra]} {
        set taps [dict get $stacks $name extra]
    }
    dict set stacks $name extra [concat $taps [list $net $y]]
}

# Give each net of a stack a bus column: the first column free over its span, 1.2 um margin
proc clkgen::columns {name} {
    variable stacks
    set spans {}
    dict for {net ys} [stack_taps $name] {
        lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set column {}
    foreach s $spans {
        lassign $s net y0 y1
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $y0 - 1.2} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $y1
        } else {
            lset ends $k $y1
        }
        dict set column $net $k
    }
    dict set stacks $name column $column
    dict set stacks $name ncolumns [llength $ends]
    return [llength $ends]
}

# Width of a stack's columns: widest pfet ring, widest nfet ring
proc clkgen::column_widths {name} {
    variable stacks
    set wp 0
    set wn 0
    foreach item [dict get $stacks $name placed] {
        lassign $item side d
        lassign $d dn model w l nf
        set half [dict get [proto $model $w $l $nf] half]
        if {$side eq "p"} {
            set wp [expr {max($wp, 2 * $half)}]
        } else {
            set wn [expr {max($wn, 2 * $half)}]
        }
    }
    return [list $wp $wn]
}

# Place a stack's x: pfet ring edge at x0, then the buses, then the nfets. Returns the right edge.
proc clkgen::place_x {name x0} {
    variable stacks
    variable bus_pitch
    lassign [column_widths $name] wp wn
    set k [dict get $stacks $name ncolumns]
    set first [expr {$x0 + $wp + 0.9}]
    set last [expr {$first + ($k - 1) * $bus_pitch}]
    set x1 [expr {$last + 0.9 + $wn}]
    set busx {}
    dict for {net c} [dict get $stacks $name column] {
        dict set busx $net [expr {$first + $c * $bus_pitch}]
    }
    dict set stacks $name busx $busx
    dict set stacks $name x0 $x0
    dict set stacks $name x1 $x1
    dict set stacks $name wp $wp
    dict set stacks $name wn $wn
    return $x1
}

# A net's bus x in a stack
proc clkgen::busx {name net} {
    variable stacks
    return [dict get $stacks $name busx $net]
}

# Via1 on a source/drain strip
proc clkgen::strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Run a met2 bar at y from x to a bus, with its via2 there
proc clkgen::bar {x y xb} {
    set x [expr {$x + ($xb > $x ? -0.2 : 0.2)}]
    rect metal2 $x [expr {$y - 0.19}] $xb [expr {$y + 0.19}]
    via via2 $xb $y 0.32 0.07
}

# Draw one device of a stack: the cell, its gate, strips and bars to the buses.
# dir is the bus side: +1 (pfet, buses to the right) or -1 (nfet, buses to the left).
proc clkgen::draw_device {name side d tr tg} {
    variable stacks
    variable far_gap
    lassign $d dn model w l nf gate near far
    set pr [proto $model $w $l $nf]
    set dir [expr {$side eq "p" ? 1 : -1}]
    set half [dict get $pr half]
    set edge [dict get $stacks $name [expr {$side eq "p" ? "x0" : "x1"}]]
    # Ring centreline on the far side sits on the column's spine, 0.085 um inside its edge
    set cx [expr {$edge + $dir * $half}]
    set g [vgeom $d $tr]
    set cy [dict get $g cy]
    set yc [dict get $g yc]

    # Place the cell with its diffusion centred at cx cy
    box [u [expr {$cx - [dict get $pr dcx]}]] [u [expr {$cy - [dict get $pr dcy]}]] \
        [u [expr {$cx - [dict get $pr dcx]}]] [u [expr {$cy - [dict get $pr dcy]}]]
    getcell [dict get $pr cell] child 0 0
    identify $dn

    # Strips: 0 on the far side, nf next to the buses
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + $dir * ($k - $nf / 2.0) * $pitch}]
    }
    set xnear [lindex $xs end]
    set gx [expr {$xnear + $dir * 0.55}]
    set xring [expr {$cx - $dir * ($nf * $pitch / 2 + 0.57)}]
    set pmos [dict get $pr pmos]
    set off [expr {$pmos ? 0.32 : 0.275}]

    # Gate: contact bars out to gx, up to the exit via on the gate track
    if {$nf == 1} {
        rect metal1 $cx [expr {$yc - 0.115}] $gx [expr {$yc + 0.115}]
        set glo [expr {$yc - 0.115}]
    } else {
        set yb [expr {$cy - $w / 2 - $off}]
        foreach y [list $yc $yb] {
            rect metal1 [lindex $xs 0] [expr {$y - 0.115}] $gx [expr {$y + 0.115}]
        }
        set glo [expr {$yb - 0.115}]
    }
    rect metal1 [expr {$gx - 0.19}] $glo [expr {$gx + 0.19}] $tg
    via via1 $gx $tg 0.26 0.06
    bar $gx $tg [busx $name $gate]

    # Near strips on the near track, run to their bus
    set tf [expr {$tr - $far_gap}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        strip_via [lindex $xs $k] $tr
    }
    bar [lindex $xs 1] $tr [busx $name $near]

    # Far strips: tied to the ring, or (one finger) run to their bus on the track below
    if {$far eq "ring"} {
        set x0 [lindex $xs 0]
        if {$nf == 1} {
            rect metal1 $x0 [expr {$cy - 0.1}] $xring [expr {$cy + 0.1}]
        } else {
            rect metal1 $x0 [expr {$tf - 0.1}] $xring [expr {$tf + 0.1}]
            set evens {}
            for {set k 0} {$k <= $nf} {incr k 2} {
                strip_via [lindex $xs $k] $tf
                lappend evens [lindex $xs $k]
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$evens] - 0.13}] [expr {$tf - 0.19}] \
                [expr {[tcl::mathfunc::max {*}$evens] + 0.13}] [expr {$tf + 0.19}]
        }
    } else {
        set x0 [lindex $xs 0]
        if {$w < 1} {
            rect metal1 [expr {$x0 - 0.115}] [expr {$tf - 0.19}] \
                [expr {$x0 + 0.115}] [expr {$cy - $w / 2 + 0.01}]
        }
        strip_via $x0 $tf
        bar $x0 $tf [busx $name $far]
    }
}

# Draw a stack: its devices, the spines along their rings and one nwell over its pfets
proc clkgen::draw_stack {name} {
    variable stacks
    set x0 [dict get $stacks $name x0]
    set x1 [dict get $stacks $name x1]
    set wp [dict get $stacks $name wp]
    set wn [dict get $stacks $name wn]
    set ext {p {} n {}}
    foreach item [dict get $stacks $name placed] {
        lassign $item side d tr tg
        draw_device $name $side $d $tr $tg
        set g [vgeom $d $tr]
        dict lappend ext $side [dict get $g rlo] [dict get $g rhi]
    }

    # Spines on the rings' far sides; one nwell over the pfet column
    foreach side {p n} x [list [expr {$x0 + 0.085}] [expr {$x1 - 0.085}]] {
        set ys [dict get $ext $side]
        if {[llength $ys]} {
            rect metal1 [expr {$x - 0.115}] [tcl::mathfunc::min {*}$ys] \
                [expr {$x + 0.115}] [tcl::mathfunc::max {*}$ys]
        }
    }
    set ys [dict get $ext p]
    if {[llength $ys]} {
        rect nwell [expr {$x0 - 0.18}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] \
            [expr {$x0 + $wp + 0.18}] [expr {[tcl::mathfunc::max {*}$ys] + 0.18}]
    }
    dict set stacks $name ext $ext
}

# Draw every bus of a stack over its taps and on to its ends at the edges
proc clkgen::draw_buses {name} {
    variable stacks
    set ends [expr {[dict exists $stacks $name ends] ? [dict get $stacks $name ends] : {}}]
    foreach {net ys} [stack_taps $name] {
        set x [busx $name $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.23}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.23}]
        if {[dict exists $ends $net]} {
            set y0 [tcl::mathfunc::min $y0 {*}[dict get $ends $net]]
            set y1 [tcl::mathfunc::max $y1 {*}[dict get $ends $net]]
        }
        rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
        variable drawn
        lappend drawn [list $net $x $y0 $y1]
    }
}

# Stop on two buses of different nets that touch or come closer than met3's spacing
proc clkgen::check_buses {} {
    variable drawn
    set n [llength $drawn]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $drawn $i] net x y0 y1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $drawn $j] net2 x2 a0 a1
            if {$net ne $net2 && abs($x - $x2) < 0.9 && $a0 < $y1 + 0.3 && $y0 < $a1 + 0.3} {
                error "buses $net and $net2 meet at x $x, y $y0..$y1 and $a0..$a1"
            }
        }
    }
}

# A stack's bus ends beyond its taps
proc clkgen::bus_ends {name net} {
    variable stacks
    if {[dict exists $stacks $name ends $net]} {
        return [dict get $stacks $name ends $net]
    }
    return {}
}

# Run a stack's bus on to y (the cell's edge, or a via to a strap)
proc clkgen::bus_end {name net y} {
    variable stacks
    dict set stacks $name ends $net [concat [bus_ends $name $net] $y]
}

# Line driver, as midrac_clkgen_drv: N to P through three stages, to PB through two, each
# output's last stage sized for its own line. Stage widths as in the schematic; each device
# folded into fingers of at most 2.8 um.
proc clkgen::driver {name in p pb wn3 wp3 wnb wpb {kj 6.5}} {
    set wn3 [expr {double($wn3)}]
    set wp3 [expr {double($wp3)}]
    set wnb [expr {double($wnb)}]
    set wpb [expr {double($wpb)}]
    set stages [list \
        XJ2 $name/B1 $pb $wnb $wpb \
        XI3 $name/A2 $p $wn3 $wp3 \
        XJ1 $in $name/B1 [expr {max($wnb / $kj, 0.42)}] [expr {max($wpb / $kj, 0.42)}] \
        XI2 $name/A1 $name/A2 [expr {max($wn3 / 3.3, 0.42)}] [expr {max($wp3 / 3.3, 0.42)}] \
        XI1 $in $name/A1 [expr {max($wn3 / 11, 0.42)}] [expr {max($wp3 / 11, 0.42)}]]
    foreach {stage a y wn wp} $stages {
        inv ${name}_$stage $a $y [finger $wn] [finger $wp] 0.15 [fingers $wn] [fingers $wp]
    }
}

# Fingers of a folded device, and its total width with fingers on the generator's 10 nm grid
proc clkgen::fingers {w} {
    set nf [expr {max(1, int(ceil($w / 2.8 - 1e-9)))}]
    return [expr {double($w) / $nf < 1 ? 1 : $nf}]
}
proc clkgen::finger {w} {
    set nf [fingers $w]
    return [expr {$nf * round(double($w) / $nf * 100) / 100.0}]
}

# Choose a met4 link's y between stacks first..last (indices), near the wanted y
proc clkgen::link_y {net y first last} {
    variable links
    variable link_pitch
    # Step away from the wanted y until no link over the same stacks is within a pitch
    set step 0
    while 1 {
        set k [expr {($step + 1) / 2 * ($step % 2 ? 1 : -1)}]
        set yy [expr {$y + $k * $link_pitch}]
        set free 1
        foreach l $links {
            lassign $l n2 y2 f2 l2
            if {$f2 <= $last && $first <= $l2 && abs($y2 - $yy) < $link_pitch - 1e-6} {
                set free 0
            }
        }
        if {$free} break
        incr step
    }
    lappend links [list $net $yy $first $last]
    return $yy
}

# Draw a met4 link at y from x0 to x1 with a via3 at each x in xs
proc clkgen::link {y x0 x1 xs} {
    rect metal4 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    foreach x $xs {
        via via3 $x $y
    }
}

# Draw a via stack from met1 to met4 at x y
proc clkgen::via_stack {x y} {
    via via1 $x $y 0.26 0.06
    via via2 $x $y 0.32 0.07
    via via3 $x $y
}

# Label a port on a met3 bus end at an edge
proc clkgen::pin {name x y0 y1} {
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    label $name FreeSans 0.5 0 0 0 c metal3
    port make
}

proc clkgen::draw {} {
    variable rows
    variable stacks
    variable links
    variable drawn
    variable p
    variable n
    variable proto
    array unset proto
    set rows {}
    set stacks {}
    set links {}
    set drawn {}
    set draw::cell midrac_clkgen
    load midrac_clkgen
    snap internal
    box -1000000 -1000000 1000000 1000000
    select area
    delete

    # Each phase-line driver stands at the bottom of the stack that holds its gate, over its pins:
    # P3 and P1I, then P1E and P1C, then P1 and P2 in two stacks of their own, drawn alike, so
    # that P1 and P2 leave on equal tracks. Rows go bottom to top.

    # Stack S1: the gated lines P3 and P1I and their gates
    driver XDR3 N3 P3 P3B 6.0 16.4 5.0 18.5
    driver XDRI NI P1I P1IB 3.1 9.7 3.1 9.7
    nand2 XG3 X1L FIRSTL N3 1.2 1.2
    nand2 XGI X1L FIRSTLB NI 1.2 1.2
    set rows_S1 $rows
    set rows {}

    # Stack S2: the early and strobe lines P1E and P1C and their gates
    driver XDRE NE P1E P1EB 3.7 11.6 3.7 11.6
    driver XDRC NC P1C P1CB 3.9 13.6 1.9 5.9
    nand2 XGC X1E C NC 1.2 1.2
    nand2 XGE2 X1E VDD NE 1.2 1.2
    set rows_S2 $rows
    set rows {}

    # Stack S3: P1 and its gate, the feedback from P1 right over its driver, X1L and X1E for
    # every phase-1 line, the tail delay
    driver XDR1 N1 P1 P1B 7.7 24.2 11.5 41
    inv XF1A P1 F1A 0.42 0.84 0.2
    inv XF1B F1A P1D 0.84 1.68
    nand2 XG1 X1L VDD N1 2 2
    nand2 XGL X1B X1D X1L 2.4 2.4
    inv XT2 T1 X1D 0.42 0.84 0.3
    inv XT1 X1B T1 0.42 0.84
    nand2 XGE X1B VDD X1E 2.4 2.4
    inv XX1B X1 X1B 1.68 3.36
    set rows_S3 $rows
    set rows {}

    # Stack S4: P2 and its gate, the NOR fed back from P2 right over its driver, the phase-2 NOR,
    # and the FIRST_L latch on P2 and P2B, FIRST in at the top
    driver XDR2 N2 P2 P2B 8.7 30.8 7.7 26.8
    inv XY2B Y2 N2 1.26 2.52
    nor2 XN1 CDB P2 X1 0.6 2.4
    nor2 XN2 CD P1D Y2 0.42 1.68
    inv XLI3 FIRSTL FIRSTLB 0.42 0.84
    inv XLI2 LSB FIRSTL 0.42 0.84
    row {} [dev XLKN1 $n 0.42 0.3 1 LSB LKN ring]
    row {} [dev XLKN2 $n 0.42 0.15 1 P2B LS LKN]
    row [dev XLKP1 $p 0.42 0.3 1 LSB LKP ring] {}
    row [dev XLKP2 $p 0.42 0.15 1 P2 LS LKP] {}
    inv XLI1 LS LSB 0.42 0.84
    row {} [dev XLTN $n 0.42 0.15 1 P2 LS FIRST]
    row [dev XLTP $p 0.42 0.15 1 P2B LS FIRST] {}
    set rows_S4 $rows
    set rows {}

    # Stack A: delay-line detectors and buffers low, beside the resistors' ends; the CLK buffer
    # and CLKO at the top, under their pins
    inv XD1 RC1 DB 0.42 1 0.15 1 1 1
    inv XD1B DB DBB 0.42 0.84
    inv XD1C DBB DC 1 2.5
    inv XD2C D2OB CDB 1 2.5
    inv XD3 CDB CD 0.84 1.68
    inv XD2B D2O D2OB 0.42 0.84
    inv XD2 RC2 D2O 0.42 1 0.15 1 1 1
    inv XD0 C DA 1 2.5
    inv XIB2 CB C 1.5 3.6
    inv XIB1 CLK CB 0.6 1.5
    inv XO1 C CO1 0.5 1.2
    inv XO2 CO1 CLKO 1 2.5
    set rows_A $rows
    set rows {}

    # Place the rows over the VSS strap
    set order {S1 S2 S3 S4 A}
    set index {S1 1 S2 2 S3 3 S4 4 A 5}
    set y0 3.0
    set top $y0
    foreach s $order {
        set rows [set rows_$s]
        set top [expr {max($top, [place_rows $s $y0])}]
    }

    # Delay line right of stack A: two resistors standing on the VSS strap, their ends joined on
    # met4 to stack A; the capacitors at the right edge, C1 at the RC1 end (low), C2 at the RC2
    # end (high). Each end's via sits at its own height along the end's contact.
    set rl 17
    set half [expr {$rl / 2.0}]
    set rcy [expr {2.4 + $half + 2.55}]
    set rc_links [list RC1 [expr {$rcy - $half - 1.7}] DC [expr {$rcy - $half - 0.45}] \
                       DA [expr {$rcy + $half + 0.45}] RC2 [expr {$rcy + $half + 1.7}]]
    foreach {net y} $rc_links {
        extra A $net $y
        lappend links [list $net $y 5 6]
    }
    set top [expr {max($top, $rcy + $half + 2.95)}]

    # Links between stacks, near the driving gate's lowest tap
    foreach {net from to} {X1L S3 S1  X1E S3 S2  P1D S3 S4  X1 S4 S3  FIRSTL S4 S1
                           FIRSTLB S4 S1  C A S2  CDB A S4  CD A S4} {
        set ys [dict get [stack_taps $from] $net]
        set ends [lmap s [concat $from $to] {dict get $index $s}]
        set first [tcl::mathfunc::min {*}$ends]
        set last [tcl::mathfunc::max {*}$ends]
        set y [link_y $net [tcl::mathfunc::min {*}$ys] $first $last]
        foreach s [concat $from $to] {
            extra $s $net $y
        }
    }

    # Pins: phase lines on the bottom edge, CLK, CLKO and FIRST on the top edge; the gates tied
    # high reach the VDD strap
    set height [expr {$top + 0.6 + 2.4}]
    foreach {s line lineb} {S1 P3 P3B S1 P1I P1IB S2 P1E P1EB S2 P1C P1CB S3 P1 P1B S4 P2 P2B} {
        extra $s $line $y0
        extra $s $lineb $y0
    }
    foreach {net s} {CLK A CLKO A FIRST S4 VDD S2 VDD S3} {
        extra $s $net $top
    }

    # Columns and x, from the left edge
    set x 1.5
    foreach s $order {
        columns $s
        set x [expr {[place_x $s $x] + 1.5}]
    }
    set xr2 [expr {$x + 0.5}]
    set xr1 [expr {$xr2 + 2.6}]
    set xc [expr {$xr1 + 2.0 + 3.7}]
    set width [expr {$xc + 3.7 + 1.5}]

    # Bus ends at the edges, pins there
    foreach {s line lineb} {S1 P3 P3B S1 P1I P1IB S2 P1E P1EB S2 P1C P1CB S3 P1 P1B S4 P2 P2B} {
        foreach net [list $line $lineb] {
            bus_end $s $net 0
            pin $net [busx $s $net] 0 1.0
        }
    }
    foreach {net s} {CLK A CLKO A FIRST S4} {
        bus_end $s $net $height
        pin $net [busx $s $net] [expr {$height - 1.0}] $height
    }
    foreach s {S2 S3} {
        bus_end $s VDD [expr {$height - 1.2}]
        set bx [busx $s VDD]
        via via2 $bx [expr {$height - 1.2}] 0.32 0.07
        via via1 $bx [expr {$height - 1.2}] 0.26 0.06
    }

    # Draw the stacks and their buses
    foreach s $order {
        draw_stack $s
        draw_buses $s
    }
    check_buses

    # Links between stacks
    foreach l $links {
        lassign $l net y first last
        if {$last > 5} continue
        set xs {}
        foreach {s i} $index {
            if {$i >= $first && $i <= $last && [dict exists [dict get $stacks $s busx] $net]} {
                lappend xs [busx $s $net]
            }
        }
        link $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $xs
    }

    # Resistors (one cell, placed twice) with their ring's bottom side on the VSS strap
    draw::prototype midrac_clkgen_res sky130_fd_pr__res_high_po_0p35 l $rl viagb 100
    foreach name {XR1 XR2} xr [list $xr1 $xr2] {
        box [u $xr] [u $rcy] [u $xr] [u $rcy]
        getcell midrac_clkgen_res child 0 0
        identify $name
    }

    # Resistor ends: via stacks to met4, links to stack A; RC1 and RC2 on to C1 and C2
    foreach {net xr} [list RC1 $xr1 DC $xr2 DA $xr1 RC2 $xr2] {
        set y [dict get $rc_links $net]
        via_stack $xr $y
        set xa [busx A $net]
        set x1 [expr {$net in {RC1 RC2} ? $xc : $xr + 0.3}]
        link $y [expr {$xa - 0.3}] $x1 [list $xa]
    }

    # Delay-line capacitors, turned so that their bottom-plate side faces down: C1 low, C2 high,
    # bottom plates joined on met3 at the right edge and dropped to the VSS strap
    draw::prototype midrac_clkgen_mim sky130_fd_pr__cap_mim_m3_1 w 7 l 7
    set yc1 [expr {[dict get $rc_links RC1] + 1.5}]
    set yc2 [expr {[dict get $rc_links RC2] - 1.5}]
    foreach name {XC1 XC2} y [list $yc1 $yc2] {
        box [u $xc] [u $y] [u $xc] [u $y]
        getcell midrac_clkgen_mim 90 child 0 0
        identify $name
    }
    rect metal3 [expr {$xc + 1.7}] [expr {$yc1 + 4.43}] [expr {$xc + 3.7}] [expr {$yc2 - 4.43}]
    rect metal3 [expr {$xc - 1.0}] 0.4 [expr {$xc + 1.0}] [expr {$yc1 - 4.43}]
    foreach x [list [expr {$xc - 0.5}] [expr {$xc + 0.5}]] {
        via via2 $x 1.0 0.32 0.07
        via via1 $x 1.0 0.26 0.06
    }

    # Label the nets that benches read or hold inside the block
    foreach net {LS FIRSTL} {
        set bx [busx S4 $net]
        set y [tcl::mathfunc::min {*}[dict get [stack_taps S4] $net]]
        box [u [expr {$bx - 0.3}]] [u [expr {$y - 0.2}]] [u [expr {$bx + 0.3}]] [u [expr {$y + 0.2}]]
        label $net FreeSans 0.5 0 0 0 c metal3
    }

    # Supply straps, and each stack's spines to them
    rect metal1 0 0 $width 2.4
    rect metal1 0 [expr {$height - 2.4}] $width $height
    foreach s $order {
        spines $s 2.0 [expr {$height - 2.0}]
    }
    draw::pin VSS metal1 0 0 $width 2.4
    draw::pin VDD metal1 0 [expr {$height - 2.4}] $width $height

    writeall force midrac_clkgen {*}[cellname list children midrac_clkgen]
    puts [format "midrac_clkgen: %.2f x %.2f um" $width $height]
    gds write midrac_clkgen.gds
}

# Run a stack's spines from its outermost devices to the straps: pfets up, nfets down
proc clkgen::spines {name ybottom ytop} {
    variable stacks
    set ext [dict get $stacks $name ext]
    set x0 [dict get $stacks $name x0]
    set x1 [dict get $stacks $name x1]
    set yp [dict get $ext p]
    if {[llength $yp]} {
        rect metal1 [expr {$x0 - 0.03}] [tcl::mathfunc::min {*}$yp] [expr {$x0 + 0.2}] $ytop
    }
    set yn [dict get $ext n]
    if {[llength $yn]} {
        rect metal1 [expr {$x1 - 0.2}] $ybottom [expr {$x1 + 0.03}] [tcl::mathfunc::max {*}$yn]
    }
}

proc draw_midrac_clkgen {} {
    clkgen::draw
}

draw_midrac_clkgen
quit -noprompt
