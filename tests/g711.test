package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl g711.tcl]

# IDEAL TABLE
test g711-table-count {127 levels each side plus the sign level} -body {
    set levels {}
    for {set k 0} {$k <= 7} {incr k} {
        for {set v 0} {$v <= 15} {incr v} {
            lappend levels [g711::level $k $v]
        }
    }
    list [llength [lsort -integer -unique $levels]] [expr {2 * ([llength $levels] - 1) + 1}]
} -result {128 255}

test g711-table-known {levels and midpoints that fix the table} -body {
    list [g711::level 0 0] [g711::level 0 1] [g711::level 0 15] [g711::level 1 0] \
        [g711::level 2 0] [g711::level 7 0] [g711::level 7 15] [g711::midpoint 7 15] \
        [g711::midpoint 0 9] [g711::midpoint 0 0]
} -result {0 1 29 31 95 4063 7903 8031 18 0.5}

test g711-table-monotonic {every level above the one before, steps doubling a segment} -body {
    set previous -1
    set bad {}
    for {set k 0} {$k <= 7} {incr k} {
        for {set v 0} {$v <= 15} {incr v} {
            set level [g711::level $k $v]
            if {$level <= $previous} {
                lappend bad "$k,$v"
            }
            if {($k > 0 || $v > 1) && $v > 0
                    && $level - [g711::level $k [expr {$v - 1}]] != [g711::step $k]} {
                lappend bad "step $k,$v"
            }
            set previous $level
        }
        if {[g711::level $k 16] != ($k < 7 ? [g711::level [expr {$k + 1}] 0] : 8159)} {
            lappend bad "end $k"
        }
    }
    set bad
} -result {}

test g711-units {volts to units on VR = 0.3} -body {
    list [g711::units 0.3 0.3] [format %.4f [g711::units 36.764706e-6 0.3]] [g711::units -0.15 0.3]
} -result {8160.0 1.0000 -4080.0}

# CODES OF KNOWN INPUTS
# Each input of the two whole-IP decks in mV with its code (S, L, V) from the
# architecture's table of test inputs.
set inputs {
    0.6618 {1 0 9}   -1.8015 {0 1 4}   7.4632 {1 2 13}  -9.6691 {0 3 2}
    31.1397 {1 4 11} -51.7279 {0 5 6}  147.0221 {1 6 15} -210.5515 {0 7 6}
    35.8456 {1 4 15} 37.0221 {1 5 0}   -72.9044 {0 5 15} -75.2574 {0 6 0}
    151.7279 {1 7 0}
}
foreach {x code} $inputs {
    test g711-code-$x "input $x mV codes $code" -body {
        g711::code [g711::units [expr {$x * 1e-3}] 0.3]
    } -result $code
}

test g711-code-double {twice or half of any table input gives another code} -body {
    set same {}
    foreach {x code} $inputs {
        foreach scale {2.0 0.5} {
            if {[g711::code [g711::units [expr {$scale * $x * 1e-3}] 0.3]] eq $code} {
                lappend same "$scale * $x"
            }
        }
    }
    set same
} -result {}

test g711-code-sign {a sign flip changes only S, and zero is positive} -body {
    list [g711::code 3999] [g711::code -3999] [g711::code 0] [g711::code -0.4] [g711::code 0.4]
} -result {{1 6 15} {0 6 15} {1 0 0} {0 0 0} {1 0 0}}

test g711-code-edges {a level belongs to the code above it} -body {
    list [g711::code 4062.99] [g711::code 4063] [g711::code 30.99] [g711::code 31] \
        [g711::code 8200] [g711::code 0.999] [g711::code 1]
} -result {{1 6 15} {1 7 0} {1 0 15} {1 1 0} {1 7 15} {1 0 0} {1 0 1}}

test g711-code-garbled {a word is not an input} -body {
    g711::code 1.2.3
} -returnCodes error -result {input '1.2.3' is not a number}

# INDEX AND OCTET
test g711-index {index rises with x through the sign} -body {
    list [g711::index 0 7 15] [g711::index 0 0 0] [g711::index 1 0 0] [g711::index 1 7 15] \
        [g711::index 1 7 6] [g711::index 0 3 2]
} -result {0 127 128 255 246 77}

test g711-index-monotonic {index over all 255 levels in order of x} -body {
    set previous -1
    set bad {}
    foreach x [lsort -real [list -8100 -31 -30 -1 -0.5 0 0.5 1 2 30 31 4063 8100]] {
        set n [g711::index {*}[g711::code $x]]
        if {$n < $previous} {
            lappend bad $x
        }
        set previous $n
    }
    set bad
} -result {}

test g711-octet {octet is S, then L and V inverted} -body {
    list [g711::octet 1 7 6] [g711::octet 0 0 0] [g711::octet 1 0 0] [g711::octet 0 7 15] \
        [g711::decode 137] [g711::decode 127] [g711::decode 0]
} -result {137 127 255 0 {1 7 6} {0 0 0} {0 7 15}}

test g711-octet-round-trip {decode undoes octet for every code} -body {
    set bad {}
    for {set octet 0} {$octet < 256} {incr octet} {
        if {[g711::octet {*}[g711::decode $octet]] != $octet} {
            lappend bad $octet
        }
    }
    set bad
} -result {}

test g711-octet-range {an octet outside 0..255 is refused} -body {
    list [catch {g711::decode 256} message] $message [catch {g711::decode 1.5}]
} -result {1 {octet '256' is outside 0..255} 1}

cleanupTests
