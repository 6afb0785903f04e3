package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow_figures.tcl]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]

# Logs of the three steps, with the noise that openroad prints around the figures
proc logs {folder slow fast layout} {
    set path [makeDirectory $folder]
    foreach {step text} [list slow $slow fast $fast layout $layout] {
        set channel [open [file join $path $step.log] w]
        puts $channel "\[INFO RCX-0443\] 667 nets finished"
        puts -nonewline $channel $text
        puts $channel "logic_flow: $step done"
        close $channel
    }
    return $path
}

proc corner {setup hold} {
    return "setup_slack_ns = $setup\nhold_slack_ns = $hold\n"
}

# KNOWN ANSWER
test known-answer {the least slack of two corners and the layout's count} -body {
    flow_figures::report [logs known [corner 322.344 0.3427] [corner 323.1037 0.1085] "violations = 0\n"]
} -result {{setup_slack_ns = 322.344} {hold_slack_ns = 0.1085} {violations = 0}}

test negative-slack {a negative slack is passed on, not clipped} -body {
    flow_figures::report [logs negative [corner -1.25 0.2] [corner 3.5 -0.04] "violations = 7\n"]
} -result {{setup_slack_ns = -1.25} {hold_slack_ns = -0.04} {violations = 7}}

# BOTH ORDERS
test setup-slow-worse {setup worst at the slow corner} -body {
    lindex [flow_figures::report [logs setup1 [corner 2.0 1.0] [corner 5.0 1.0] "violations = 0\n"]] 0
} -result {setup_slack_ns = 2.0}

test setup-fast-worse {setup worst at the fast corner} -body {
    lindex [flow_figures::report [logs setup2 [corner 5.0 1.0] [corner 2.0 1.0] "violations = 0\n"]] 0
} -result {setup_slack_ns = 2.0}

test hold-slow-worse {hold worst at the slow corner} -body {
    lindex [flow_figures::report [logs hold1 [corner 9.0 0.11] [corner 9.0 0.34] "violations = 0\n"]] 1
} -result {hold_slack_ns = 0.11}

test hold-fast-worse {hold worst at the fast corner} -body {
    lindex [flow_figures::report [logs hold2 [corner 9.0 0.34] [corner 9.0 0.11] "violations = 0\n"]] 1
} -result {hold_slack_ns = 0.11}

# MISSING OR GARBLED
test missing-hold {a corner without its hold line fails} -body {
    flow_figures::report [logs missing "setup_slack_ns = 1.0\n" [corner 1.0 1.0] "violations = 0\n"]
} -returnCodes error -match glob -result {*slow.log prints hold_slack_ns 0 times}

test twice {a figure printed twice fails} -body {
    flow_figures::report [logs twice [corner 1.0 1.0] [corner 1.0 1.0][corner 1.0 1.0] "violations = 0\n"]
} -returnCodes error -match glob -result {*fast.log prints setup_slack_ns 2 times}

test garbled-slack {a slack that is not a number fails} -body {
    flow_figures::report [logs garbled [corner 1.0 1.0] [corner INF 1.0] "violations = 0\n"]
} -returnCodes error -match glob -result {*fast.log prints setup_slack_ns 0 times}

test fractional-count {a fractional count of violations fails} -body {
    flow_figures::report [logs fraction [corner 1.0 1.0] [corner 1.0 1.0] "violations = 0.5\n"]
} -returnCodes error -result {violations is not a count: 0.5}

test no-layout-log {a missing layout log fails} -body {
    set path [logs nolayout [corner 1.0 1.0] [corner 1.0 1.0] "violations = 0\n"]
    file delete [file join $path layout.log]
    flow_figures::report $path
} -returnCodes error -match glob -result {no log *layout.log}

cleanupTests
