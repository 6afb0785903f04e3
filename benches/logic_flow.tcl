proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

foreach name {LOGIC_FLOW_STEP LOGIC_FLOW_RESULTS LOGIC_FLOW_WORK PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set step $::env(LOGIC_FLOW_STEP)
set results $::env(LOGIC_FLOW_RESULTS)
set work $::env(LOGIC_FLOW_WORK)
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "no routed design $odb"
}

# CORNERS
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [dict create \
    slow [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# The platform's extraction rules are nominal. They are scaled 11% up at the
# slow corner and 11% down at the fast one, so hold is judged on the least RC.
set rc_scale [dict create slow 1.11 fast 0.89]
set rules [file join $::env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]

# LAYOUT
proc unrouted_nets {block} {
    set count 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] ni {SIGNAL CLOCK}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} {
            puts stderr "logic_flow: net [$net getName] has no wire"
            incr count
        }
    }
    return $count
}

if {$step eq "layout"} {
    read_db $odb
    set block [ord::get_db_block]

    # The routed design is checked before anything else is loaded. After an
    # extraction in the same session, the checker reported thousands of false shorts.
    set report [file join $work drc.rpt]
    file delete $report
    drt::check_drc -output_file $report
    if {![file exists $report]} {
        fail "the DRC check wrote no report"
    }
    set channel [open $report]
    set drc [regexp -all -line {^violation type:} [read $channel]]
    close $channel

    set antenna [check_antennas]
    if {![string is integer -strict $antenna]} {
        fail "check_antennas returned '$antenna'"
    }
    set unrouted [unrouted_nets $block]

    puts stderr "logic_flow: layout drc $drc, antenna nets $antenna, unrouted nets $unrouted"
    puts "violations = [expr {$drc + $antenna + $unrouted}]"
    exit 0
}

if {![dict exists $liberty $step]} {
    fail "unknown step $step"
}

# TIMING
read_liberty [dict get $liberty $step]
read_db $odb
read_sdc [file join [pwd] flow measeg_seq.sdc]
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

set spef [file join $work $step.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
set scale [dict get $rc_scale $step]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $spef
read_spef $spef

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        fail "no constrained path at the $step corner (worst slack $value)"
    }
}

report_checks -path_delay max -group_path_count 3 > [file join $work $step.setup.rpt]
report_checks -path_delay min -group_path_count 3 > [file join $work $step.hold.rpt]
puts stderr [format "logic_flow: %s corner setup slack %.3f ns, hold slack %.3f ns" $step $setup $hold]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
