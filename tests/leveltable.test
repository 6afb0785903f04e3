package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl leveltable.tcl]

set vr 0.3
set unit [expr {$vr / 8160.0}]
set ideal [levels::ideal $vr]

proc row {levels index} {
    set row [lindex [leveltable::rows $levels $::vr] $index]
    list [dict get $row S] [dict get $row L] [dict get $row V] \
        [format %.2f [expr {[dict get $row lower] / $::unit}]] \
        [format %.2f [expr {[dict get $row upper] / $::unit}]] \
        [format %.1f [expr {[dict get $row step] / $::unit}]] \
        [format %.2f [expr {[dict get $row midpoint] / $::unit}]] \
        [format %.3f [dict get $row error]]
}

# IDEAL TABLE
test leveltable-sign {the sign level opens code (1,0,0), one unit wide} -body {
    row $ideal 127
} -result {1 0 0 0.00 1.00 2.0 0.50 0.000}

test leveltable-first-positive {code (1,0,1) runs from 1 u to 3 u} -body {
    row $ideal 128
} -result {1 0 1 1.00 3.00 2.0 2.00 0.000}

test leveltable-top {code (1,7,15) ends at the ideal full scale} -body {
    row $ideal 254
} -result {1 7 15 7903.00 8159.00 256.0 8031.00 0.000}

test leveltable-negative {code (0,3,2) lies below -D(3,2)} -body {
    row $ideal [expr {127 - 16 * 3 - 2}]
} -result {0 3 2 -271.00 -255.00 16.0 -263.00 0.000}

test leveltable-bottom {code (0,7,15) starts at minus full scale} -body {
    row $ideal 0
} -result {0 7 15 -8159.00 -7903.00 256.0 -8031.00 0.000}

test leveltable-count {255 rows} -body {
    llength [leveltable::rows $ideal $vr]
} -result 255

# ERRORS AND SWAPS
test leveltable-error {a level a quarter step of segment 4 high} -body {
    set levels $ideal
    lset levels 200 [expr {[lindex $ideal 200] + 0.25 * 32 * $unit}]
    lindex [row $levels 200] end
} -result 0.250

test leveltable-swap-up {two levels swapped show in both codes' limits} -body {
    set levels $ideal
    lset levels 200 [lindex $ideal 201]
    lset levels 201 [lindex $ideal 200]
    list [lindex [row $levels 200] 3] [lindex [row $levels 200] 4] [lindex [row $levels 201] end]
} -result {799.00 767.00 -1.000}

test leveltable-swap-down {the same pair swapped on the negative side} -body {
    set levels $ideal
    lset levels 53 [lindex $ideal 54]
    lset levels 54 [lindex $ideal 53]
    list [lindex [row $levels 54] 3] [lindex [row $levels 54] 4] [lindex [row $levels 53] end]
} -result {-767.00 -799.00 1.000}

test leveltable-short {a table one level short fails} -body {
    leveltable::rows [lrange $ideal 1 end] $vr
} -returnCodes error -result {254 levels, not 255}

# MARGINS
test leveltable-margin-ideal {every convert8 input sits half a step from the ideal levels} -body {
    lsort -unique [lmap x $leveltable::inputs {format %.3f [leveltable::margin $ideal $vr $x]}]
} -result 0.500

test leveltable-margin-shift {levels 0.2 step of segment 3 high leave (3,2,-) 0.3 and 0.7 away} -body {
    set shift [expr {0.2 * 16 * $unit}]
    format %.3f [leveltable::margin [lmap level $ideal {expr {$level + $shift}}] $vr -9.6691e-3]
} -result 0.300

test leveltable-margin-other-sign {a shift the other way gives the same margin} -body {
    set shift [expr {-0.2 * 16 * $unit}]
    format %.3f [leveltable::margin [lmap level $ideal {expr {$level + $shift}}] $vr -9.6691e-3]
} -result 0.300

# INPUT
test leveltable-params {VR comes from the parameter file} -body {
    leveltable::reference [makeFile "vcm 0.55\nvr 0.3\n" run.params]
} -result 0.3

test leveltable-params-none {a parameter file without vr fails} -body {
    leveltable::reference [makeFile "vcm 0.55\n" novr.params]
} -returnCodes error -match glob -result {*has no vr}

test leveltable-params-garbled {a garbled vr fails} -body {
    leveltable::reference [makeFile "vr 0.3V\n" badvr.params]
} -returnCodes error -match glob -result {*vr '0.3V' is not a positive number}

test leveltable-params-missing {a missing parameter file fails} -body {
    leveltable::reference [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {no file at *}

cleanupTests
