# Midrac bias generator layout

# Drawing helpers of the blocks (layout/mdac.tcl)
source [file join [file dirname [file normalize [info script]]] mdac.tcl]

namespace eval bias {
    # Channel tracks over a row 0.9 um apart (met3), net columns 1.2 um apart (met4)
    variable track_pitch 0.9
    variable column_pitch 1.2
    # Unit transistor cells by model, width and length; the supply spine's x, left of the rows
    variable units
    variable spine 0.4
    # Each net's met4 column x, and the y of every landing on it
    variable columnx
    variable landings
}

interp alias {} bias::u {} draw::u
interp alias {} bias::rect {} draw::rect
interp alias {} bias::via {} draw::via

# Generate a unit transistor once (one finger, gate contact on top, no ring) and measure it
proc bias::unit {model w l} {
    variable units
    set key $model/$w/$l
    if {[info exists units($key)]} {
        return $units($key)
    }
    set name [draw::prototype midrac_bias_unit[array size units] $model w $w l $l nf 1 guard 0 \
        topc 1 botc 0 full_metal 1]

    # Measure the diffusion and the gate pad above it, in the cell's own coordinates
    load $name
    set scale 0.005
    set pmos [string match *pfet* $model]
    select clear
    box -100000 -100000 100000 100000
    select area [expr {$pmos ? "pdiff" : "ndiff"}]
    lassign [lmap v [select bbox] {expr {$v * $scale}}] dx0 dy0 dx1 dy1
    select clear
    box -100000 [expr {round($dy1 / $scale) + 1}] 100000 100000
    select area metal1
    lassign [lmap v [select bbox] {expr {$v * $scale}}] px0 py0 px1 py1
    select clear
    load midrac_bias
    set units($key) [dict create cell $name pmos $pmos \
        dcx [expr {($dx0 + $dx1) / 2}] dy0 $dy0 half [expr {($dx1 - $dx0) / 2}] \
        padlo [expr {$py0 - $dy1}] padhi [expr {$py1 - $dy1}] padhalf [expr {($px1 - $px0) / 2}]]
    return $units($key)
}

# Via1 on a source/drain strip
proc bias::strip_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Record a landing of net at y on its column (a via3 there, the column reaching it)
proc bias::land {net y} {
    variable landings
    dict lappend landings $net $y
}

# Draw one row of unit transistors from x0, its tap strip (tapnet) at y0 (a pfet row's nwell is
# the caller's).
#   pattern: one letter a finger, "d" a dummy tied to the tap net
#   letters: letter -> {drain source gate}
# Gates are strapped on met1 over the fingers; every other strip runs up on met2 to its net's met3
# track in the channel over the row, the gate net on the top track; each track runs right to its
# net's column. Returns the row's top, its tap's two ends and the top of its gate pads.
proc bias::row {model w l x0 y0 pattern letters tapnet} {
    variable track_pitch
    variable columnx
    set un [unit $model $w $l]
    dict with un {}
    set pitch [expr {2 * $half + 0.32}]
    set n [string length $pattern]
    set s [expr {$half - 0.145}]
    set yd0 [expr {$y0 + 1.0}]
    set yd1 [expr {$yd0 + $w}]
    set xc [expr {$x0 + ($n - 1) / 2.0 * $pitch + $half}]

    # Tap strip under the fingers, contacted to met1
    set tx0 [expr {$x0 - 0.3}]
    set tx1 [expr {$x0 + ($n - 1) * $pitch + 2 * $half + 0.3}]
    set tap [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    set tapc [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tap $tx0 $y0 $tx1 [expr {$y0 + 0.6}]
    rect $tapc [expr {$tx0 + 0.2}] [expr {$y0 + 0.2}] [expr {$tx1 - 0.2}] [expr {$y0 + 0.4}]
    rect locali [expr {$tx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$tx1 - 0.1}] [expr {$y0 + 0.5}]
    rect viali [expr {$tx0 + 0.2}] [expr {$y0 + 0.2}] [expr {$tx1 - 0.2}] [expr {$y0 + 0.4}]
    rect metal1 $tx0 $y0 $tx1 [expr {$y0 + 0.6}]
    variable spine
    rect metal1 $spine $y0 $tx0 [expr {$y0 + 0.6}]

    # Place the fingers; the right half is mirrored, so that both halves see the same
    set stubs {}
    set gates {}
    set gate ""
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i * $pitch + $half}]
        box [u [expr {$x - $dcx}]] [u [expr {$yd0 - $dy0}]] [u [expr {$x - $dcx}]] [u [expr {$yd0 - $dy0}]]
        getcell $cell child 0 0
        set ch [string index $pattern $i]
        if {$ch eq "d"} {
            # Tie the dummy's gate and strips to the tap on met1
            rect metal1 [expr {$x - $half + 0.03}] [expr {$y0 + 0.3}] [expr {$x + $half - 0.03}] \
                [expr {$yd1 + $padhi}]
            continue
        }
        lassign [dict get $letters $ch] drain source g
        set gate $g
        lappend gates $x
        set nets [expr {$x > $xc + 0.01 ? [list $drain $source] : [list $source $drain]}]
        foreach xs [list [expr {$x - $s}] [expr {$x + $s}]] net $nets {
            if {$net eq $tapnet} {
                rect metal1 [expr {$xs - 0.115}] [expr {$y0 + 0.3}] [expr {$xs + 0.115}] [expr {$yd0 + 0.1}]
            } else {
                strip_via $xs [expr {$yd1 - 0.25}]
                lappend stubs [list $net $xs]
            }
        }
    }

    # Strap the gates on met1 over their pads
    set sy0 [expr {$yd1 + $padlo}]
    set sy1 [expr {$yd1 + $padhi + 0.2}]
    rect metal1 [expr {[lindex $gates 0] - $padhalf}] $sy0 [expr {[lindex $gates end] + $padhalf}] $sy1

    # Channel tracks: the strips' nets in order of first use, the gate's net on top
    set nets {}
    foreach st $stubs {
        set net [lindex $st 0]
        if {$net ne $gate && $net ni $nets} {
            lappend nets $net
        }
    }
    lappend nets $gate
    set tracks {}
    foreach net $nets {
        dict set tracks $net [expr {$sy1 + 0.6 + [llength [dict keys $tracks]] * $track_pitch}]
    }

    # Run each strip up to its track
    foreach st $stubs {
        lassign $st net xs
        set yt [dict get $tracks $net]
        rect metal2 [expr {$xs - 0.13}] [expr {$yd1 - 0.44}] [expr {$xs + 0.13}] [expr {$yt + 0.23}]
        via via2 $xs $yt 0.32 0.07
    }

    # Raise the gate strap on met1 to the top track over the middle finger
    set gx [lindex $gates [expr {[llength $gates] / 2}]]
    set yt [dict get $tracks $gate]
    rect metal1 [expr {$gx - 0.13}] $sy0 [expr {$gx + 0.13}] $yt
    via via1 $gx $yt 0.26 0.06
    via via2 $gx $yt 0.32 0.07

    # Run the tracks right to their columns
    dict for {net yt} $tracks {
        set xs [lmap st $stubs {expr {[lindex $st 0] eq $net ? [lindex $st 1] : [continue]}}]
        if {$net eq $gate} {
            lappend xs $gx
        }
        set xcol [dict get $columnx $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.23}]
        rect metal3 $x0 [expr {$yt - 0.23}] [expr {$xcol + 0.3}] [expr {$yt + 0.23}]
        land $net $yt
    }

    # Return the row's top, its tap's ends and the top of its gate pads
    set top [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 0.4}]
    return [list $top $tx0 $tx1 [expr {$yd1 + $padhi}]]
}

# Draw every net's met4 column over its landings, with a via3 on each
proc bias::columns {} {
    variable columnx
    variable landings
    dict for {net ys} $landings {
        set x [dict get $columnx $net]
        rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        foreach y $ys {
            via via3 $x $y
        }
    }
}

# Draw a via stack from met1 to met3 at x y
proc bias::via_stack {x y} {
    via via1 $x $y 0.26 0.06
    via via2 $x $y 0.32 0.07
}

# Run a met3 stub at y from x to a net's column
proc bias::stub {net x y} {
    variable columnx
    set xc [dict get $columnx $net]
    rect metal3 [expr {min($x, $xc) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $xc) + 0.3}] [expr {$y + 0.3}]
    land $net $y
}

# Place a MIM unit of width w with its met3 plate centred at x y; one cell a size
proc bias::mim {name w x y} {
    set cell midrac_bias_mim[string map {. p} $w]
    if {[cellname list exists $cell] eq 0} {
        draw::prototype $cell sky130_fd_pr__cap_mim_m3_1 w $w l $w
    }
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    identify $name
}

# Connect a MIM unit's top plate (met4) to its net: a via stack to met2 in the gap left of the
# unit, a met2 stub under everything to the net's column
proc bias::mim_tap {net w x y xgap} {
    variable columnx
    set xc [dict get $columnx $net]
    via via2 $xgap $y 0.32 0.07
    via via3 $xgap $y
    rect metal4 $xgap [expr {$y - 0.3}] [expr {$x - $w / 2}] [expr {$y + 0.3}]
    rect metal2 [expr {$xc - 0.23}] [expr {$y - 0.23}] [expr {$xgap + 0.23}] [expr {$y + 0.23}]
    via via2 $xc $y 0.32 0.07
    land $net $y
}

proc bias::draw {} {
    variable spine
    variable units
    variable columnx
    variable landings
    variable column_pitch
    array unset units
    set landings {}
    set draw::cell midrac_bias
    load midrac_bias
    snap internal
    box -1000000 -1000000 1000000 1000000
    select area
    delete

    set p sky130_fd_pr__pfet_01v8
    set n sky130_fd_pr__nfet_01v8

    # Net columns (met4) right of the rows (the widest, the cascodes', ends at 27.2 um): inner nets
    # first, then the pins in their order on the top edge
    set columnx {}
    set x 29.0
    set pins {IREF IBH IBL VCMI VBPC VBNC VBP VCMB}
    foreach net [concat {RS HS LS VS VBPCC VD} $pins] {
        dict set columnx $net $x
        set x [expr {$x + $column_pitch}]
    }
    set xcol_end [expr {$x - $column_pitch}]

    # ---- Divider: ten res_high_po units side by side on the VSS strap, joined end to end on
    # met1; VD at the first unit's foot, VCMI and VBPC at the taps, VSS at the last unit's foot
    set rl 27
    set half [expr {$rl / 2.0}]
    set rcy [expr {2.4 + $half + 2.55}]
    draw::prototype midrac_bias_res sky130_fd_pr__res_high_po_0p35 l $rl viagb 100
    set rpitch 2.05
    set yfoot [expr {$rcy - $half - 1.0}]
    set yhead [expr {$rcy + $half + 1.0}]
    for {set i 1} {$i <= 10} {incr i} {
        set xr($i) [expr {2.5 + ($i - 1) * $rpitch}]
        box [u $xr($i)] [u $rcy] [u $xr($i)] [u $rcy]
        getcell midrac_bias_res child 0 0
        identify XRV$i
    }
    # Odd units join the next at their heads, even units at their feet; the last foot to its ring
    for {set i 1} {$i < 10} {incr i} {
        set y [expr {$i % 2 ? $yhead : $yfoot}]
        set next [expr {$i + 1}]
        rect metal1 [expr {$xr($i) - 0.125}] [expr {$y - 0.2}] [expr {$xr($next) + 0.125}] [expr {$y + 0.2}]
    }
    rect metal1 [expr {$xr(10) - 0.125}] [expr {$rcy - $half - 2.6}] [expr {$xr(10) + 0.125}] $yfoot

    # Taps to their columns, at heights of their own along the ends' contacts
    set xtap [expr {($xr(5) + $xr(6)) / 2}]
    set taps [list VD $xr(1) [expr {$yfoot - 0.8}] VCMI $xr(4) [expr {$yfoot + 0.7}] VBPC $xtap $yhead]
    foreach {net x y} $taps {
        via_stack $x $y
        stub $net $x $y
    }

    # ---- Transistor rows over the divider, NMOS then PMOS
    set y [expr {$rcy + $half + 3.6}]
    lassign [row $n 0.5 1.4 2.0 $y dBd {B {VBNC VSS VBNC}} VSS] top1 a b
    lassign [row $n 3.2 1 [expr {$b + 1.0}] $y dCd {C {VCMB VSS VCMB}} VSS] top2
    set y [expr {max($top1, $top2) + 0.6}]
    lassign [row $n 5 2 2.0 $y dVVd {V {VD VSS VD}} VSS] y
    set y [expr {$y + 0.6}]
    lassign [row $n 5 2 2.0 $y dBACABd {A {IREF VSS IREF} B {VBP VSS IREF} C {VBPCC VSS IREF}} VSS] y
    set nhi $y
    set y [expr {$y + 1.6}]
    set plo $y
    lassign [row $p 5 0.5 2.0 $y dVHRLCNd {R {RS VDD VBP} H {HS VDD VBP} L {LS VDD VBP}
        V {VS VDD VBP} C {VCMB VDD VBP} N {VBNC VDD VBP}} VDD] top1 a b
    lassign [row $p 0.84 1 [expr {$b + 1.0}] $y dBd {B {VBPCC VDD VBPCC}} VDD] top2 a pright
    set y [expr {max($top1, $top2) + 0.6}]
    lassign [row $p 5 0.5 2.0 $y dRHLVVLHRRHLVVLHRd {R {VBP RS VBPCC} H {IBH HS VBPCC}
        L {IBL LS VBPCC} V {VD VS VBPCC}} VDD] y a b pads
    set phi $y

    # One nwell over every pfet row and its tap
    rect nwell 1.5 [expr {$plo - 0.2}] [expr {max($b, $pright) + 0.2}] [expr {$pads + 0.4}]

    # ---- Decoupling MIMs right of the columns in three stacks 3 um apart: the small units, the VCMI
    # units, the VBP units. A unit's met3 plate is (w + 1.86) x (w + 0.4) um, its top plate's met4
    # reaches 0.535 um less to the left and 0.195 um less up and down.
    set xa [expr {$xcol_end + 3.0 + 8.93}]
    set xb [expr {$xa + 8.93 + 3.0 + 12.18}]
    set xc [expr {$xb + 12.18 + 3.0 + 8.93}]
    set height [expr {max($phi + 0.6, 2.4 + 1.0 + 4 * 22.9 + 3 * 2.0) + 1.0 + 2.4}]
    set yb0 [expr {2.4 + 1.0 + 8.2}]
    set small [list XCBPC VBPC $yb0 XCBNC VBNC [expr {$yb0 + 18.4}] XCCMB VCMB [expr {$yb0 + 36.8}]]
    foreach {name net y} $small {
        mim $name 16 $xa $y
        mim_tap $net 16 $xa $y [expr {$xa - 8.93 - 1.5}]
    }
    for {set i 1} {$i <= 4} {incr i} {
        set y [expr {2.4 + 1.0 + 11.45 + ($i - 1) * 24.9}]
        mim XCV$i 22.5 $xb $y
        if {$i > 1} {
            rect metal4 [expr {$xb - 11.785}] [expr {$y - 13.845}] [expr {$xb - 0.5}] [expr {$y - 11.055}]
            rect metal3 [expr {$xb - 12.18}] [expr {$y - 13.45}] [expr {$xb - 10.18}] [expr {$y - 11.45}]
        }
    }
    mim_tap VCMI 22.5 $xb [expr {2.4 + 1.0 + 11.45}] [expr {$xb - 12.18 - 1.5}]
    for {set i 1} {$i <= 4} {incr i} {
        set y [expr {$height - 2.4 - 1.0 - 8.2 - ($i - 1) * 18.4}]
        mim XCBP$i 16 $xc $y
        if {$i > 1} {
            rect metal4 [expr {$xc - 8.535}] [expr {$y + 7.805}] [expr {$xc - 0.5}] [expr {$y + 18.4 - 7.805}]
            rect metal3 [expr {$xc - 8.93}] [expr {$y + 8.2}] [expr {$xc - 6.93}] [expr {$y + 18.4 - 8.2}]
        }
    }
    mim_tap VBP 16 $xc [expr {$height - 2.4 - 1.0 - 8.2}] [expr {$xc - 8.93 - 1.5}]
    set width [expr {$xc + 8.93 + 1.5}]

    # Bottom plates: the small units and the VCMI units joined on met3, dropped to the VSS strap;
    # the VBP units' to the VDD strap
    foreach x [list $xa $xb] {
        rect metal3 [expr {$x - 1.0}] 0.4 [expr {$x + 1.0}] [expr {2.4 + 1.0 + 0.1}]
    }
    rect metal3 [expr {$xa - 8.93}] [expr {$yb0 + 8.2}] [expr {$xa - 6.93}] [expr {$yb0 + 36.8 - 8.2}]
    rect metal3 [expr {$xc - 1.0}] [expr {$height - 3.5}] [expr {$xc + 1.0}] [expr {$height - 0.4}]
    foreach x [list $xa $xb $xc] y [list 1.0 1.0 [expr {$height - 1.0}]] {
        foreach dx {-0.5 0.5} {
            via via2 [expr {$x + $dx}] $y 0.32 0.07
            via via1 [expr {$x + $dx}] $y 0.26 0.06
        }
    }

    # ---- Columns, pins on the top edge, supply straps and spines
    foreach net $pins {
        land $net [expr {$height - 0.3}]
    }
    columns
    foreach net $pins {
        set x [dict get $columnx $net]
        rect metal4 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
        label $net FreeSans 0.5 0 0 0 c metal4
        port make
    }
    rect metal1 0 0 $width 2.4
    rect metal1 0 [expr {$height - 2.4}] $width $height
    rect metal1 $spine 2.0 [expr {$spine + 0.4}] $nhi
    rect metal1 $spine $plo [expr {$spine + 0.4}] [expr {$height - 2.0}]
    draw::pin VSS metal1 0 0 $width 2.4
    draw::pin VDD metal1 0 [expr {$height - 2.4}] $width $height

    writeall force midrac_bias {*}[cellname list children midrac_bias]
    puts [format "midrac_bias: %.2f x %.2f um" $width $height]
    gds write midrac_bias.gds
}

proc draw_midrac_bias {} {
    bias::draw
}

draw_midrac_bias
quit -noprompt
