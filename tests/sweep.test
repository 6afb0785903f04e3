package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl sweep.tcl]
unset -nocomplain ::env(SIGNOFF_VR) ::env(SIGNOFF_DIR)

# A run folder as signoff sim leaves it, holding the case log of x = 0.2113 V
proc runs {name folders} {
    set out [makeDirectory $name]
    foreach folder $folders {
        file mkdir [file join $out spec convert1 $folder]
        file copy -force [file join $::root tests cases convert1.log] [file join $out spec convert1 $folder run.log]
    }
    return $out
}

# INPUTS
test sweep-inputs {every input codes its own point, on both sides} -body {
    set codes {}
    foreach x [sweep::inputs 0.3] {
        lappend codes [g711::label {*}[g711::code [g711::units $x 0.3]]]
    }
    set codes
} -result {(0,2,+) (0,2,-) (0,9,+) (0,9,-) (1,11,+) (1,11,-) (2,13,+) (2,13,-) (3,2,+) (3,2,-) (4,11,+) (4,11,-) (5,6,+) (5,6,-) (6,15,+) (6,15,-) (7,14,+) (7,14,-)}

# OUTCOMES
test sweep-outcome-code {a log for the input gives its code} -body {
    set row [sweep::outcome [runs found {tt_1v20_27_xin_0.2113}] tt_1v20_27 0.2113]
    list [dict get $row status] [g711::label {*}[dict get $row code]] [dict get $row n]
} -result {ok (7,6,+) 246}

test sweep-outcome-missing {no log for the input is a failure with its reason} -body {
    dict get [sweep::outcome [runs none {}] tt_1v20_27 0.2113] status
} -result {no run log (0 found)}

test sweep-outcome-other-corner {a log of another corner does not count} -body {
    dict get [sweep::outcome [runs other {ss_1v08_m40_xin_0.2113}] tt_1v20_27 0.2113] status
} -result {no run log (0 found)}

test sweep-outcome-wrong-input {a log that converted another input is a failure} -body {
    dict get [sweep::outcome [runs wrong {tt_1v20_27_xin_0.15}] tt_1v20_27 0.15] status
} -match glob -result {*not 150.0 mV*}

test sweep-table-failures {every input without a log counts as a failure} -body {
    lindex [sweep::table [runs empty {}] 0.3] 1
} -result 36

cleanupTests
