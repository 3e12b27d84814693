# Midrac logic flow

# Locate the project, the build folder and the flow's outputs
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set design sky130hd/midrac_logic/base
set results [file join $work results $design]
set reports [file join $work reports $design]
set logs [file join $work logs $design]
set make_log [file join $work make.log]

# Stop with a message
proc fail {message} {
    puts stderr "flow: FAILED: $message"
    exit 1
}

# Check the tools and the kit
foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        fail "$variable is not set"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Start from an empty build folder
file delete -force $work
file mkdir $work
cd $work

# Run one make target of the stock flow
# Yosys's abc hangs where TERM is unset and TMPDIR is long, so TMPDIR is /tmp.
set ::env(TMPDIR) /tmp
proc flow_make {label args} {
    global make_log root
    set start [clock seconds]
    puts "flow: $label ..."
    if {[catch {exec make -f $::env(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=[file join $root flow config.mk] {*}$args >>& $make_log} message]} {
        fail "$label: make stopped ($message); see build/flow/make.log and build/flow/logs/"
    }
    puts "flow: $label done in [expr {[clock seconds] - $start}] s"
}

# Run RTL to the routed design
foreach stage {synth floorplan place cts route} {
    flow_make $stage $stage
}
flow_make "final report" logs/$design/6_report.log results/$design/6_final.sdc
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        fail "the flow wrote no $file"
    }
}

# Count the detailed router's violations
# The report lists one "violation type" a violation; the log's last count must agree with it.
set report [file join $reports 5_route_drc.rpt]
set route_log [file join $logs 5_2_route.log]
foreach file [list $report $route_log] {
    if {![file exists $file]} {
        fail "[file tail $file] is missing"
    }
}
set handle [open $report]
set route_violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set handle [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $handle]]
close $handle
if {[llength $counts] == 0} {
    fail "5_2_route.log holds no count of violations"
}
if {[lindex $counts end] != $route_violations} {
    fail "the router's log ends with [lindex $counts end] violations, its report lists $route_violations"
}

# Measure the routed design in OpenROAD
# The worst slack of each corner comes from the flow's extraction. The derate is read from
# the timer: the data delay of the worst path at each corner with the flow's constraints,
# over the same path's delay with every derate removed.
set measure {
    source $::env(SCRIPTS_DIR)/load.tcl
    load_design 6_final.odb 6_final.sdc
    read_spef $::env(RESULTS_DIR)/6_final.spef
    set_propagated_clock [all_clocks]

    proc measured {name value} {
        puts "measured: $name $value"
    }

    # Take the worst slack of each corner
    foreach corner {slow fast} {
        measured setup_$corner [sta::worst_slack -corner $corner -max]
        measured hold_$corner [sta::worst_slack -corner $corner -min]
    }

    # Time from a path's first pin to its last
    proc data_delay {path_end} {
        set points [get_property $path_end points]
        return [expr {[[lindex $points end] arrival] \
                    - [[lindex $points 0] arrival]}]
    }

    # Pick the longest of the worst paths, pinned by all its pins
    proc pinned_path {corner delay_type} {
        set longest 0
        set pinned {}
        foreach path_end [find_timing_paths -path_delay $delay_type -scenes $corner \
                              -group_path_count 20] {
            set delay [data_delay $path_end]
            if {$delay > $longest} {
                set longest $delay
                set pins {}
                foreach point [get_property $path_end points] {
                    lappend pins [get_property $point pin]
                }
                set pinned [list -from [lindex $pins 0] -to [lindex $pins end]]
                foreach pin [lrange $pins 1 end-1] {
                    lappend pinned -through $pin
                }
            }
        }
        return $pinned
    }

    # Take the extreme delay of every edge variant along a pinned path
    # Every delay scales alike under a derate, so the extreme picks the same variant.
    proc variant_delay {corner delay_type pinned} {
        set delays {}
        foreach path_end [find_timing_paths {*}$pinned -path_delay $delay_type -scenes $corner \
                              -group_path_count 1000 -endpoint_path_count 1000] {
            lappend delays [data_delay $path_end]
        }
        if {$delays eq {}} {
            error "no $delay_type path at the $corner corner to read the derate from"
        }
        return [tcl::mathfunc::[expr {$delay_type eq "max" ? "max" : "min"}] {*}$delays]
    }

    # Read the late derate at slow and the early derate at fast
    set late_path [pinned_path slow max]
    set early_path [pinned_path fast min]
    set late [variant_delay slow max $late_path]
    set early [variant_delay fast min $early_path]
    unset_timing_derate
    measured late_derate [expr {$late / [variant_delay slow max $late_path]}]
    measured early_derate [expr {$early / [variant_delay fast min $early_path]}]

    # Count the cells and their area
    # Fill, tap and decap cells have no signal pin and are left out.
    set block [ord::get_db_block]
    set micron [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        foreach terminal [$master getMTerms] {
            if {[$terminal getSigType] ni {POWER GROUND}} {
                incr cells
                set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
                break
            }
        }
    }
    measured cells $cells
    measured area $area
    puts "measured: complete"
}
set script [file join $work measure.tcl]
set handle [open $script w]
puts $handle $measure
close $handle
flow_make "measurement" run RUN_SCRIPT=$script RUN_LOG_NAME_STEM=measure

# Read the measured figures
set handle [open [file join $logs measure.log]]
set text [read $handle]
close $handle
if {![regexp -line {^measured: complete$} $text]} {
    fail "the measurement did not finish; see build/flow/logs/$design/measure.log"
}
foreach name {setup_slow setup_fast hold_slow hold_fast late_derate early_derate cells area} {
    if {![regexp -line "^measured: $name (\\S+)\$" $text -> value] || ![string is double -strict $value]
            || $value > 1e20 || $value < -1e20} {
        fail "no figure $name in the measurement"
    }
    set figure($name) $value
}
puts [format "flow: slow corner: setup slack %.3f ns, hold slack %.3f ns" $figure(setup_slow) $figure(hold_slow)]
puts [format "flow: fast corner: setup slack %.3f ns, hold slack %.3f ns" $figure(setup_fast) $figure(hold_fast)]
puts [format "flow: derates read back: late %.5f, early %.5f" $figure(late_derate) $figure(early_derate)]

# Print the figures
# The derate is given to 0.01 %: the timer's single-precision arrivals resolve it to about
# 0.001 %. Setup slack includes recovery checks, and hold slack removal checks.
set derate [expr {100 * min($figure(late_derate) - 1, 1 - $figure(early_derate))}]
puts [format "setup_slack_ns = %.6g" [expr {min($figure(setup_slow), $figure(setup_fast))}]]
puts [format "hold_slack_ns = %.6g" [expr {min($figure(hold_slow), $figure(hold_fast))}]]
puts [format "derate_pct = %.2f" $derate]
puts "route_violations = $route_violations"
puts "cell_count = $figure(cells)"
puts [format "cell_area_um2 = %.1f" $figure(area)]
