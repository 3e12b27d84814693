# Midrac sub-ADC layout

set here [file dirname [file normalize [info script]]]
source [file join $here mdac.tcl]

namespace eval subadc {
    # Track pitch (met2), wire width (met3) and the spacing kept between two tracks of one level,
    # vias included
    variable pitch 0.7
    variable wire 0.4
    variable clear 0.3
    # Nets of a comparator's N side for those of its P side (and back)
    variable sides {INP INN CIP CIN CRP CRN GP GN AP AN D1 D2 OP ON OPB ONB QI QBI QB Q SA5 SB3 VRA VRB}
    # Phase and reference nets, tracked apart in each half
    variable split {P1 P1B P1C P2 P2B VRA VRB VLO}
    # MIM unit: cap_mim_m3_1 2.3 um square, turned so that its bottom contact faces a channel.
    # Columns 3.84 um apart keep a plate's met3 1.34 um from the next capm.
    variable mim_cols 3.84
    variable mim_rows 12.1
    # Columns left of the comparator's axis (um): array exits, then the lines that the sub-ADC runs
    # through both comparators and the select gates (the right side mirrors them), 1.4 um apart to
    # keep their coupling low. VSS keeps the top plates' exit off the bottom plates'. Only the
    # lines that stay still from the sampling to P1E's fall run there.
    variable exits {GP -26.2 CIP -28.2 CRP -29.2}
    variable lines {VSS -27.2 P1B -30.6 P1 -32.0 P2 -33.4 P2B -34.8 VREFN -36.2 VREFP -37.6 VDD -39.0}
    # Wires inside the rows: the strobe and P1B beside the latch rows (a met4 jog joins P1B to its
    # line), the decisions and the bias beside the latch, the input bus just outside the input
    # switches. The nets that move at the strobe stay 9 um or more off the bus.
    variable columns {P1C -7.6 P1B -8.6 QB -9.6 Q -10.6 IB -13.0 INP -22.6}

    variable cell
    variable cells
    variable rows
    variable wires
}

# Convert um to internal units, paint, place vias (layout/mdac.tcl)
interp alias {} subadc::u {} draw::u
interp alias {} subadc::rect {} draw::rect
interp alias {} subadc::via {} draw::via

# N-side key of a P-side key and back; shared nets stay
proc subadc::mirror {key} {
    variable sides
    lassign [split $key @] net tag
    foreach {p n} $sides {
        if {$net eq $p} { set net $n; break }
        if {$net eq $n} { set net $p; break }
    }
    set tag [string map {l r r l} $tag]
    return [expr {$tag eq "" ? $net : "$net@$tag"}]
}

# A P-side net on the left (side -1), its N-side image on the right
proc subadc::own {net side} {
    return [expr {$side < 0 ? $net : [mirror $net]}]
}

# Net of a track key (NET or NET@tag)
proc subadc::net {key} {
    return [lindex [split $key @] 0]
}

# Line position of a through net on the side of x
proc subadc::line {net side} {
    variable lines
    return [expr {$side * -[dict get $lines $net]}]
}

# Position of a net's wire inside the rows on the side of x
proc subadc::column {net side} {
    variable columns
    return [expr {$side * -[dict get $columns $net]}]
}

# Generate one transistor unit (nf 1, gate contact on top, no guard ring) once and measure it
proc subadc::device {model w l} {
    variable cells
    variable cell
    set key $model/$w/$l
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set name [draw::prototype [string map {. p} midrac_subadc_${model}_${w}_${l}] \
        sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]

    # Measure diffusion and gate pad in the unit's own coordinates
    load $name
    select top cell
    select area [expr {[string match p* $model] ? "pdiff" : "ndiff"}]
    lassign [select bbox] x0 y0 x1 y1
    box -20000 [expr {$y1 + 1}] 20000 20000
    select area metal1
    lassign [select bbox] px0 py0 px1 py1
    load $cell
    set scale 0.005
    set cells($key) [dict create cell $name y0 [expr {$y0 * $scale}] \
        padlo [expr {($py0 - $y1) * $scale}] padhi [expr {($py1 - $y1) * $scale}]]
    return $cells($key)
}

# Place units outwards from the diffusion edge at x0 (dir -1 left, +1 right); entries are
# {model w l gate near far} or {gap um}; returns {x model w l gate left right}
proc subadc::pack {x0 dir entries} {
    set edge $x0
    set placed {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set edge [expr {$edge + $dir * [lindex $entry 1]}]
            continue
        }
        lassign $entry model w l gate near far
        set x [expr {$edge + $dir * ($l / 2.0 + 0.29)}]
        set edge [expr {$x + $dir * ($l / 2.0 + 0.29 + 0.32)}]
        set pair [expr {$dir < 0 ? [list $far $near] : [list $near $far]}]
        lappend placed [list [format %.3f $x] $model $w $l $gate {*}$pair]
    }
    return $placed
}

# Units of both halves about the axis: the P side's entries (from the axis outwards) on the left,
# their mirror images with N-side nets on the right; an entry's optional seventh element replaces
# its mirror image
proc subadc::halves {entries} {
    set left {}
    set right {}
    foreach entry $entries {
        lappend left [lrange $entry 0 5]
        if {[lindex $entry 0] eq "gap"} {
            lappend right $entry
        } elseif {[llength $entry] > 6} {
            lappend right [lindex $entry 6]
        } else {
            lassign $entry model w l gate near far
            lappend right [list $model $w $l [mirror $gate] [mirror $near] [mirror $far]]
        }
    }
    return [concat [pack -0.16 -1 [sided $left l]] [pack 0.16 1 [sided $right r]]]
}

# Tag the phase and reference nets of one half (@l, @r), and gates tied to a supply: each half's
# tracks run to its own lines
proc subadc::sided {entries side} {
    variable split
    return [lmap entry $entries {
        if {[lindex $entry 0] ne "gap"} {
            foreach i {3 4 5} {
                set net [lindex $entry $i]
                if {$net in $split || ($i == 3 && $net in {VDD VSS})} {
                    lset entry $i $net@$side
                }
            }
        }
        set entry
    }]
}

# Declare a row of units: kind p (VDD taps) or n (VSS taps), and the keys in the order that the
# tracks take levels (first nearest the devices)
proc subadc::row {name kind units gate_order sd_order} {
    variable rows
    dict set rows $name [dict create kind $kind units $units gorder $gate_order sorder $sd_order]
}

# Declare a met3 wire at x: it lands on every track of its keys in the rows listed, plus landings
# {y via2|via3|none}. A key g:KEY or s:KEY makes that track in the gate or source/drain zone if the
# row has none. Mode 1 draws the wire, 0 leaves it to the level above (a line through the block)
# and records its landings, -1 only extends the tracks to x.
proc subadc::wire {keys x rownames {landings {}} {mode 1}} {
    variable wires
    lappend wires [list $keys $x $rownames $landings $mode]
}

# Zone and key of a wire's key
proc subadc::zone_key {key} {
    if {[string match {[gs]:*} $key]} {
        return [list [string index $key 0] [string range $key 2 end]]
    }
    return [list "" $key]
}

# Connection points of a row: {zone key x}; zone g (gate tracks) or s (source/drain tracks)
proc subadc::points {name} {
    variable rows
    set supply [expr {[dict get $rows $name kind] eq "p" ? "VDD" : "VSS"}]
    set found {}
    foreach unit [dict get $rows $name units] {
        lassign $unit x model w l gate left right
        set s [expr {$l / 2.0 + 0.145}]
        if {$gate ne ""} {
            lappend found [list g $gate $x]
        }
        foreach net [list $left $right] sx [list [expr {$x - $s}] [expr {$x + $s}]] {
            if {$net ne $supply} {
                lappend found [list s $net $sx]
            }
        }
    }
    return $found
}

# Give every track of every row its x extent and level
proc subadc::route {} {
    variable rows
    variable wires
    variable clear
    foreach name [dict keys $rows] {
        set extent {}
        foreach point [points $name] {
            lassign $point zone key x
            dict lappend extent $zone/$key $x
        }
        # Extend tracks to the wires that land on them
        set room {}
        dict for {k xs} $extent {
            foreach x $xs {
                dict lappend room $k [expr {$x - 0.15}] [expr {$x + 0.15}]
            }
        }
        # (first the tracks that wires make, then the landings on all tracks)
        foreach pass {make land} {
            foreach w $wires {
                lassign $w keys x rownames landings mode
                if {$name ni $rownames} continue
                set hit 0
                set pad [expr {$mode < 0 ? 0.15 : 0.3}]
                foreach item $keys {
                    lassign [zone_key $item] made key
                    if {($pass eq "make") != ($made ne "")} continue
                    foreach zone {g s} {
                        if {[dict exists $extent $zone/$key] || $zone eq $made} {
                            dict lappend extent $zone/$key $x
                            dict lappend room $zone/$key [expr {$x - $pad}] [expr {$x + $pad}]
                            set hit 1
                        }
                    }
                }
                if {!$hit && $pass eq "land" && ![string match {[gs]:*} [lindex $keys 0]]} {
                    error "subadc: wire $keys at $x meets no track in row $name"
                }
            }
        }

        # Levels: keys in the row's order, each with its mirror image where they do not overlap
        set levels {}
        foreach zone {g s} orderkey {gorder sorder} {
            set keys [lmap k [dict keys $extent] {
                if {[string index $k 0] ne $zone} continue
                string range $k 2 end
            }]
            # Each entry stands for the net, its mirror image and both halves' tracks of them
            set order {}
            foreach entry [dict get $rows $name $orderkey] {
                foreach base [list $entry [mirror $entry]] {
                    lappend order $base $base@l $base@r
                }
            }
            foreach key $keys {
                if {$key ni $order} {
                    error "subadc: row $name has no $zone level order for $key"
                }
            }
            set used {}
            foreach key $order {
                if {$key ni $keys || [dict exists $levels $zone/$key]} continue
                set group [list $key]
                set twin [mirror $key]
                if {$twin ne $key && $twin in $keys && ![dict exists $levels $zone/$twin]} {
                    lassign [span [dict get $room $zone/$key]] a0 a1
                    lassign [span [dict get $room $zone/$twin]] b0 b1
                    if {$a1 + $clear < $b0 || $b1 + $clear < $a0} {
                        lappend group $twin
                    }
                }
                set level 0
                while {1} {
                    set free 1
                    foreach k $group {
                        lassign [span [dict get $room $zone/$k]] a0 a1
                        foreach item $used {
                            lassign $item l b0 b1
                            if {$l == $level && $a0 < $b1 + $clear && $b0 < $a1 + $clear} {
                                set free 0
                            }
                        }
                    }
                    if {$free} break
                    incr level
                }
                foreach k $group {
                    lassign [span [dict get $room $zone/$k]] a0 a1
                    lappend used [list $level $a0 $a1]
                    dict set levels $zone/$k $level
                }
            }
        }
        dict set rows $name extent $extent
        dict set rows $name levels $levels
        puts "subadc: row $name levels $levels"
    }
}

# Lowest and highest of a list of x
proc subadc::span {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Draw a row with the top of its gate tracks at top; returns the y of its bottom edge
proc subadc::draw_row {name top x0 x1} {
    variable rows
    variable pitch
    variable cell
    set row [dict get $rows $name]
    set pmos [expr {[dict get $row kind] eq "p"}]
    set supply [expr {$pmos ? "VDD" : "VSS"}]
    set levels [dict get $row levels]
    set ng 0
    set ns 0
    dict for {k level} $levels {
        if {[string index $k 0] eq "g"} {
            set ng [expr {max($ng, $level + 1)}]
        } else {
            set ns [expr {max($ns, $level + 1)}]
        }
    }

    # Stack the row: gate tracks, pads, diffusions, source/drain tracks, tap
    set wmax 0
    set height 0
    foreach unit [dict get $row units] {
        lassign $unit x model w l
        set dev [device $model $w $l]
        set wmax [expr {max($wmax, $w)}]
        set height [expr {max($height, $w + [dict get $dev padhi])}]
    }
    # Align the diffusions' bottoms, so that source/drain wiring runs short
    set gate0 [expr {$top - 0.45 - ($ng - 1) * $pitch}]
    set dbottom [expr {$gate0 - 0.45 - $height}]
    set dtop [expr {$dbottom + $wmax}]
    set sd0 [expr {$dbottom - 0.55}]
    set taphi [expr {$ns > 0 ? $sd0 - ($ns - 1) * $pitch - 0.55 : $dbottom - 0.45}]
    set taplo [expr {$taphi - 0.6}]
    dict set rows $name y [dict create gate0 $gate0 sd0 $sd0 taplo $taplo taphi $taphi dtop $dtop]

    # Place the units and wire their gates and strips
    set tx0 1e9
    set tx1 -1e9
    foreach unit [dict get $row units] {
        lassign $unit x model w l gate left right
        set dev [device $model $w $l]
        set yb $dbottom
        box [u $x] [u [expr {$yb - [dict get $dev y0]}]] [u $x] [u [expr {$yb - [dict get $dev y0]}]]
        getcell [dict get $dev cell] child 0 0
        set half [expr {$l / 2.0 + 0.29}]
        set tx0 [expr {min($tx0, $x - $half)}]
        set tx1 [expr {max($tx1, $x + $half)}]
        set s [expr {$l / 2.0 + 0.145}]
        set pady0 [expr {$yb + $w + [dict get $dev padlo]}]
        set pady1 [expr {$yb + $w + [dict get $dev padhi]}]
        if {$gate eq ""} {
            # Short a dummy's gate to its strips on met1, and the strips to the tap
            rect metal1 [expr {$x - $half + 0.03}] $yb [expr {$x + $half - 0.03}] $pady1
            rect metal1 [expr {$x - $s - 0.115}] $taphi [expr {$x - $s + 0.115}] $yb
            continue
        }
        set gy [expr {$gate0 + [dict get $levels g/$gate] * $pitch}]
        rect metal1 [expr {$x - 0.13}] $pady0 [expr {$x + 0.13}] [expr {$gy + 0.19}]
        strip_via $x $gy
        foreach net [list $left $right] sx [list [expr {$x - $s}] [expr {$x + $s}]] {
            if {$net eq $supply} {
                rect metal1 [expr {$sx - 0.115}] $taphi [expr {$sx + 0.115}] [expr {$yb + 0.05}]
                continue
            }
            set sy [expr {$sd0 - [dict get $levels s/$net] * $pitch}]
            rect metal1 [expr {$sx - 0.115}] [expr {$sy - 0.19}] [expr {$sx + 0.115}] [expr {$yb + 0.05}]
            strip_via $sx $sy
        }
    }

    # Draw the tracks over their extents
    dict for {k xs} [dict get $row extent] {
        lassign [span $xs] a b
        set y [track_y $name $k]
        rect metal2 [expr {$a - 0.15}] [expr {$y - 0.2}] [expr {$b + 0.15}] [expr {$y + 0.2}]
    }

    # Draw the tap strip, run on met1 to the supply line of each side
    set tapdiff [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    set tapcont [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]
    set tx0 [expr {$tx0 - 0.3}]
    set tx1 [expr {$tx1 + 0.3}]
    rect $tapdiff $tx0 $taplo $tx1 $taphi
    rect $tapcont [expr {$tx0 + 0.2}] [expr {$taplo + 0.2}] [expr {$tx1 - 0.2}] [expr {$taphi - 0.2}]
    rect locali [expr {$tx0 + 0.1}] [expr {$taplo + 0.1}] [expr {$tx1 - 0.1}] [expr {$taphi - 0.1}]
    rect viali [expr {$tx0 + 0.2}] [expr {$taplo + 0.2}] [expr {$tx1 - 0.2}] [expr {$taphi - 0.2}]
    rect metal1 $x0 $taplo $x1 $taphi
    if {$pmos} {
        rect nwell [expr {$tx0 - 0.7}] [expr {$taplo - 0.3}] [expr {$tx1 + 0.7}] [expr {$dtop + 0.6}]
    }
    puts [format "subadc: %s row %s, tracks %d + %d, y %.2f to %.2f" $cell $name $ng $ns $top [expr {$taplo - 0.3}]]
    return [expr {$taplo - 0.3}]
}

# Via1 on a strip or gate extension, met1 0.06 um past the cut's ends
proc subadc::strip_via {x y} {
    draw::centred metal1 $x $y 0.13 0.19
    draw::centred metal2 $x $y 0.13 0.13
    draw::centred via1 $x $y 0.13 0.13
}

# y of a track of a drawn row
proc subadc::track_y {name k} {
    variable rows
    variable pitch
    set level [dict get $rows $name levels $k]
    if {[string index $k 0] eq "g"} {
        return [expr {[dict get $rows $name y gate0] + $level * $pitch}]
    }
    return [expr {[dict get $rows $name y sd0] - $level * $pitch}]
}

# Draw the declared wires: met3 over their landings, via2 on tracks, via3 on met4 landings.
# Wires left to the level above record their landings in ::tap(cell) instead.
proc subadc::draw_wires {} {
    variable rows
    variable wires
    variable wire
    variable cell
    foreach w $wires {
        lassign $w keys x rownames landings mode
        set ys {}
        foreach name $rownames {
            foreach item $keys {
                set key [lindex [zone_key $item] 1]
                foreach zone {g s} {
                    if {![dict exists $rows $name levels $zone/$key]} continue
                    set y [track_y $name $zone/$key]
                    lappend ys $y
                    if {$mode > 0} {
                        via via2 $x $y
                    } elseif {$mode == 0} {
                        tap [net $key] $x $y
                    }
                }
            }
        }
        foreach landing $landings {
            lassign $landing y type
            lappend ys $y
            if {$type ne "none"} {
                via $type $x $y
            }
        }
        if {$mode > 0} {
            lassign [span $ys] y0 y1
            rect metal3 [expr {$x - $wire / 2}] [expr {$y0 - 0.3}] [expr {$x + $wire / 2}] [expr {$y1 + 0.3}]
            bridge $x $ys
        }
    }
}

# Join the via pads of one wire on neighbouring tracks
proc subadc::bridge {x ys} {
    set ys [lsort -real $ys]
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 1.0} {
            rect metal2 [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
            rect metal3 [expr {$x - 0.3}] $a [expr {$x + 0.3}] $b
        }
    }
}

# Record a landing for the level above: a net's metal (met1 or met2) at x y in this cell
proc subadc::tap {net x y {layer metal2}} {
    variable cell
    lappend ::tap($cell) [list $net $x $y $layer]
}

# Start an empty cell
proc subadc::start {name} {
    variable cell
    variable rows
    variable wires
    set cell $name
    set rows {}
    set wires {}
    set ::tap($name) {}
    load $name
    snap internal
    box -100000 -100000 100000 100000
    select area
    delete
}

# Generate the MIM unit once
proc subadc::mim {} {
    variable cells
    variable cell
    if {![info exists cells(mim)]} {
        set cells(mim) [draw::prototype midrac_subadc_mim sky130_fd_pr__cap_mim_m3_1 w 2.3 l 2.3]
    }
    return $cells(mim)
}

# Place a MIM unit with its capm centred at x y and its bottom contact up (s 1) or down (s -1)
proc subadc::mim_unit {x y s} {
    set unit [mim]
    box [u $x] [u [expr {$y + $s * 0.73}]] [u $x] [u [expr {$y + $s * 0.73}]]
    getcell $unit [expr {$s > 0 ? 270 : 90}] child 0 0
}

# Draw the threshold network's array below ytop; returns the met2/met4 landings of each net at
# its exit column and the array's bottom
proc subadc::array {ytop} {
    variable mim_cols
    variable mim_rows
    variable exits

    # Common-centroid order of columns -5..5: units of both halves point-symmetric about the
    # centre (P for N), CR spread among CI; D marks a dummy
    set pattern {
        1  {CRP CIP CIP CIN CRN D CIN CRN CIN CRP CIP}
        0  {D D CIN CRN CIN D CIP CRP CIP D D}
        -1 {CIN CRN CIP CRP CIP D CRP CIP CIN CIN CRN}
    }
    set ytopdummy [expr {$ytop - 2.81}]
    set yrow(1) [expr {$ytopdummy - 7.2}]
    set yrow(0) [expr {$yrow(1) - $mim_rows}]
    set yrow(-1) [expr {$yrow(0) - $mim_rows}]
    set ybottomdummy [expr {$yrow(-1) - 7.2}]
    set xring [expr {6 * $mim_cols}]

    # Channel tracks beside each active row, from its capm centre: bottom plates on met2 (P
    # nets above P units, N nets below N units), top plates on met4 past them, 1 um clear of the
    # other half's bottom-plate tracks
    set bottom_track {CIP 3.4 CRP 4.1 CIN -3.4 CRN -4.1}
    set top_net {CIP GP CRP GP CIN GN CRN GN}

    # Place the units: P units with their bottom contact up, N units down
    set landings {}
    foreach {r units} $pattern {
        set y $yrow($r)
        set c -5
        foreach name $units {
            set x [expr {$c * $mim_cols}]
            if {$name eq "D"} {
                set s [expr {$r > 0 || ($r == 0 && $c <= 0) ? 1 : -1}]
                dummy $x $y $s
            } else {
                set s [expr {[string index $name 2] eq "P" ? 1 : -1}]
                mim_unit $x $y $s
                # Bottom plate: met3 on from the contact to its track, via2 onto it
                set ty [expr {$y + [dict get $bottom_track $name]}]
                rect metal3 [expr {$x - 0.3}] [expr {$y + $s * 2.7}] [expr {$x + 0.3}] $ty
                via via2 $x $ty
                dict lappend landings $name/[expr {$s > 0 ? "up" : "down"}]/$r $x
                # Top plate: met4 from the far side of the capm to its track
                set top [dict get $top_net $name]
                set ty [expr {$y - $s * 5.6}]
                set edge [expr {$y - $s * 0.9}]
                rect metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$ty - $s * 0.3}]
                dict lappend landings $top/[expr {$s > 0 ? "down" : "up"}]/$r $x
            }
            incr c
        }
    }

    # Dummy ring: top and bottom rows and the columns at -6 and 6
    for {set c -6} {$c <= 6} {incr c} {
        dummy [expr {$c * $mim_cols}] $ytopdummy 1
        dummy [expr {$c * $mim_cols}] $ybottomdummy -1
    }
    foreach r {1 0 -1} {
        dummy [expr {-$xring}] $yrow($r) 1
        dummy $xring $yrow($r) -1
    }

    # Join the dummies on met3: the ring, the centre column and the row-0 dummies beside the ring
    rect metal3 [expr {-$xring - 1.35}] [expr {$ytopdummy - 1.35}] [expr {$xring + 1.35}] [expr {$ytopdummy + 2.81}]
    rect metal3 [expr {-$xring - 1.35}] [expr {$ybottomdummy - 2.81}] [expr {$xring + 1.35}] [expr {$ybottomdummy + 1.35}]
    foreach x [list [expr {-$xring}] 0 $xring] {
        rect metal3 [expr {$x - 1.35}] $ybottomdummy [expr {$x + 1.35}] $ytopdummy
    }
    rect metal3 [expr {-$xring}] [expr {$yrow(0) - 1.35}] [expr {-4 * $mim_cols + 1.35}] [expr {$yrow(0) + 2.81}]
    rect metal3 [expr {4 * $mim_cols - 1.35}] [expr {$yrow(0) - 2.81}] $xring [expr {$yrow(0) + 1.35}]

    # Run every track from its farthest unit to its exit column (P nets left, N nets right)
    set out {}
    foreach key [dict keys $landings] {
        lassign [split $key /] name side r
        set xs [dict get $landings $key]
        set y $yrow($r)
        if {$name in {GP GN}} {
            set ty [expr {$y + ($side eq "up" ? 5.6 : -5.6)}]
            set layer metal4
        } else {
            set ty [expr {$y + [dict get $bottom_track $name]}]
            set layer metal2
        }
        set p [expr {[string index $name end] eq "P"}]
        set xe [expr {($p ? 1 : -1) * [dict get $exits [expr {$p ? $name : [mirror $name]}]]}]
        set far [expr {$p ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        set half [expr {$layer eq "metal4" ? 0.3 : 0.2}]
        rect $layer [expr {min($far, $xe) - 0.3}] [expr {$ty - $half}] [expr {max($far, $xe) + 0.3}] [expr {$ty + $half}]
        dict lappend out $name [list $ty [expr {$layer eq "metal4" ? "via3" : "via2"}]]
    }

    # Tie the ring to VSS on met2 straps over its top and bottom rows, out to the supply lines.
    # The straps shield the channels' tracks from the tracks above and below the array, which
    # Magic couples up to 8 um away.
    foreach yv [list [expr {$ytopdummy + 2.0}] [expr {$ybottomdummy - 2.0}]] {
        set xs [line VSS 1]
        rect metal2 [expr {-$xs - 0.3}] [expr {$yv - 0.3}] [expr {$xs + 0.3}] [expr {$yv + 0.3}]
        foreach side {-1 1} {
            via via2 [expr {$side * $xring}] $yv
            tap VSS [expr {$side * $xs}] $yv
        }
    }
    return [dict create landings $out bottom [expr {$ybottomdummy - 2.81}]]
}

# Place a dummy unit with its top plate tied to its bottom contact on met4
proc subadc::dummy {x y s} {
    mim_unit $x $y $s
    rect metal4 [expr {$x - 0.955}] [expr {$y - $s * 0.955}] [expr {$x + 0.955}] [expr {$y + $s * 2.79}]
}

proc draw_midrac_comp {} {
    namespace upvar subadc exits exits lines lines
    subadc::start midrac_comp

    # Threshold network
    set array [subadc::array 0]

    # Rows under it, each half from the axis outwards. A strip of a reference faces a half's own
    # net only inside a switch, and each of CI and CR meets both references so: CI's reset beside
    # an off copy of it on the other reference. Cross-coupled gates (@x) sit at the axis, so that
    # the tracks that cross it stay short.
    set pvt pfet_01v8_lvt
    set p pfet_01v8
    set nvt nfet_01v8_lvt
    set n nfet_01v8
    set dummy_p [list $p 1 0.15 {} VDD VDD]

    # Preamplifier pair in two rows (B A | B A over A B | A B) with end dummies; the second row
    # swaps the drains' track order, so that AP and AN see the same neighbours. The first row
    # also holds the tail and bias, and the P-side threshold switches, the input switches
    # outermost beside the bus.
    subadc::row pair1 p [subadc::halves [list \
        [list $pvt 3 0.5 GP@c TL AP] [list $pvt 3 0.5 GN@c TL AN] [list $pvt 3 0.5 {} VDD VDD] {gap 0.5} \
        [list $p 2 1 PB TL VDD] [list $p 2 1 PB TL VDD] [list $p 2 1 PB PB VDD] {gap 1.8} \
        [list $p 2 0.15 P2B CRP VRA] [list $p 2 0.15 P1B VRB CRP] \
        [list $p 2 0.15 VDD CIP VRA] [list $p 2 0.15 P2B VRB CIP] {gap 0.5} \
        [list $pvt 4 0.35 P1B CIP INP] [list $pvt 4 0.35 P1B INP CIP] [list $pvt 4 0.35 P1B CIP INP]]] \
        {GP@s GP@c GN@c PB P1B P2B VDD} {TL AP AN PB CIP CRP INP VDD VRA VRB}
    subadc::row pair2 p [subadc::halves [list \
        [list $pvt 3 0.5 GN@c TL AN] [list $pvt 3 0.5 GP@c TL AP] [list $pvt 3 0.5 {} VDD VDD]]] \
        {GN@c GP@c} {TL AN AP}

    # Preamplifier loads, the bias mirror, N-side threshold switches (input switches outermost)
    subadc::row load n [subadc::halves [list \
        [list $nvt 0.5 1 AN@x VSS AP] [list $nvt 1 1 AP VSS AP] {gap 0.5} \
        [list $n 1 2 IB VSS PB] [list $n 1 2 IB VSS IB] {gap 1.8} \
        [list $n 0.42 0.15 P2 VRA CRP] [list $n 0.42 0.15 P1 CRP VRB] [list $n 0.42 0.15 VSS VRA CIP] \
        [list $n 0.42 0.15 P2 CIP VRB] [list $n 0.42 0.15 P2 VLO GP] {gap 0.5} \
        [list $nvt 2.5 0.15 P1 CIP INP] [list $nvt 2.5 0.15 P1 INP CIP]]] \
        {P1 P2 VSS IB AP AN@x} {AP AN PB GP CIP CRP INP IB VLO VRA VRB}

    # StrongARM latch: cross-coupled PMOS, input pair, tail, then the OP buffer
    subadc::row latchp p [subadc::halves [list \
        [list $p 2 0.15 ON@x OP D1] {gap 0.5} [list $pvt 4 0.35 AP D1 T] {gap 0.5} \
        [list $p 3 0.15 P1C T T0] [list $p 3 0.15 P1B T0 VDD] [list $p 2 0.15 OP OPB VDD]]] \
        {P1C P1B VDD AP OP ON@x} {OP D1 T T0 OPB}

    # Cross-coupled NMOS, resets, the OP buffer; the crossing tracks in the other order than in
    # the PMOS row, so that OP and ON each take the lower one once
    subadc::row latchn n [subadc::halves [list \
        [list $n 2 0.15 ON@x OP VSS] [list $n 0.42 0.15 P1C OP VSS] [list $n 0.42 0.15 P1B OP VSS] \
        [list $n 0.42 0.15 P1C D1 VSS] [list $n 1 0.15 OP OPB VSS]]] \
        {P1C P1B VSS OP OP@x} {OP D1 OPB}

    # SR latch pull-ups and output buffers; the QI side's hold enable faces two dummies
    set srp [subadc::halves [list \
        [list $p 1 0.15 QBI@x QI SA3 [list $p 1 0.15 QI@x QBI VDD]] \
        [list $p 1 0.15 P1C SA3 SA2 $dummy_p] [list $p 1 0.15 P1B SA2 VDD $dummy_p] \
        [list $p 2 0.15 OPB QI VDD] [list $p 4 0.15 QI QB VDD]]]
    subadc::row srp p $srp {P1C P1B VDD OPB QI QBI@x} {QI SA3 SA2 QB}

    # SR latch pull-downs, output buffers, the MOS capacitor on QI facing a dummy
    subadc::row srn n [subadc::halves [list \
        [list $n 2 0.15 QBI@x SA5 VSS [list $n 2 0.15 QI@x SB3 VSS]] [list $n 2 0.15 OPB SA5 QI] \
        [list $n 2 0.15 QI QB VSS] {gap 0.3} [list $n 1.5 1 QI VSS VSS [list $n 1.5 1 {} VSS VSS]]]] \
        {OPB QI QI@x} {SA5 QI QB}

    # QI's bleed: two long devices in series across the axis
    subadc::row bleed n [subadc::halves [list \
        [list $n 0.42 15 IB SL1 QI [list $n 0.42 15 IB SL1 VSS]]]] \
        {IB} {SL1 QI}

    # Array exits, each pair over the same height: down the sides to the switches and the pair
    set landings [dict get $array landings]
    foreach {net x} $exits {
        set twin [subadc::mirror $net]
        set tops {}
        foreach key [list $net $twin] {
            lappend tops [lindex [subadc::span [lmap l [dict get $landings $key] {lindex $l 0}]] 1]
        }
        set top [tcl::mathfunc::max {*}$tops]
        foreach key [list $net $twin] side {-1 1} {
            set keys [expr {$key in {GP GN} ? [list $key@s $key] : $key}]
            subadc::wire $keys [expr {$side * -$x}] {pair1 load} \
                [concat [dict get $landings $key] [list [list $top none]]]
        }
    }

    foreach side {-1 1} {
        set half [expr {$side < 0 ? "l" : "r"}]

        # The pair's gates in both rows join the exit's track at a jog beside the pair, so that
        # both sides' gate tracks match
        set g [subadc::own GP $side]
        subadc::wire [list g:$g@s $g@c] [expr {$side * 7.6}] pair1
        subadc::wire $g@c [expr {$side * 7.6}] {pair1 pair2}

        # Nets of each half beside the axis; the cross-coupled gates' tracks land on their wires
        foreach {net x rownames} {
            AP 3.0 {pair1 pair2 load latchp} OP 1.0 {latchp latchn} D1 2.0 {latchp latchn}
            OPB 5.0 {latchp latchn srp srn} QI 0.6 {srp srn} QB 2.2 {srp srn}} {
            set k [subadc::own $net $side]
            subadc::wire [list $k $k@x] [expr {$side * $x}] $rownames
        }
        subadc::wire PB [expr {$side * 11.0}] {pair1 load}
        if {$side < 0} {
            subadc::wire QI -0.6 {srp srn bleed}
        }

        # The bias from the mirror to the bleed beside the latch rows, on both sides alike
        subadc::wire IB [subadc::column IB $side] {load bleed}

        # Wires of the level above: phases and references of each half on the lines, the strobe,
        # outputs and input on their columns
        foreach {net rownames} {P1B pair1 P1 load P2 load P2B pair1} {
            subadc::wire $net@$half [subadc::line $net $side] $rownames {} 0
        }
        foreach net {P1C P1B} {
            subadc::wire $net@$half [subadc::column $net $side] {latchp latchn srp} {} 0
        }
        foreach net {QB Q} {
            subadc::wire $net [subadc::column $net $side] srn {} 0
        }
        subadc::wire [subadc::own INP $side] [subadc::column INP $side] {pair1 load} {} 0
        foreach ref {VREFN VREFP} {
            foreach {net rownames} {VRA {pair1 load} VRB {pair1 load} VLO load} {
                subadc::wire $net@$half [subadc::line $ref $side] $rownames {} 0
            }
        }

        # Shields on the supplies: between the switches' own tracks and the references' in the pair
        # row, between the phases' gate tracks and the others in the latch rows; the off switches'
        # gates
        subadc::wire g:VDD@$half [subadc::line VDD $side] pair1 {} 0
        subadc::wire g:VSS@$half [subadc::line VSS $side] load {} 0
        subadc::wire s:VDD@$half [subadc::line VDD $side] pair1 {} 0
        subadc::wire s:VDD@$half [expr {$side * 12.3}] pair1 {} -1
        foreach {row supply} {latchp VDD latchn VSS srp VDD} {
            subadc::wire g:$supply@$half [subadc::line $supply $side] $row {} 0
            subadc::wire g:$supply@$half [expr {$side * 0.3}] $row {} -1
        }
    }
    subadc::wire TL 0 {pair1 pair2}

    # Phase tracks over the dummies that face the hold enable, as over the enable itself
    foreach unit $srp {
        lassign $unit x model w l gate
        if {$gate in {P1C@l P1B@l}} {
            set twin [string map {@l @r} $gate]
            subadc::wire g:$twin [expr {-$x}] srp {} -1
            subadc::wire $twin [subadc::column [subadc::net $gate] 1] srp {} 0
        }
    }
    subadc::route

    # Stack the rows under the array
    set y [expr {[dict get $array bottom] - 2.0}]
    set x0 [subadc::line VDD -1]
    set x1 [subadc::line VDD 1]
    foreach name {pair1 pair2 load latchp latchn srp srn bleed} {
        set y [expr {[subadc::draw_row $name $y $x0 $x1] - 0.4}]
        set supply [expr {[dict get $subadc::rows $name kind] eq "p" ? "VDD" : "VSS"}]
        set ty [expr {([dict get $subadc::rows $name y taplo] + [dict get $subadc::rows $name y taphi]) / 2}]
        foreach side {-1 1} {
            subadc::tap $supply [subadc::line $supply $side] $ty metal1
        }
    }
    subadc::draw_wires
    foreach side {-1 1} net {GP GN} {
        set ::mark(midrac_comp,$net) [list [expr {$side * -[dict get $exits GP]}] [subadc::track_y load s/$net]]
    }
    set ::mark(midrac_comp,IB) [list [subadc::column IB -1] \
        [expr {([subadc::track_y load g/IB] + [subadc::track_y bleed g/IB]) / 2}]]
    set ::bottom(midrac_comp) $y
    puts "midrac_comp: [format %.2f $y] um high"
}

proc draw_midrac_dacsel {} {
    namespace upvar subadc lines lines
    subadc::start midrac_dacsel

    # NAND gates (P2S on the lower nfet of each stack), the P2 delay, inverters for the true lines;
    # pfets over nfets, column by column
    set p pfet_01v8
    set n nfet_01v8
    set top [list \
        [list $p 2 0.15 P2S VDD SHB] [list $p 2 0.15 H SHB VDD] \
        [list $p 2 0.15 P2S VDD SNHB] [list $p 2 0.15 HB SNHB VDD] {gap 0.5} \
        [list $p 0.84 0.5 P2 VDD P2SN] [list $p 2 0.15 P2SN VDD P2S] {gap 0.5} \
        [list $p 2 0.15 P2S VDD SLB] [list $p 2 0.15 L SLB VDD] \
        [list $p 2 0.15 P2S VDD SNLB] [list $p 2 0.15 LB SNLB VDD] {gap 0.5} \
        [list $p 2 0.15 SLB VDD SL] [list $p 2 0.15 SHB VDD SH] \
        [list $p 2 0.15 SNLB VDD SNL] [list $p 2 0.15 SNHB VDD SNH]]
    set bottom [list \
        [list $n 2 0.15 P2S VSS NH1] [list $n 2 0.15 H NH1 SHB] \
        [list $n 2 0.15 P2S VSS NNH1] [list $n 2 0.15 HB NNH1 SNHB] {gap 0.5} \
        [list $n 0.42 0.5 P2 VSS P2SN] [list $n 1 0.15 P2SN VSS P2S] {gap 0.5} \
        [list $n 2 0.15 P2S VSS NL1] [list $n 2 0.15 L NL1 SLB] \
        [list $n 2 0.15 P2S VSS NNL1] [list $n 2 0.15 LB NNL1 SNLB] {gap 0.5} \
        [list $n 1 0.15 SLB VSS SL] [list $n 1 0.15 SHB VSS SH] \
        [list $n 1 0.15 SNLB VSS SNL] [list $n 1 0.15 SNHB VSS SNH]]
    set units [subadc::pack -9.0 1 $top]
    subadc::row gates p $units {P2 P2SN P2S H HB L LB SHB SNHB SLB SNLB} {P2SN P2S SHB SNHB SLB SNLB SL SH SNL SNH}
    subadc::row stacks n [subadc::pack -9.0 1 $bottom] \
        {P2 P2SN P2S H HB L LB SHB SNHB SLB SNLB} {P2SN P2S NH1 NNH1 NL1 NNL1 SHB SNHB SLB SNLB SL SH SNL SNH}

    # Wires: the delay's nodes over its column, each select to its pin column beside the
    # decisions' columns, 8 um or more off the input bus
    set xd1 [lindex $units 4 0]
    set xd2 [lindex $units 5 0]
    subadc::wire P2SN $xd1 {gates stacks}
    subadc::wire P2S $xd2 {gates stacks}
    set outputs {SLB -11.8 SHB -12.8 SNLB -13.8 SNHB -14.8 SNL 11.8 SNH 12.8 SL 13.8 SH 14.8}
    foreach {net x} $outputs {
        subadc::wire $net $x {gates stacks}
    }

    # Wires of the level above: decisions from their comparators' sides, P2 from both lines
    foreach {net side} {H -1 HB -1 L 1 LB 1} {
        subadc::wire $net [subadc::column [expr {$net in {H L} ? "Q" : "QB"}] $side] {gates stacks} {} 0
    }
    foreach side {-1 1} {
        subadc::wire P2 [subadc::line P2 $side] {gates stacks} {} 0
    }
    subadc::route

    set y 0
    set x0 [subadc::line VDD -1]
    set x1 [subadc::line VDD 1]
    foreach name {gates stacks} supply {VDD VSS} {
        set y [subadc::draw_row $name $y $x0 $x1]
        set ty [expr {([dict get $subadc::rows $name y taplo] + [dict get $subadc::rows $name y taphi]) / 2}]
        foreach side {-1 1} {
            subadc::tap $supply [subadc::line $supply $side] $ty metal1
        }
    }
    subadc::draw_wires

    # Select pins on their wires
    foreach {net x} $outputs {
        set ::mark(midrac_dacsel,$net) [list $x [subadc::track_y stacks s/$net]]
    }
    set ::mark(midrac_dacsel,P2S) [list $xd2 [subadc::track_y stacks g/P2S]]
    set ::bottom(midrac_dacsel) $y
    puts "midrac_dacsel: [format %.2f $y] um high"
}

# Place a block at y, upside down for flip -1, and return its landings in sub-ADC coordinates
# {net x y layer y-in-the-block}
proc subadc::place {cell name y {flip 1}} {
    box 0 [u $y] 0 [u $y]
    if {$flip > 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell v child 0 0
    }
    identify $name
    return [lmap t $::tap($cell) {
        lassign $t net x ty layer
        list $net $x [expr {$y + $flip * $ty}] $layer $ty
    }]
}

proc draw_midrac_subadc {} {
    namespace upvar subadc lines lines columns columns
    draw_midrac_comp
    draw_midrac_dacsel
    load midrac_subadc
    snap internal
    box -100000 -100000 100000 100000
    select area
    delete
    set draw::cell midrac_subadc

    # H's comparator on top, a channel for the joins of the lines, the select gates, and L's
    # comparator upside down at the bottom: both decisions reach the gates over a few um, and the
    # input bus runs from one comparator's input switches to the other's past the latch rows only
    set height [expr {-$::bottom(midrac_comp)}]
    set ych 0
    set ysel [expr {-$height - 9.6}]
    set ycl [expr {$ysel + $::bottom(midrac_dacsel) - 1.5 - $height}]
    set places [dict create XCH [list $ych 1] XSEL [list $ysel 1] XCL [list $ycl -1]]
    set taps [dict create \
        XCH [subadc::place midrac_comp XCH $ych] XSEL [subadc::place midrac_dacsel XSEL $ysel] \
        XCL [subadc::place midrac_comp XCL $ycl -1]]

    # Nets of the sub-ADC that each block's landings join
    set nets [dict create \
        XCH {IB IBH QB HB Q H VRA VREFP VRB VREFN VLO VREFN INP BP INN BN} \
        XCL {IB IBL QB LB Q L VRA VREFN VRB VREFP VLO VREFN INP BP INN BN} \
        XSEL {}]

    # Nets each wire position takes: the lines at both sides, the columns inside the rows (the
    # P side's nets on the left, the N side's on the right)
    set accept {}
    dict for {net x} $lines {
        foreach side {-1 1} {
            dict lappend accept [format %.2f [expr {$side * -$x}]] $net
        }
    }
    foreach {net left right} {P1C P1C P1C QB HB LB Q H L INP BP BN} {
        set x [dict get $columns $net]
        dict lappend accept [format %.2f $x] $left
        dict lappend accept [format %.2f [expr {-$x}]] $right
    }

    # Land each block's nets on their wires; P1B over each comparator's latch rows gets a met4
    # jog to its line on the array's side of the rows
    set ys {}
    set jogs {}
    dict for {inst list} $taps {
        foreach t $list {
            lassign $t net x y layer ylocal
            set top [expr {[dict exists [dict get $nets $inst] $net] ? [dict get [dict get $nets $inst] $net] : $net}]
            set key [format %.2f $x]
            if {$top eq "P1B" && abs(abs($x) + [dict get $columns P1B]) < 0.01} {
                subadc::via via2 $x $y
                dict lappend jogs $inst/$key $y $ylocal
                continue
            }
            if {![dict exists $accept $key] || $top ni [dict get $accept $key]} continue
            if {$layer eq "metal1"} {
                subadc::via via1 $x $y
            }
            subadc::via via2 $x $y
            dict lappend ys $key/$top $y
        }
    }
    dict for {item list} $jogs {
        lassign [split $item /] inst key
        lassign [dict get $places $inst] origin flip
        set yl [lmap {y ylocal} $list {set y}]
        set locals [lmap {y ylocal} $list {set ylocal}]
        set yj [expr {$origin + $flip * ([tcl::mathfunc::max {*}$locals] + 1.9)}]
        set xl [expr {$key < 0 ? [subadc::line P1B -1] : [subadc::line P1B 1]}]
        lassign [subadc::span [concat $yl [list $yj]]] y0 y1
        subadc::rect metal3 [expr {$key - 0.2}] [expr {$y0 - 0.3}] [expr {$key + 0.2}] [expr {$y1 + 0.3}]
        subadc::bridge $key $yl
        subadc::via via3 $key $yj
        subadc::via via3 $xl $yj
        subadc::rect metal4 [expr {min($key, $xl) - 0.3}] [expr {$yj - 0.3}] [expr {max($key, $xl) + 0.3}] [expr {$yj + 0.3}]
        dict lappend ys [format %.2f $xl]/P1B $yj
    }

    # Join the two sides of each shared wire in the channel, where the ports are labelled on the
    # left side's wires
    set link_y [expr {$ysel + 1.2}]
    set ports {}
    foreach net {P1C P1B P1 P2 P2B VREFN VREFP VDD VSS} {
        set x [expr {$net eq "P1C" ? -[dict get $columns $net] : -[dict get $lines $net]}]
        foreach side {-1 1} {
            subadc::via via2 [expr {$side * $x}] $link_y
            dict lappend ys [format %.2f [expr {$side * $x}]]/$net $link_y
        }
        subadc::rect metal2 [expr {-$x - 0.3}] [expr {$link_y - 0.3}] [expr {$x + 0.3}] [expr {$link_y + 0.3}]
        dict set ports $net [list [expr {-$x}] $link_y]
        set link_y [expr {$link_y + 0.9}]
    }
    set mid [expr {$ysel + 4.8}]
    foreach net {BP BN} side {-1 1} {
        dict set ports $net [list [subadc::column INP $side] $mid]
    }
    dict set ports H [list [subadc::column Q -1] $mid]
    foreach inst {XCH XCL} port {IBH IBL} side {-1 1} {
        lassign [dict get $places $inst] origin flip
        lassign $::mark(midrac_comp,IB) x ym
        dict set ports $port [list [expr {$side * -$x}] [expr {$origin + $flip * $ym}]]
    }
    dict for {net at} $ports {
        lassign $at x y
        draw::pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }

    # Draw the wires over their landings
    dict for {item yl} $ys {
        lassign [split $item /] key top_net
        lassign [subadc::span $yl] y0 y1
        subadc::rect metal3 [expr {$key - 0.2}] [expr {$y0 - 0.3}] [expr {$key + 0.2}] [expr {$y1 + 0.3}]
        subadc::bridge $key $yl
        if {$top_net eq "L"} {
            draw::pin L metal3 [expr {$key - 0.2}] [expr {($y0 + $y1) / 2 - 0.3}] [expr {$key + 0.2}] [expr {($y0 + $y1) / 2 + 0.3}]
        }
        if {$top_net in {HB LB}} {
            mark [string tolower $top_net] $key [expr {($y0 + $y1) / 2}]
        }
    }
    foreach net {SLB SHB SNLB SNHB SNL SNH SL SH} {
        lassign $::mark(midrac_dacsel,$net) x y
        draw::pin $net metal3 [expr {$x - 0.2}] [expr {$y + $ysel - 0.3}] [expr {$x + 0.2}] [expr {$y + $ysel + 0.3}]
    }
    # P1CB drives nothing here (the strobe's complement is not used)
    draw::pin P1CB metal3 -0.2 [expr {$mid - 0.3}] 0.2 [expr {$mid + 0.3}]

    # Label the nets that benches read or hold inside the block, by their flat names
    foreach inst {XCH XCL} {
        lassign [dict get $places $inst] origin flip
        foreach net {GP GN} {
            lassign $::mark(midrac_comp,$net) x ym
            mark [string tolower ${inst}_$net] $x [expr {$origin + $flip * $ym}]
        }
    }
    lassign $::mark(midrac_dacsel,P2S) x ym
    mark xsel_p2s $x [expr {$ym + $ysel}]

    writeall force
    select top cell
    puts "midrac_subadc: [box width] x [box height] (internal units of 5 nm)"
    gds write midrac_subadc.gds
}

# Label a net on a square of met3 over its wire
proc mark {name x y} {
    subadc::rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name FreeSans 0.3 0 0 0 c metal3
}

draw_midrac_subadc
quit -noprompt
