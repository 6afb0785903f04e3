source [file join [file dirname [info script]] g711.tcl]

namespace eval levels {}

# IDEAL TABLE
# The 255 levels from the most negative up, with the segment of each
proc levels::Table {} {
    set table {}
    for {set k 7} {$k >= 0} {incr k -1} {
        for {set v 15} {$v >= 0} {incr v -1} {
            if {$k > 0 || $v > 0} {
                lappend table [list [expr {-[g711::level $k $v]}] $k $v]
            }
        }
    }
    lappend table {0 0 0}
    for {set k 0} {$k <= 7} {incr k} {
        for {set v 0} {$v <= 15} {incr v} {
            if {$k > 0 || $v > 0} {
                lappend table [list [g711::level $k $v] $k $v]
            }
        }
    }
    return $table
}

proc levels::ideal {vr} {
    lmap row [Table] {expr {[lindex $row 0] * $vr / double($g711::units_per_vr)}}
}

proc levels::segments {} {
    lmap row [Table] {lindex $row 1}
}

# FIGURES
proc levels::figures {measured vr} {
    if {[llength $measured] != 255} {
        error "[llength $measured] levels, not 255"
    }
    foreach level $measured {
        if {![string is double -strict $level]} {
            error "level '$level' is not a number"
        }
    }
    set table [Table]
    set ideal [ideal $vr]

    # Common offset from the sign level and the fourteen segment starts, which
    # only the comparator and the segment array set. The buffer moves only the
    # step levels, so it stays out of this mean.
    set sum 0.0
    set count 0
    foreach row $table level $measured target $ideal {
        lassign $row units k v
        if {$v == 0 && ($k > 0 || $units == 0)} {
            set sum [expr {$sum + $level - $target}]
            incr count
        }
    }
    set offset [expr {$sum / $count}]

    set nonmonotonic 0
    set worst 0.0
    set previous {}
    foreach row $table level $measured target $ideal {
        set k [lindex $row 1]
        set corrected [expr {$level - $offset}]
        if {$previous ne {} && $corrected <= $previous} {
            incr nonmonotonic
        }
        set previous $corrected
        set step [expr {[g711::step $k] * $vr / double($g711::units_per_vr)}]
        set error [expr {abs($corrected - $target) / $step}]
        if {$error > $worst} {
            set worst $error
        }
    }

    return [dict create common_offset_uv [expr {abs($offset) * 1e6}] \
                nonmonotonic $nonmonotonic level_error_steps $worst]
}

# LEVEL FILE
# 255 numbers in volts from VCM, whitespace apart
proc levels::load {path} {
    if {![file isfile $path]} {
        error "no level file at $path"
    }
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [::read $channel]]
    close $channel
    foreach word $words {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
            error "$path: '$word' is not a number"
        }
    }
    if {[llength $words] != 255} {
        error "$path holds [llength $words] levels, not 255"
    }
    return $words
}

proc levels::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh tcl/levels.tcl LEVELFILE"
    }
    set vr $g711::full_scale
    if {[info exists ::env(SIGNOFF_VR)]} {
        set vr $::env(SIGNOFF_VR)
        if {![string is double -strict $vr] || $vr <= 0} {
            error "SIGNOFF_VR is '$vr', not a positive number"
        }
    }
    set figures [figures [load [lindex $arguments 0]] $vr]
    puts [format "common_offset_uv = %.3f" [dict get $figures common_offset_uv]]
    puts [format "nonmonotonic = %d" [dict get $figures nonmonotonic]]
    puts [format "level_error_steps = %.4f" [dict get $figures level_error_steps]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {levels::main $::argv} message]} {
        puts stderr "levels: $message"
        exit 1
    }
}
