source [file join [file dirname [info script]] g711.tcl]
source [file join [file dirname [info script]] runlog.tcl]

namespace eval codes {
    variable load_clock 176

    # Codes {S L V} of each deck's inputs, in frame order
    variable inputs {
        convert8 {{1 0 9} {0 1 4} {1 2 13} {0 3 2} {1 4 11} {0 5 6} {1 6 15} {0 7 6}}
        edges6   {{1 4 15} {1 5 0} {0 5 15} {0 6 0} {1 6 15} {1 7 0}}
        convert1 {{}}
    }

    # Ramp direction of each slew1 frame
    variable ramps {1 -1}
}

proc codes::reference {} {
    if {![info exists ::env(SIGNOFF_VR)]} {
        return $g711::full_scale
    }
    set vr $::env(SIGNOFF_VR)
    if {![string is double -strict $vr] || $vr <= 0} {
        error "SIGNOFF_VR is '$vr', not a positive number"
    }
    return $vr
}

# ROWS
# Measured and ideal code of every frame. The ideal code comes from the x that
# the deck printed, and must match the deck's own table, so that a harness
# that scales or flips its inputs fails here rather than passing quietly.
proc codes::rows {bench log vr} {
    variable inputs
    if {![dict exists $inputs $bench]} {
        error "unknown bench '$bench', not one of [join [dict keys $inputs] {, }]"
    }
    set table [dict get $inputs $bench]
    set rows {}
    foreach frame [runlog::frames $log [llength $table]] expected $table {
        set number [dict get $frame frame]
        set code [g711::decode [dict get $frame octet]]
        set x [g711::units [expr {[dict get $frame x_mv] * 1e-3}] $vr]
        set ideal [g711::code $x]
        if {$expected ne {} && $ideal ne $expected} {
            error "frame$number input [dict get $frame x_mv] mV codes\
                   [g711::label {*}$ideal] in the ideal coder, where $bench expects\
                   [g711::label {*}$expected]"
        }
        lappend rows [dict merge $frame [dict create code $code ideal $ideal \
                          n [g711::index {*}$code] n_ideal [g711::index {*}$ideal] \
                          segment [lindex $ideal 1]]]
    }
    return $rows
}

# FIGURES
proc codes::upper_code_errors {rows} {
    set count 0
    foreach row $rows {
        if {[dict get $row segment] >= 3 && [dict get $row n] != [dict get $row n_ideal]} {
            incr count
        }
    }
    return $count
}

proc codes::lower_step_error {rows} {
    set worst 0
    foreach row $rows {
        if {[dict get $row segment] < 3} {
            set distance [expr {abs([dict get $row n] - [dict get $row n_ideal])}]
            if {$distance > $worst} {
                set worst $distance
            }
        }
    }
    return $worst
}

proc codes::wrong_codes {rows} {
    set count 0
    foreach row $rows {
        if {[dict get $row n] != [dict get $row n_ideal]} {
            incr count
        }
    }
    return $count
}

proc codes::frame_lines {rows} {
    set lines {}
    foreach row $rows {
        set frame [dict get $row frame]
        lassign [dict get $row code] sign k v
        lappend lines "frame${frame}_s = $sign" "frame${frame}_l = $k" "frame${frame}_v = $v" \
            "frame${frame}_n = [dict get $row n]" "frame${frame}_n_ideal = [dict get $row n_ideal]"
    }
    return $lines
}

# APERTURE
# Delay from the instant at which the ramp equals the midpoint of the output
# code to the autozero switch's gate edge, in ns. It is positive when the input
# is sampled before the edge, and the largest in size is the bench's figure.
proc codes::apertures {log vr} {
    variable ramps
    set slope [runlog::figure $log slope_v_per_s]
    if {$slope <= 0} {
        error "[dict get $log path]: slope_v_per_s is $slope, not a positive slope"
    }
    set rows {}
    foreach frame [runlog::frames $log [llength $ramps] {octet cross_s az_s}] direction $ramps {
        set code [g711::decode [dict get $frame octet]]
        lassign $code sign k v
        set middle [expr {($sign ? 1 : -1) * [g711::midpoint $k $v] * $vr / $g711::units_per_vr}]
        set instant [expr {[dict get $frame cross_s] + $middle / ($direction * $slope)}]
        lappend rows [dict merge $frame [dict create code $code \
                          aperture_ns [expr {([dict get $frame az_s] - $instant) * 1e9}]]]
    }
    return $rows
}

proc codes::slew1 {path vr} {
    variable load_clock
    set log [runlog::load $path]
    set rows [apertures $log $vr]
    set clock [runlog::valid_clock $log]

    set worst [dict get [lindex $rows 0] aperture_ns]
    set lines [list "valid_clock = $clock"]
    foreach row $rows {
        set frame [dict get $row frame]
        set aperture [dict get $row aperture_ns]
        if {abs($aperture) > abs($worst)} {
            set worst $aperture
        }
        lassign [dict get $row code] sign k v
        lappend lines "frame${frame}_s = $sign" "frame${frame}_l = $k" "frame${frame}_v = $v" \
            [format "frame%d_aperture_ns = %.3f" $frame $aperture]
    }
    if {$clock != $load_clock} {
        return [list $lines "PCM_VALID first rose on clock $clock after reset, not on clock $load_clock"]
    }
    return [list [linsert $lines 0 [format "aperture_ns = %.3f" $worst]] ""]
}

# REPORT
# Returns the lines to print and an error message, empty when the run holds.
# A run whose PCM_VALID rose on another clock has lost the frame timing, so it
# prints the clock and the codes for the record but none of the judged figures.
proc codes::report {bench path vr} {
    variable load_clock
    if {$bench eq "slew1"} {
        return [slew1 $path $vr]
    }
    set log [runlog::load $path]
    set rows [rows $bench $log $vr]
    set clock [runlog::valid_clock $log]

    set figures {}
    switch -- $bench {
        convert8 {
            lappend figures "upper_code_errors = [upper_code_errors $rows]" \
                "lower_step_error = [lower_step_error $rows]"
        }
        edges6 {
            lappend figures "wrong_codes = [wrong_codes $rows]"
        }
    }
    set lines [list "valid_clock = $clock" {*}[frame_lines $rows]]
    if {$clock != $load_clock} {
        return [list $lines "PCM_VALID first rose on clock $clock after reset, not on clock $load_clock"]
    }
    return [list [concat $figures $lines] ""]
}

proc codes::main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        error "usage: tclsh tcl/codes.tcl convert8|edges6|slew1|convert1 ?LOG?"
    }
    lassign $arguments bench path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no log given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    lassign [report $bench $path [reference]] lines message
    puts [join $lines \n]
    if {$message ne ""} {
        error $message
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {codes::main $::argv} message]} {
        puts stderr "codes: $message"
        exit 1
    }
}
