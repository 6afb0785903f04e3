package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl levels.tcl]

set vr 0.3
set ideal [levels::ideal $vr]

proc figures {levels} {
    set figures [levels::figures $levels $::vr]
    list [format %.2f [dict get $figures common_offset_uv]] [dict get $figures nonmonotonic] \
        [format %.3f [dict get $figures level_error_steps]]
}

proc shifted {amount} {
    lmap level $::ideal {expr {$level + $amount}}
}

# A buffer error e moves the step levels (v >= 1) of segment k by e 2^k/255.
proc buffered {error} {
    lmap level $::ideal row [levels::Table] {
        lassign $row units k v
        expr {$v >= 1 ? $level + $error * (1 << $k) / 255.0 : $level}
    }
}

proc swapped {levels first} {
    set second [expr {$first + 1}]
    lset levels $first [lindex $::ideal $second]
    lset levels $second [lindex $::ideal $first]
    return $levels
}

# IDEAL TABLE
test levels-ideal {255 levels in order, zero in the middle, full scale at the ends} -body {
    list [llength $ideal] [lindex $ideal 127] [format %.6f [lindex $ideal end]] \
        [format %.6f [lindex $ideal 0]] [format %.3f [expr {[lindex $ideal 128] * 1e6}]] \
        [expr {[lsort -real $ideal] eq $ideal}]
} -result {255 0.0 0.290551 -0.290551 36.765 1}

test levels-ideal-figures {the ideal table has no offset, no reversal, no error} -body {
    figures $ideal
} -result {0.00 0 0.000}

# COMMON OFFSET
test levels-uniform-plus {uniform +80 uV shift is all common offset} -body {
    figures [shifted 80e-6]
} -result {80.00 0 0.000}

test levels-uniform-minus {uniform -80 uV shift prints its size} -body {
    figures [shifted -80e-6]
} -result {80.00 0 0.000}

test levels-buffer-plus {+6 mV buffer error moves no segment start, 0.32 step} -body {
    figures [buffered 6e-3]
} -result {0.00 0 0.320}

test levels-buffer-minus {-6 mV buffer error, 0.32 step} -body {
    figures [buffered -6e-3]
} -result {0.00 0 0.320}

test levels-offset-and-buffer {common offset removed before the buffer error is judged} -body {
    figures [lmap level [buffered 3e-3] {expr {$level - 50e-6}}]
} -result {50.00 0 0.160}

test levels-sign-level {a sign level 150 uV high moves the mean of fifteen by 10 uV} -body {
    set levels $ideal
    lset levels 127 150e-6
    figures $levels
} -result {10.00 1 1.904}

# MONOTONICITY
test levels-swap-positive {two positive levels swapped give one reversal} -body {
    lindex [figures [swapped $ideal 200]] 1
} -result 1

test levels-swap-negative {two negative levels swapped give one reversal} -body {
    lindex [figures [swapped $ideal 40]] 1
} -result 1

test levels-swap-sign {the sign level swapped with the one above it} -body {
    lindex [figures [swapped $ideal 127]] 1
} -result 1

test levels-raise {one level raised past the next} -body {
    set levels $ideal
    lset levels 200 [expr {[lindex $ideal 201] + 1e-6}]
    lindex [figures $levels] 1
} -result 1

test levels-lower {the next level lowered past the one before} -body {
    set levels $ideal
    lset levels 201 [expr {[lindex $ideal 200] - 1e-6}]
    lindex [figures $levels] 1
} -result 1

test levels-equal {two equal levels count as a reversal} -body {
    set levels $ideal
    lset levels 201 [lindex $ideal 200]
    lindex [figures $levels] 1
} -result 1

# WORST LEVEL ERROR
# Two levels off by a quarter and by three quarters of their steps, in both
# orders and both signs, must give the larger.
proc perturbed {first second} {
    set levels $::ideal
    foreach {index steps} [list 150 $first 220 $second] {
        set k [lindex [levels::segments] $index]
        lset levels $index [expr {[lindex $::ideal $index] + $steps * (2 << $k) * $::vr / 8160.0}]
    }
    return $levels
}

test levels-worst-first {larger error first} -body {
    lindex [figures [perturbed 0.75 0.25]] 2
} -result 0.750

test levels-worst-second {larger error second} -body {
    lindex [figures [perturbed 0.25 0.75]] 2
} -result 0.750

test levels-worst-negative {a larger error below ideal counts by its size} -body {
    lindex [figures [perturbed -0.75 0.25]] 2
} -result 0.750

# INPUT
test levels-count {a table one level short fails} -body {
    levels::figures [lrange $ideal 1 end] $vr
} -returnCodes error -result {254 levels, not 255}

test levels-garbled-list {a word in the table fails} -body {
    levels::figures [lreplace $ideal 10 10 nan?] $vr
} -returnCodes error -result {level 'nan?' is not a number}

test levels-file-missing {a missing level file fails} -body {
    levels::load [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no level file at *none.txt}

test levels-file-garbled {a garbled level file fails} -body {
    set path [makeFile "[lrange $ideal 0 99] 1.2e-3x [lrange $ideal 101 end]" garbled_levels.txt]
    levels::load $path
} -returnCodes error -match glob -result {*'1.2e-3x' is not a number}

test levels-file-truncated {a level file cut short fails} -body {
    set path [makeFile [lrange $ideal 0 199] short_levels.txt]
    levels::load $path
} -returnCodes error -match glob -result {*holds 200 levels, not 255}

test levels-file-script {the script prints the three figures} -body {
    set path [makeFile [shifted -80e-6] shifted_levels.txt]
    exec tclsh [file join $root tcl levels.tcl] $path
} -result "common_offset_uv = 80.000\nnonmonotonic = 0\nlevel_error_steps = 0.0000"

test levels-file-script-fails {the script exits non-zero on a bad file} -body {
    set path [makeFile "" empty_levels.txt]
    list [catch {exec tclsh [file join $root tcl levels.tcl] $path} message] $message
} -match glob -result {1 {levels: *holds 0 levels, not 255}}

cleanupTests
