# Midrac CMFB layout

# Drawing helpers shared with the MDAC
source [file join [file dirname [file normalize [info script]]] mdac.tcl]

proc draw_midrac_cmfb {} {
    namespace upvar draw busx busx taps taps
    set draw::cell midrac_cmfb
    load midrac_cmfb
    snap internal
    box -1000 -1000 100000 100000
    select area
    delete
    set taps {}
    set width 57.0
    set height 44.4

    # Bus columns (um): pfet gates, pfet column, signals, nfet column, nfet gates, capacitors
    set busx {P1B@p 3.0 P2B@p 4.0 P1@n 22.7 P2@n 23.7}
    set pright 8.0
    set x 9.5
    # Mirror the P and N nets about CMC, which stays above the op-amp's CMC pin
    foreach net {BRP TRP VREFP OUTP CMC OUTN VREFN TRN BRN VCMB} {
        dict set busx $net $x
        set x [expr {$x + 1.0}]
    }
    set nleft 20.0

    # Transmission gates (lvt, Wn 1 / Wp 2.4 in two fingers), one pair a row, the N side's rows
    # mirroring the P side's
    set p sky130_fd_pr__pfet_01v8_lvt
    set n sky130_fd_pr__nfet_01v8_lvt
    set rows {}
    foreach {pname nname phase a b} {
        XS1B XS1A 1 BRP OUTP  XS1D XS1C 1 TRP CMC   XS2B XS2A 2 BRP VREFP  XS2D XS2C 2 TRP VCMB
        XS2H XS2G 2 TRN VCMB  XS2F XS2E 2 BRN VREFN XS1H XS1G 1 TRN CMC    XS1F XS1E 1 BRN OUTN} {
        lappend rows [list 2.86 \
            [list $pname $p 0.35 1.2 2 $pright 1 P${phase}B@p $a $b] \
            [list $nname $n 0.15 1.0 1 $nleft -1 P${phase}@n $a $b]]
    }
    draw::rows 41.0 0.48 $rows

    # Tap-ring ties: pfet rings to VDD, nfet rings to VSS
    draw::rect metal1 [expr {$pright - 0.115}] 10.0 [expr {$pright + 0.115}] $height
    draw::rect metal1 [expr {$nleft - 0.115}] 0 [expr {$nleft + 0.115}] 41.0

    # Stack the capacitors along the right edge, capm centres on one line; 2.4 um gaps hold a
    # top-plate track and a bottom-plate via kept 1.34 um from the next capm
    set xc 30.0
    set y 4.0
    foreach {name w top bottom} {XCSN 5.5 CMC OUTN  XCSP 5.5 CMC OUTP
                                 XCRN 3.9 TRN BRN  XCRP 3.9 TRP BRP} {
        set half [expr {$w / 2 + 0.2}]
        set yc [expr {$y + $half}]
        draw::unit $name [expr {$xc + 0.73}] $yc $w
        set edge [expr {$yc + $half}]

        # Top plate up into the gap above, then left to its bus
        set ty [expr {$edge + 0.6}]
        dict set top_y $name $ty
        draw::rect metal4 [expr {$xc - 0.5}] [expr {$yc + $w / 2 - 0.4}] [expr {$xc + 0.5}] [expr {$ty + 0.3}]
        draw::link $ty [dict get $busx $top] [expr {$xc + 0.5}] [list $top]

        # Bottom plate down into the gap below, then left on met4
        set by [expr {$y - 0.6}]
        draw::rect metal3 [expr {$xc - 0.3}] $by [expr {$xc + 0.3}] $y
        draw::via via3 $xc $by
        # OUTP and OUTN run on to pins 1.8 um long, their vias 1 um off the outline
        set left [expr {$bottom in {OUTP OUTN} ? 1.5 : [dict get $busx $bottom]}]
        draw::link $by $left $xc [list $bottom]
        if {$left == 1.5} {
            draw::via via3 1.5 $by
            draw::pin $bottom metal3 0 [expr {$by - 0.3}] 1.8 [expr {$by + 0.3}]
        }
        set y [expr {$edge + 2.4}]
    }

    # Place XCPC (18 um) right of the stack, its capm 1.34 um from the stack's met3 plates
    # Its bottom plate drops to the VSS strap; XCSN's CMC link runs on over the gap to its top plate.
    set w 18.0
    set xp [expr {$xc + 5.5 / 2 + 1.66 + 1.34 + $w / 2 + 0.25}]
    set yc [expr {4.0 + $w / 2 + 0.2}]
    draw::unit XCPC [expr {$xp + 0.73}] $yc $w
    draw::rect metal3 [expr {$xp - 2.0}] 1.1 [expr {$xp + 2.0}] 4.0
    draw::rect metal2 [expr {$xp - 2.0}] 1.1 [expr {$xp + 2.0}] 2.1
    draw::rect via2 [expr {$xp - 1.8}] 1.3 [expr {$xp + 1.8}] 1.9
    draw::rect via1 [expr {$xp - 1.8}] 1.3 [expr {$xp + 1.8}] 1.9
    set ty [dict get $top_y XCSN]
    draw::rect metal4 [expr {$xc + 0.5}] [expr {$ty - 0.3}] $xp [expr {$ty + 0.3}]

    # Run OUTP and OUTN over the same span, and the phase lines and references over the whole
    # height, so that each line passes both outputs alike
    set out_taps [concat [dict get $taps OUTP] [dict get $taps OUTN]]
    foreach net {OUTP OUTN} {
        dict lappend taps $net [tcl::mathfunc::min {*}$out_taps] [tcl::mathfunc::max {*}$out_taps]
    }
    foreach net {P1B@p P2B@p P1@n P2@n VREFP VREFN} {
        dict lappend taps $net 0.2 [expr {$height - 0.2}]
    }

    # Buses, run to their pins at the top or bottom edge
    draw::buses $height {P1B@p top P2B@p top VREFP top VCMB top VREFN top P1@n top P2@n top CMC bottom}

    # Supply straps
    draw::pin VSS metal1 0 0 $width 2.4
    draw::pin VDD metal1 0 [expr {$height - 2.4}] $width $height
    writeall force midrac_cmfb {*}[cellname list children midrac_cmfb]
}
