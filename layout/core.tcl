# Midrac core layout

set here [file dirname [file normalize [info script]]]
source [file join $here mdac.tcl]
source [file join $here cmfb.tcl]
source [file join $here opamp.tcl]

namespace eval core {
    # Block origins (um): MDAC, op-amp to its right past an 11 um channel, CMFB over the op-amp
    # with its CMC pin above the op-amp's
    variable mdac {0 0}
    variable opamp {193 0}
    variable cmfb {268.81 92}
    # Wire width and the two channels' first tracks and pitch
    variable w 0.6
    variable top_y 140.0
    variable bottom_y -3.0
    variable pitch 1.5
}

# Drawing helpers of the blocks (layout/mdac.tcl)
interp alias {} core::u {} draw::u
interp alias {} core::rect {} draw::rect

# Horizontal and vertical wires, centred on y or x
proc core::hwire {layer y x0 x1} {
    variable w
    rect $layer [expr {min($x0,$x1) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x0,$x1) + $w / 2}] [expr {$y + $w / 2}]
}
proc core::vwire {layer x y0 y1} {
    variable w
    rect $layer [expr {$x - $w / 2}] [expr {min($y0,$y1) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y0,$y1) + $w / 2}]
}

# Place a block at its origin
proc core::place {cell name origin} {
    lassign $origin x y
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell
    identify $name
}

# A block's pin in core coordinates: llx lly urx ury layer, and its centre
proc core::pin {cell port} {
    variable [string map {midrac_ ""} $cell]
    lassign [set [string map {midrac_ ""} $cell]] ox oy
    lassign $::pin($cell,$port) x0 y0 x1 y1 layer
    return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}] $layer]
}
proc core::centre {cell port} {
    lassign [pin $cell $port] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Label a core port on metal painted in the core cell over a block's pin
proc core::pin_port {name cell pin} {
    lassign [pin $cell $pin] x0 y0 x1 y1 layer
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Label a core port on a rectangle of the core's own wiring
proc core::port_at {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Run a pin's met3 stub to a met2 track, with the via at the track
proc core::stub {x y_pin y_track} {
    vwire metal3 $x $y_pin $y_track
    draw::via via2 $x $y_track
}

proc draw_midrac_core {} {
    draw_midrac_mdac
    draw_midrac_cmfb
    draw_midrac_opamp

    load midrac_core
    set draw::cell midrac_core
    core::place midrac_mdac XMDAC $core::mdac
    core::place midrac_opamp XOA $core::opamp
    core::place midrac_cmfb XCM $core::cmfb

    # Summing nodes: MDAC X to the op-amp inputs, met3 to a channel column, met2 into the pins
    foreach {x in column} {XP INP 188 XN INN 190} {
        lassign [core::centre midrac_mdac $x] xx xy
        lassign [core::centre midrac_opamp $in] ix iy
        core::hwire metal3 $xy $xx $column
        core::vwire metal3 $column $xy $iy
        draw::via via2 $column $iy
        core::hwire metal2 $iy $column $ix
    }

    # Network outputs: MDAC OUT to the CMFB's sense inputs over met4 columns
    foreach net {OUTN OUTP} column {184 186} {
        lassign [core::centre midrac_mdac $net] mx my
        lassign [core::centre midrac_cmfb $net] cx cy
        core::hwire metal3 $my $mx $column
        draw::via via3 $column $my
        core::vwire metal4 $column $my $cy
        draw::via via3 $column $cy
        core::hwire metal3 $cy $column $cx
    }

    # CMFB control: straight down to the op-amp's CMC pin
    lassign [core::pin midrac_cmfb CMC] x0 y0 x1 y1
    lassign [core::pin midrac_opamp CMC] a0 b0 a1 b1
    core::rect metal3 $x0 $b0 $x1 $y1

    # Supplies: MDAC and op-amp straps bridged on met1; CMFB VDD down a met2 riser, VSS down
    # a met2 bus right of the op-amp
    lassign [core::pin midrac_mdac VSS] m0 m1 m2 m3
    lassign [core::pin midrac_opamp VSS] o0 o1 o2 o3
    core::rect metal1 $m2 $o1 $o0 $o3
    lassign [core::pin midrac_mdac VDD] m0 m1 m2 m3
    lassign [core::pin midrac_opamp VDD] o0 o1 o2 o3
    core::rect metal1 $m2 $o1 $o0 $m3
    lassign [core::pin midrac_cmfb VDD] c0 c1 c2 c3
    set riser [expr {$c0 - 3.0}]
    core::rect metal1 [expr {$riser - 0.6}] $c1 $c0 $c3
    set low [expr {$o3 - 0.4}]
    draw::via via1 $riser $low
    core::vwire metal2 $riser $low [expr {($c1 + $c3) / 2}]
    draw::via via1 $riser [expr {($c1 + $c3) / 2}]
    lassign [core::pin midrac_cmfb VSS] c0 c1 c2 c3
    lassign [core::pin midrac_opamp VSS] o0 o1 o2 o3
    set bus [expr {$o2 + 3.0}]
    core::rect metal1 $c2 $c1 [expr {$bus + 0.6}] $c3
    core::rect metal1 $o2 $o1 [expr {$bus + 0.6}] $o3
    draw::via via1 $bus [expr {($o1 + $o3) / 2}]
    draw::via via1 $bus [expr {($c1 + $c3) / 2}]
    core::vwire metal2 $bus [expr {($o1 + $o3) / 2}] [expr {($c1 + $c3) / 2}]

    # Phase lines and references shared by the blocks: met2 tracks in a channel over the core
    # and one under it, joined by met3 columns left of the MDAC
    set top {P1 P1B P2 P2B P3 P3B VREFP VREFN}
    set bottom {P2 P2B VREFN P3 P3B}
    set columns {P2 -2.5 P2B -4.0 VREFN -5.5 P3 -7.0 P3B -8.5}
    set left -8.5
    foreach net $top {
        dict set ytop $net [expr {$core::top_y + $core::pitch * [lsearch $top $net]}]
    }
    foreach net $bottom {
        dict set ybottom $net [expr {$core::bottom_y - $core::pitch * [lsearch $bottom $net]}]
    }

    # Pins on each channel: block, pin, net
    set up {
        midrac_mdac P1 P1  midrac_mdac P1B P1B  midrac_mdac P3 P3  midrac_mdac P3B P3B
        midrac_mdac VREFP VREFP  midrac_mdac P3@r P3  midrac_mdac P2@r P2
        midrac_cmfb P1 P1  midrac_cmfb P1B P1B  midrac_cmfb P2 P2
        midrac_cmfb P2B P2B  midrac_cmfb VREFP VREFP  midrac_cmfb VREFN VREFN
    }
    set down {
        midrac_mdac P2 P2  midrac_mdac P2B P2B  midrac_mdac VREFN VREFN
        midrac_opamp RST P3  midrac_opamp RSTB P3B
    }
    foreach {cell pin net} $up {
        lassign [core::pin $cell $pin] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        core::stub $x $y0 [dict get $ytop $net]
        dict lappend xtop $net $x
    }
    foreach {cell pin net} $down {
        lassign [core::pin $cell $pin] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        core::stub $x $y1 [dict get $ybottom $net]
        dict lappend xbottom $net $x
    }

    # Tracks: from the left columns (or the leftmost pin) to the rightmost pin
    foreach net $top {
        set xs [dict get $xtop $net]
        set x0 [expr {[dict exists $columns $net] ? [dict get $columns $net] : [tcl::mathfunc::min {*}$xs]}]
        core::hwire metal2 [dict get $ytop $net] $x0 [tcl::mathfunc::max {*}$xs]
    }
    foreach net $bottom {
        set xs [dict get $xbottom $net]
        core::hwire metal2 [dict get $ybottom $net] [dict get $columns $net] [tcl::mathfunc::max {*}$xs]
    }
    foreach {net x} $columns {
        core::vwire metal3 $x [dict get $ybottom $net] [dict get $ytop $net]
        draw::via via2 $x [dict get $ybottom $net]
        draw::via via2 $x [dict get $ytop $net]
    }

    # Ports: shared nets on their top tracks, the rest on their blocks' pins
    set w2 [expr {$core::w / 2}]
    foreach net $top {
        set y [dict get $ytop $net]
        set x [expr {[tcl::mathfunc::max {*}[dict get $xtop $net]] - 1.5}]
        core::port_at $net metal2 [expr {$x - $w2}] [expr {$y - $w2}] [expr {$x + $w2}] [expr {$y + $w2}]
    }
    foreach pin {VINP VINN OUTP OUTN BP BN VCMI P1E P1EB P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB} {
        core::pin_port $pin midrac_mdac $pin
    }
    foreach pin {VBP VBPC VBNC} {
        core::pin_port $pin midrac_opamp $pin
    }
    core::pin_port OAP midrac_opamp OUTP
    core::pin_port OAN midrac_opamp OUTN
    core::pin_port VCMB midrac_cmfb VCMB
    lassign [core::pin midrac_mdac VSS] m0 m1 m2 m3
    core::port_at VSS metal1 [expr {$m2 + 2}] $m1 [expr {$m2 + 4}] $m3
    lassign [core::pin midrac_mdac VDD] m0 m1 m2 m3
    core::port_at VDD metal1 [expr {$m2 + 2}] $m1 [expr {$m2 + 4}] $m3

    # Write the core with its blocks and their device cells
    writeall force
    select top cell
    puts "midrac_core: [box width] x [box height] (internal units of 5 nm)"
    gds write midrac_core.gds
}

draw_midrac_core
quit -noprompt
