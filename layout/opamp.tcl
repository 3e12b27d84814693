# Midrac op-amp layout

namespace eval opamp {
    # Input pair XMP1/XMP2 and sinks XMN1/XMN2: unit W and L (um), units per side
    variable pair_w 5
    variable pair_l 1
    variable pair_m 36
    variable sink_w 6.4
    variable sink_l 2
    variable sink_m 10
    # Tail XMPT and CMFB branch XMPM in units of the VBP reference; XMND uses the sink unit and
    # XMNC the VCMB replica's; XMNDC's width at L 0.25
    variable tail_m 21
    variable branch_m 6
    variable diode_m 5
    variable control_w 3.2
    variable control_l 1
    variable diode_cascode_w 5

    # Second stage, loads and cascodes: units per side
    variable stage_m 34
    variable load_m 26
    variable pcas_m 30
    variable ncas_m 2

    # Vertical met3 wires in slots 1.6 um apart about the axis; CMC, VBN1, OUTN and OUTP are
    # placed once the rows they serve are drawn
    variable slot
    array set slot {VBPC 0 GN -1 GP 1 KN -2 KP 2 DN -3 DP 3
        S -5 VBNC 5 KD -6 RST -7 VBP 7 RSTB -8}

    variable cells
    variable land
}

# Drawing helpers shared with the MDAC
source [file join [file dirname [file normalize [info script]]] mdac.tcl]
interp alias {} opamp::u {} draw::u
interp alias {} opamp::rect {} draw::rect

# Draw a via with its metal pads, centred at x y
proc opamp::via {type x y {width 0.26} {height 0.26}} {
    set pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set enclosure {via1 0.06 via2 0.06 via3 0.07}
    set dx [expr {$width / 2 + [dict get $enclosure $type]}]
    set dy [expr {$height / 2 + [dict get $enclosure $type]}]
    foreach layer [dict get $pads $type] {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Generate one transistor unit (nf 1, gate contact on top) and measure it
proc opamp::unit {model w l} {
    variable cells
    set key $model/$w/$l
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set before [cellname list children midrac_opamp]
    box 0 0 0 0
    set name unit[array size cells]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        guard 0 topc 1 botc 0 full_metal 1
    set cell [lindex [lmap c [cellname list children midrac_opamp] {
        if {$c in $before} continue; set c}] 0]
    select cell $name
    delete

    # Measure diffusion and gate pad in the unit's own coordinates
    load $cell
    select top cell
    set diffusion [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    select area $diffusion
    lassign [select bbox] x0 y0 x1 y1
    box -2000 [expr {$y1 + 1}] 2000 20000
    select area metal1
    lassign [select bbox] px0 py0 px1 py1
    load midrac_opamp
    set scale 0.005
    set cells($key) [dict create cell $cell y0 [expr {$y0 * $scale}] y1 [expr {$y1 * $scale}] \
        half [expr {$x1 * $scale}] padlo [expr {($py0 - $y1) * $scale}] \
        padhi [expr {($py1 - $y1) * $scale}] padhalf [expr {$px1 * $scale}]]
    return $cells($key)
}

# Record a landing for a vertical wire: met2 track, met1 strap or met4 plate
proc opamp::landing {net kind x0 x1 y0 y1} {
    variable land
    lappend land($net) [list $kind $x0 $x1 $y0 $y1]
}

# Spread the self-matched letters over n slots, mirror-symmetric; fill the rest with ABBA
proc opamp::pattern {n others pair} {
    set slots [lrepeat $n ""]
    foreach {letter count} $others {
        if {$count % 2} {
            set p [expr {($n - 1) / 2}]
            while {[lindex $slots $p] ne ""} {
                incr p
            }
            lset slots $p $letter
        }
        for {set j 0} {$j < $count / 2} {incr j} {
            set p [expr {round(($j + 0.5) * $n / $count - 0.5)}]
            set step 1
            while {[lindex $slots $p] ne ""} {
                set p [expr {$p + $step}]
                set step [expr {$step > 0 ? -$step - 1 : -$step + 1}]
            }
            lset slots $p $letter
            lset slots [expr {$n - 1 - $p}] $letter
        }
    }
    lassign [split $pair ""] a b
    set quad [list $a $b $b $a]
    set k 0
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $slots $i] eq ""} {
            lset slots $i [lindex $quad [expr {$k % 4}]]
            incr k
        }
    }
    return [join $slots ""]
}

# Draw one row of unit transistors
#   letters: letter -> {drain source gate side}; "d" is a dummy tied to the tap net
#   tracks: {net low high} met2 over the diffusion, um above its bottom edge
#   tap: {net side}; side is top or bottom; spine true extends it to the supply spines
proc opamp::row {model w l xc ystart pattern letters tracks tap {spine 1}} {
    variable spine_x
    set unit [unit $model $w $l]
    dict with unit {}
    set pitch [expr {$l + 0.9}]    ;# two 0.29 um diffusion ends and 0.32 um between units
    lassign $tap tapnet tapside
    set n [string length $pattern]
    set sides {}
    foreach ch [split $pattern ""] {
        if {$ch ne "d"} {
            lappend sides [lindex [dict get $letters $ch] 3]
        }
    }
    set bottomgates [expr {"b" in $sides}]
    set topgates [expr {"t" in $sides}]
    set strap 0.2    ;# widens the gate pads for a via

    # Place the diffusion bottom edge above what lies below it
    set below 0
    if {$bottomgates} {
        set below [expr {$padhi + $strap}]
    }
    if {$tapside eq "bottom"} {
        # Keep the tap 0.4 um from the diffusion, past the 0.13 um poly end
        set below [expr {$below + ($bottomgates ? 0.8 : 0.4) + 0.6}]
    }
    set yb [expr {$ystart + $below}]
    set yt [expr {$yb + $w}]
    set ytop [expr {$yt + ($topgates ? $padhi + $strap : 0)}]
    if {$tapside eq "top"} {
        set taplo [expr {$ytop + ($topgates ? 0.8 : 0.4)}]
        set ytop [expr {$taplo + 0.6}]
    } else {
        set taplo $ystart
    }

    # Place fingers; the right half is mirrored so that both halves match
    set strip [expr {$half - 0.145}]    ;# centre of the generator's 0.23 um S/D strip
    set gates {}
    set nets {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$xc + ($i - ($n - 1) / 2.0) * $pitch}]
        set ch [string index $pattern $i]
        if {$ch eq "d"} {
            set side [expr {$tapside eq "top" ? "b" : "t"}]
            lassign [list $tapnet $tapnet $tapnet] drain source gate
        } else {
            lassign [dict get $letters $ch] drain source gate side
        }
        if {$side eq "t"} {
            box [u $x] [u [expr {$yb - $y0}]] [u $x] [u [expr {$yb - $y0}]]
            getcell $cell child 0 0
        } else {
            box [u $x] [u [expr {$yb + $y1}]] [u $x] [u [expr {$yb + $y1}]]
            getcell $cell v child 0 0
        }
        if {$x > $xc} {
            lassign [list $drain $source] source drain
        }
        if {$ch eq "d"} {
            # Short the dummy's gate, source and drain on met1
            set padedge [expr {$side eq "t" ? $yt + $padhi : $yb - $padhi}]
            rect metal1 [expr {$x - $half + 0.03}] $padedge [expr {$x + $half - 0.03}] \
                [expr {$side eq "t" ? $yb : $yt}]
            lappend nets [list $x $tapnet 1]
        } else {
            lappend nets [list [expr {$x - $strip}] $source 0] [list [expr {$x + $strip}] $drain 0]
            dict lappend gates $side/$gate $x
        }
    }
    set xfirst [expr {$xc - ($n - 1) / 2.0 * $pitch - $half}]
    set xlast [expr {$xc + ($n - 1) / 2.0 * $pitch + $half}]

    # Draw gate straps on met1
    dict for {key xs} $gates {
        lassign [split $key /] side gate
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $padhalf}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $padhalf}]
        if {$side eq "t"} {
            set s0 [expr {$yt + $padlo}]
            set s1 [expr {$yt + $padhi + $strap}]
        } else {
            set s0 [expr {$yb - $padhi - $strap}]
            set s1 [expr {$yb - $padlo}]
        }
        rect metal1 $x0 $s0 $x1 $s1
        landing $gate strap $x0 $x1 $s0 $s1
    }

    # Draw the tap strip with its contacts
    set tx0 [expr {$xfirst - 0.3}]
    set tx1 [expr {$xlast + 0.3}]
    set taphi [expr {$taplo + 0.6}]
    set tapdiff [expr {[string match p* $model] ? "nsubdiff" : "psubdiff"}]
    set tapcont [expr {[string match p* $model] ? "nsubdiffcont" : "psubdiffcont"}]
    rect $tapdiff $tx0 $taplo $tx1 $taphi
    rect $tapcont [expr {$tx0 + 0.2}] [expr {$taplo + 0.2}] [expr {$tx1 - 0.2}] [expr {$taphi - 0.2}]
    rect locali [expr {$tx0 + 0.1}] [expr {$taplo + 0.1}] [expr {$tx1 - 0.1}] [expr {$taphi - 0.1}]
    rect viali [expr {$tx0 + 0.2}] [expr {$taplo + 0.2}] [expr {$tx1 - 0.2}] [expr {$taphi - 0.2}]
    if {$spine} {
        rect metal1 [lindex $spine_x 0] $taplo [lindex $spine_x 1] $taphi
    } else {
        rect metal1 $tx0 $taplo $tx1 $taphi
        landing $tapnet strap $tx0 $tx1 $taplo $taphi
    }
    if {[string match p* $model]} {
        rect nwell [expr {$tx0 - 0.3}] [expr {min($taplo, $ystart) - 0.3}] \
            [expr {$tx1 + 0.3}] [expr {max($taphi, $ytop) + 0.3}]
    }

    # Run strips of the tap net straight to the tap when no gate is in the way; dummies sit
    # beyond the gate straps, so they always can
    set reach [expr {$tapside eq "top" ? !$topgates : !$bottomgates}]
    foreach item $nets {
        lassign $item x net dummy
        if {$net eq $tapnet && ($reach || $dummy)} {
            if {$tapside eq "top"} {
                rect metal1 [expr {$x - 0.115}] $yt [expr {$x + 0.115}] $taplo
            } else {
                rect metal1 [expr {$x - 0.115}] $taphi [expr {$x + 0.115}] $yb
            }
        }
    }

    # Draw met2 tracks and drop via1 on every strip of their net
    foreach track $tracks {
        lassign $track net low high
        set xs [lmap item $nets {
            if {[lindex $item 1] ne $net} continue
            lindex $item 0
        }]
        set t0 [expr {$yb + $low}]
        set t1 [expr {$yb + $high}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net eq $tapnet && $spine} {
            set x0 [lindex $spine_x 0]
            set x1 [lindex $spine_x 1]
            foreach x $spine_x {
                via via1 [expr {$x + ($x < $xc ? 1.0 : -1.0)}] [expr {($t0 + $t1) / 2}] \
                    0.26 [expr {$t1 - $t0 - 0.12}]
            }
        }
        rect metal2 $x0 $t0 $x1 $t1
        landing $net track $x0 $x1 $t0 $t1
        foreach x [lsort -unique -real $xs] {
            # Widen the 0.23 um strip around the via, which needs 0.03 um more met1 along one axis
            set cut [expr {max($t1 - $t0 - 0.12, 0.26) / 2}]
            set ym [expr {($t0 + $t1) / 2}]
            rect metal1 [expr {$x - 0.13}] [expr {$ym - $cut - 0.06}] [expr {$x + 0.13}] [expr {$ym + $cut + 0.06}]
            rect via1 [expr {$x - 0.13}] [expr {$ym - $cut}] [expr {$x + 0.13}] [expr {$ym + $cut}]
        }
    }
    puts [format "midrac_opamp: row %s %s at y %.2f, %d fingers" $model $pattern $yb $n]
    return [list $ytop $yb $xfirst $xlast]
}

# Draw one vertical met3 wire and its landings; extend met2 tracks and straps to reach it
proc opamp::vertical {net x {ymin ""} {ymax ""}} {
    variable land
    set ys {}
    foreach item $land($net) {
        lassign $item kind x0 x1 y0 y1
        set yc [expr {($y0 + $y1) / 2}]
        set height [expr {min($y1 - $y0 - 0.12, 1.0)}]
        if {$kind eq "track"} {
            if {$x < $x0 + 0.4 || $x > $x1 - 0.4} {
                rect metal2 [expr {min($x0, $x - 0.4)}] $y0 [expr {max($x1, $x + 0.4)}] $y1
            }
            via via2 $x $yc 0.4 $height
        } elseif {$kind eq "strap"} {
            if {$x >= $x0 + 0.3 && $x <= $x1 - 0.3} {
                via via1 $x $yc 0.26 0.26
            } else {
                set xe [expr {$x < $x0 ? $x0 + 0.3 : $x1 - 0.3}]
                via via1 $xe $yc 0.26 0.26
                rect metal2 [expr {min($xe, $x) - 0.2}] [expr {$yc - 0.2}] \
                    [expr {max($xe, $x) + 0.2}] [expr {$yc + 0.2}]
            }
            via via2 $x $yc 0.4 0.4
        } else {
            via via3 $x $yc 0.4 0.4
        }
        lappend ys $y0 $y1
    }
    if {$ymin ne ""} {lappend ys $ymin}
    if {$ymax ne ""} {lappend ys $ymax}
    rect metal3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}

# Label a port on a metal rectangle at the cell's edge
proc opamp::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    set ::pin(midrac_opamp,$name) [concat [lmap v [list $x0 $y0 $x1 $y1] {format %.3f $v}] $layer]
}

proc draw_midrac_opamp {} {
    namespace eval opamp {
        puts "midrac_opamp: drawing"

        # Start from an empty cell
        array unset land
        array unset cells
        load midrac_opamp
        box -2000000 -2000000 2000000 2000000
        select area
        delete
        erase *
        snap internal

        # Size the cell: the second stage and its MIMs, or the VBP sources, set the width
        set mim_half 8.93    ;# half width of the MIM's met3 plate
        set total [expr {2 * $load_m + $tail_m + $branch_m}]
        set stage_half [expr {(2 * $stage_m + 2) * 1.25 / 2}]
        set source_half [expr {($total + 2) * 1.4 / 2}]
        set width [expr {2 * max($stage_half + 1.5 + 2 * $mim_half + 1.5, $source_half + 4.5)}]
        set xc [expr {$width / 2}]
        variable spine_x [list 1.0 [expr {$width - 1.0}]]
        foreach {name k} [array get slot] {
            set vx($name) [expr {$xc + 1.6 * $k}]
        }

        # Draw the VSS strap
        rect metal1 0 0 $width 2.4
        foreach x [list 1.0 [expr {$width - 3.0}]] {
            rect metal1 $x 0 [expr {$x + 2.0}] 2.4
        }
        set y 3.4

        # Draw the NMOS reset switches: XMRON as 3 x 4 um, XMRGN as 1 x 4 um
        set r [row nfet_01v8_lvt 4 0.15 $xc $y dOOOGd \
            {O {OUTP OUTN RST t} G {GP GN RST t}} \
            {{OUTP 0.2 0.7} {GP 1.1 1.6} {GN 2.0 2.5} {OUTN 2.9 3.4}} {VSS bottom}]
        set y [expr {[lindex $r 0] + 1.0}]

        # Draw the second stage XMN5/XMN6
        # Run VSS between the output tracks, and each output beside its own gate strap (GN on top),
        # so that no output couples to the other half's gate.
        set outn_track {4.1 4.7}
        set outp_track {0.3 0.9}
        set ystage $y
        set pattern d[pattern [expr {2 * $stage_m}] {} AB]d
        set r [row nfet_01v8_lvt 5 0.35 $xc $y $pattern \
            {A {OUTN VSS GN t} B {OUTP VSS GP b}} \
            [list [list OUTN {*}$outn_track] {VSS 1.4 3.6} [list OUTP {*}$outp_track]] {VSS bottom}]
        set stage_yb [lindex $r 1]
        set y [expr {[lindex $r 0] + 1.0}]

        # Draw the sinks XMN1/XMN2 with the diode XMND
        set core [pattern [expr {2 * $sink_m + $diode_m}] [list D $diode_m] AB]
        set r [row nfet_01v8 $sink_w $sink_l $xc $y d${core}d \
            {A {KN VSS VBN1 t} B {KP VSS VBN1 t} D {KD VSS VBN1 t}} \
            [list {KN 0.05 0.45} [list KP [expr {$sink_w / 2 - 0.2}] [expr {$sink_w / 2 + 0.2}]] \
                [list KD [expr {$sink_w - 0.45}] [expr {$sink_w - 0.05}]]] {VSS bottom}]
        set y [expr {[lindex $r 0] + 1.0}]

        # Draw the diode's cascode XMNDC, and the CMFB input XMNC right of it on the same tap
        # XMNC keeps the replica's unit, which is not the sinks'. Drop CMC onto it, 24.7 um right of
        # the axis between the slot wires and the outputs', and VBN1 one unit further in; both VBN1
        # tracks share one band, which the VBN1 wire joins.
        set r [row nfet_01v8 $diode_cascode_w 0.25 $xc $y dXd \
            {X {VBN1 KD VBNC t}} {{KD 0.3 1.1} {VBN1 1.9 2.7}} {VSS bottom}]
        set vx(CMC) [expr {$xc + 24.7}]
        set vx(VBN1) [expr {$vx(CMC) - $control_l - 0.9}]
        set rc [row nfet_01v8 $control_w $control_l $vx(CMC) $y dCd \
            {C {VBN1 VSS CMC t}} {{VBN1 1.9 2.7}} {VSS bottom}]
        set y [expr {max([lindex $r 0], [lindex $rc 0]) + 1.0}]

        # Draw the NMOS cascodes XMN3/XMN4
        set r [row nfet_01v8 5 0.25 $xc $y d[pattern [expr {2 * $ncas_m}] {} AB]d \
            {A {GN KN VBNC t} B {GP KP VBNC t}} \
            {{GN 0.2 0.9} {KN 1.4 2.1} {KP 2.6 3.3} {GP 3.8 4.5}} {VSS bottom}]
        set y [expr {[lindex $r 0] + 2.0}]
        set vss_top $y

        # Draw the PMOS cascodes XMP3/XMP4, each in its own well tied to its source
        set pcas_n [expr {$pcas_m + 2}]
        set offset [expr {$pcas_n * 1.4 / 2 + 2.0}]    ;# wells 3 um apart
        set ones [string repeat A $pcas_m]
        set r [row pfet_01v8_lvt 5 0.5 [expr {$xc - $offset}] $y d${ones}d \
            {A {GN DN VBPC t}} {{GN 1.5 3.5}} {DN bottom} 0]
        set r [row pfet_01v8_lvt 5 0.5 [expr {$xc + $offset}] $y d${ones}d \
            {A {GP DP VBPC t}} {{GP 1.5 3.5}} {DP bottom} 0]
        set y [expr {[lindex $r 0] + 2.5}]    ;# 1.27 um between wells on different nets

        # Draw the PMOS reset switches: XMROP as 6 x 4 um, XMRGP as 1 x 4 um
        # Keep them below the input pair, so that the GN and GP wires stop short of it.
        set vdd_bottom $y
        set r [row pfet_01v8_lvt 4 0.35 $xc $y dOOOGOOOd \
            {O {OUTP OUTN RSTB t} G {GP GN RSTB t}} \
            {{OUTP 0.2 0.7} {GP 1.1 1.6} {GN 2.0 2.5} {OUTN 2.9 3.4}} {VDD bottom}]
        set y [expr {[lindex $r 0] + 1.0}]

        # Draw the input pair XMP1/XMP2 in two rows, ABBA over BAAB
        # Give both rows INP on top and INN below: each input then has one strap beside a VDD tap
        # and one beside the other input's strap.
        set tracks [list [list DN 0.3 [expr {$pair_w / 3 - 0.2}]] \
            [list S [expr {$pair_w / 3 + 0.2}] [expr {2 * $pair_w / 3 - 0.2}]] \
            [list DP [expr {2 * $pair_w / 3 + 0.2}] [expr {$pair_w - 0.3}]]]
        set r [row pfet_01v8_lvt $pair_w $pair_l $xc $y d[pattern $pair_m {} AB]d \
            {A {DN S INP t} B {DP S INN b}} $tracks {VDD bottom}]
        set pair_yb [lindex $r 1]
        # Swap the DN and DP tracks in the upper row, so that both drains see the same neighbours.
        set r [row pfet_01v8_lvt $pair_w $pair_l $xc [expr {[lindex $r 0] + 2.0}] d[pattern $pair_m {} BA]d \
            {A {DN S INP t} B {DP S INN b}} [string map {DN DP DP DN} $tracks] {VDD top}]
        set pair_x0 [lindex $r 2]

        # Pass the outputs right of the pair, clear of the input wires
        set vx(OUTN) [expr {max($xc + 16.0, [lindex $r 3] + 1.5, $vx(CMC) + 1.6)}]
        set vx(OUTP) [expr {$vx(OUTN) + 1.6}]
        set y [expr {[lindex $r 0] + 1.5}]

        # Draw the VBP sources: loads XMP5/XMP6, tail XMPT, CMFB branch XMPM
        set r [row pfet_01v8 5 0.5 $xc $y \
            d[pattern $total [list T $tail_m M $branch_m] AB]d \
            {A {OUTN VDD VBP b} B {OUTP VDD VBP b} T {S VDD VBP b} M {VBN1 VDD VBP b}} \
            {{S 0.2 0.8} {VBN1 1.1 1.7} {OUTN 2.0 2.6} {VDD 2.95 3.45} {OUTP 3.8 4.4}} {VDD top}]
        set vdd_top [lindex $r 0]
        set height [expr {$vdd_top + 2.9}]

        # Merge the VDD wells of the top three rows
        rect nwell [expr {$xc - $total * 0.7 - 1.5}] [expr {$vdd_bottom - 0.3}] \
            [expr {$xc + $total * 0.7 + 1.5}] [expr {$vdd_top + 0.3}]

        # Draw the VDD strap and the supply spines
        rect metal1 0 [expr {$height - 2.4}] $width $height
        foreach x [list 1.0 [expr {$width - 3.0}]] {
            rect metal1 $x 0 [expr {$x + 2.0}] $vss_top
            rect metal1 $x $vdd_bottom [expr {$x + 2.0}] $height
        }

        # Place the MIMs beside the second stage
        # Mirror XCCN, so that both top plates face the axis and the bottom-plate contacts the edges.
        set mim_y [expr {$ystage + 8.2}]
        foreach {name side net out} {XCCN -1 KN OUTN XCCP 1 KP OUTP} {
            set mx [expr {$xc + $side * ($stage_half + 1.5 + $mim_half)}]
            set mim [mimcell]
            box [u $mx] [u $mim_y] [u $mx] [u $mim_y]
            getcell $mim [expr {$side < 0 ? "h" : "0"}] child 0 0
            # Join bottom plate to output, top plate to K
            set bx [expr {$mx + $side * 7.9}]    ;# between capm (7.27) and the plate's via3 (8.51)
            lassign [expr {$out eq "OUTN" ? $outn_track : $outp_track}] low high
            via via2 $bx [expr {$stage_yb + ($low + $high) / 2}] 0.4 0.4
            rect metal2 $bx [expr {$stage_yb + $low}] $xc [expr {$stage_yb + $high}]
            rect metal4 [expr {$mx - $side * 6.0}] [expr {$mim_y - 0.5}] $vx($net) [expr {$mim_y + 0.5}]
            landing $net via3 $vx($net) $vx($net) [expr {$mim_y - 0.3}] [expr {$mim_y + 0.3}]
        }

        # Run the vertical wires
        foreach net {GN GP KN KP DN DP OUTN OUTP S KD VBN1} {
            vertical $net $vx($net)
        }
        foreach net {RST RSTB VBP VBPC VBNC} {
            vertical $net $vx($net) 0
            pin $net metal3 [expr {$vx($net) - 0.3}] 0 [expr {$vx($net) + 0.3}] 0.6
        }
        vertical CMC $vx(CMC) "" $height
        pin CMC metal3 [expr {$vx(CMC) - 0.3}] [expr {$height - 0.6}] \
            [expr {$vx(CMC) + 0.3}] $height

        # Bring the inputs in from the left edge
        # Enter at the lower row's mid-height and rise on met3 beside the end dummies to both straps.
        foreach {net offset jog} [list INP 0.45 [expr {$pair_x0 - 0.9}] INN -0.45 [expr {$pair_x0 - 2.0}]] {
            set yw [expr {$pair_yb + $pair_w / 2 + $offset}]
            rect metal2 0 [expr {$yw - 0.3}] [expr {$jog + 0.3}] [expr {$yw + 0.3}]
            via via2 $jog $yw 0.4 0.4
            pin $net metal2 0 [expr {$yw - 0.3}] 0.6 [expr {$yw + 0.3}]
            set ys [list $yw]
            foreach item $land($net) {
                lassign $item kind x0 x1 y0 y1
                set yc [expr {($y0 + $y1) / 2}]
                rect metal2 $jog [expr {$yc - 0.2}] [expr {$x0 + 0.5}] [expr {$yc + 0.2}]
                via via1 [expr {$x0 + 0.3}] $yc
                via via2 $jog $yc 0.4 0.4
                lappend ys $yc
            }
            rect metal3 [expr {$jog - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$jog + 0.3}] \
                [tcl::mathfunc::max {*}$ys]
        }

        # Extend the second-stage output tracks to the right edge
        foreach {net track} [list OUTN $outn_track OUTP $outp_track] {
            lassign $track low high
            rect metal2 $xc [expr {$stage_yb + $low}] $width [expr {$stage_yb + $high}]
            pin $net metal2 [expr {$width - 0.6}] [expr {$stage_yb + $low}] \
                $width [expr {$stage_yb + $high}]
        }

        # Label the supply straps
        pin VSS metal1 0 0 $width 2.4
        pin VDD metal1 0 [expr {$height - 2.4}] $width $height

        puts [format "midrac_opamp: %.2f x %.2f um" $width $height]
        select top cell
        writeall force midrac_opamp {*}[cellname list children midrac_opamp]
    }
}

# Generate the compensation MIM once (16 x 16 um)
proc opamp::mimcell {} {
    variable cells
    if {![info exists cells(mim)]} {
        set before [cellname list children midrac_opamp]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mimunit w 16 l 16
        set cells(mim) [lindex [lmap c [cellname list children midrac_opamp] {
            if {$c in $before} continue; set c}] 0]
        select cell mimunit
        delete
    }
    return $cells(mim)
}
