namespace eval g711 {
    variable full_scale 0.3
    variable units_per_vr 8160
}

# LEVELS
# D(k,v) in units u = VR/8160. D(0,0) stands for the sign level at zero.
proc g711::level {k v} {
    if {![string is integer -strict $k] || $k < 0 || $k > 7} {
        error "segment '$k' is outside 0..7"
    }
    if {![string is integer -strict $v] || $v < 0 || $v > 16} {
        error "step '$v' is outside 0..16"
    }
    if {$k == 0 && $v == 0} {
        return 0
    }
    return [expr {(1 << ($k + 5)) + (1 << ($k + 1)) * $v - 33}]
}

# Code (0,0) spans only [0, 1u), so its midpoint is half a unit.
proc g711::midpoint {k v} {
    if {$k == 0 && $v == 0} {
        return 0.5
    }
    return [expr {[level $k $v] + (1 << $k)}]
}

proc g711::step {k} {
    return [expr {1 << ($k + 1)}]
}

# Volts from VCM to units
proc g711::units {volts vr} {
    variable units_per_vr
    if {![string is double -strict $volts]} {
        error "input '$volts' is not a number"
    }
    if {![string is double -strict $vr] || $vr <= 0} {
        error "reference '$vr' is not a positive number"
    }
    return [expr {double($volts) * $units_per_vr / $vr}]
}

# CODES
# Code {S L V} of an input in units, S = 1 for x >= 0
proc g711::code {x} {
    if {![string is double -strict $x]} {
        error "input '$x' is not a number"
    }
    set sign [expr {$x >= 0 ? 1 : 0}]
    set magnitude [expr {abs(double($x))}]
    for {set k 7} {$k >= 0} {incr k -1} {
        for {set v 15} {$v >= 0} {incr v -1} {
            if {[level $k $v] <= $magnitude} {
                return [list $sign $k $v]
            }
        }
    }
}

proc g711::Check {sign k v} {
    if {$sign ni {0 1}} {
        error "sign '$sign' is not 0 or 1"
    }
    if {![string is integer -strict $k] || $k < 0 || $k > 7} {
        error "segment '$k' is outside 0..7"
    }
    if {![string is integer -strict $v] || $v < 0 || $v > 15} {
        error "step '$v' is outside 0..15"
    }
}

# Index n, rising with x over 0..255
proc g711::index {sign k v} {
    Check $sign $k $v
    if {$sign} {
        return [expr {128 + 16 * $k + $v}]
    }
    return [expr {127 - 16 * $k - $v}]
}

# Octet as transmitted, {S, ~L, ~V}
proc g711::octet {sign k v} {
    Check $sign $k $v
    return [expr {($sign << 7) | ((7 - $k) << 4) | (15 - $v)}]
}

proc g711::decode {octet} {
    if {![string is integer -strict $octet] || $octet < 0 || $octet > 255} {
        error "octet '$octet' is outside 0..255"
    }
    return [list [expr {$octet >> 7}] [expr {7 - (($octet >> 4) & 7)}] [expr {15 - ($octet & 15)}]]
}

proc g711::label {sign k v} {
    return "($k,$v,[expr {$sign ? {+} : {-}}])"
}
