package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl mc.tcl]

proc csv {name lines} {
    set path [makeFile "" $name]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $path
}

proc brief {figures} {
    set result {}
    foreach key {count missing over worst worst_sample mean sigma} {
        if {[dict exists $figures $key]} {
            set value [dict get $figures $key]
            lappend result $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
        }
    }
    return $result
}

# KNOWN VALUES
test mc-known {three samples: worst, mean and sample sigma} -body {
    set path [csv known.csv {
        {buf_error,ss_1v08_m40 sample 1,1.0,mV,schematic}
        {buf_error,ss_1v08_m40 sample 2,3.0,mV,schematic}
        {buf_error,ss_1v08_m40 sample 3,2.0,mV,schematic}
        {buf_error,ss_1v08_85 sample 1,9.0,mV,schematic}
    }]
    brief [mc::summary [dict get [mc::values $path] buf_error] ss_1v08_m40 3 6]
} -result {count 3 missing {} over 0 worst 3 worst_sample 2 mean 2 sigma 1}

test mc-corner {the other corner is kept apart and counted over the limit} -body {
    set path [csv corner.csv {
        {buf_error,ss_1v08_m40 sample 1,1.0,mV,schematic}
        {buf_error,ss_1v08_85 sample 1,9.0,mV,schematic}
    }]
    brief [mc::summary [dict get [mc::values $path] buf_error] ss_1v08_85 1 6]
} -result {count 1 missing {} over 1 worst 9 worst_sample 1 mean 9 sigma 0}

# WORST IN BOTH ORDERS
test mc-worst-first {the larger value first} -body {
    dict get [mc::summary {{tt 1 5.0} {tt 2 4.0}} tt 2 6] worst_sample
} -result 1

test mc-worst-last {the larger value last} -body {
    dict get [mc::summary {{tt 1 4.0} {tt 2 5.0}} tt 2 6] worst_sample
} -result 2

# MISSING AND GARBLED
test mc-missing-sample {a sample without a line is listed as missing} -body {
    dict get [mc::summary {{tt 1 4.0} {tt 3 5.0}} tt 3 6] missing
} -result 2

test mc-no-file {a missing values file fails} -body {
    mc::values [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {no file at *}

test mc-garbled-value {a value that is not a number fails} -body {
    mc::values [csv garbled.csv {{comp_offset,ss_1v08_85 sample 4,12..3,uV,schematic}}]
} -returnCodes error -match glob -result {*cannot read*}

test mc-garbled-line {a cut line fails} -body {
    mc::values [csv cut.csv {{comp_offset,ss_1v08_85 sample 4}}]
} -returnCodes error -match glob -result {*cannot read*}

test mc-header {a file with another header fails} -body {
    set path [makeFile "name,value\nbuf_error,1.0" header.csv]
    mc::values $path
} -returnCodes error -match glob -result {*header*}

test mc-report-failures {missing samples and values over the limit count as failures} -body {
    set rows [dict create buf_error {{ss_1v08_m40 1 7.0}} comp_offset {} mc_comp_resolve {}]
    lindex [mc::report $rows 2 "signoff sim"] 1
} -result 12

# RUN LOGS
test mc-from-logs {a row left out of values.csv is read from its samples' logs} -body {
    set out [makeDirectory logs]
    file mkdir [file join $out spec comp_step ss_1v08_85_sample_2]
    set channel [open [file join $out spec comp_step ss_1v08_85_sample_2 run.log] w]
    puts $channel "t_resolve_us = 1.45\nNote: Simulation executed from .control section"
    close $channel
    set rows [dict create buf_error {{ss_1v08_m40 1 1.0}} comp_offset {} mc_comp_resolve {}]
    dict get [mc::from_logs $rows $out 2] mc_comp_resolve
} -result {{ss_1v08_85 2 1.45}}

test mc-from-logs-failed-measure {a sample with a failed measure stays missing} -body {
    set out [makeDirectory failedlogs]
    file mkdir [file join $out spec comp_step ss_1v08_85_sample_1]
    set channel [open [file join $out spec comp_step ss_1v08_85_sample_1 run.log] w]
    puts $channel "Error: measure  thb  when(WHEN) : out of interval\nt_resolve_us = 1.45\nNote: Simulation executed from .control section"
    close $channel
    set rows [dict create buf_error {} comp_offset {} mc_comp_resolve {}]
    dict get [mc::from_logs $rows $out 1] mc_comp_resolve
} -result {}

test mc-from-logs-cut {a sample whose log was cut short stays missing} -body {
    set out [makeDirectory cutlogs]
    file mkdir [file join $out spec comp_step ss_1v08_85_sample_1]
    set channel [open [file join $out spec comp_step ss_1v08_85_sample_1 run.log] w]
    puts $channel "t_resolve_us = 1.45"
    close $channel
    set rows [dict create buf_error {} comp_offset {} mc_comp_resolve {}]
    dict get [mc::from_logs $rows $out 1] mc_comp_resolve
} -result {}

cleanupTests
