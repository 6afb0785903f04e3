namespace eval runlog {}

# Cores for signoff sim, from JOBS, two by default
proc runlog::jobs {} {
    set jobs 2
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "JOBS is '$jobs', not a positive whole number"
    }
    return $jobs
}

proc runlog::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# CONFIGURATIONS
# A configuration of a make target's own, under build/ where make test never
# looks, that includes the sign-off configuration. Returns its path, relative
# to root, and the channel left open for the rest.
proc runlog::configuration {root work name} {
    file mkdir [file join $root $work]
    set path [file join $work $name]
    set channel [open [file join $root $path] w]
    puts $channel "include = \"signoff/measeg.toml\""
    return [list $path $channel]
}

# Whole text of a file that must exist and hold more than white space
proc runlog::text {path} {
    if {$path eq ""} {
        error "no file given"
    }
    if {![file isfile $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# READING
# A log becomes a dict of every "name = value" line, with the line numbers.
# Measures that ngspice reports as failed and lines cut or garbled after the
# name are kept apart, so that asking for such a figure fails by name. A log
# without ngspice's closing time report, or its closing note after a .control
# run, was cut short and is refused whole.
proc runlog::load {path} {
    set text [text $path]

    set values [dict create]
    set failed [dict create]
    set garbled [dict create]
    set number 0
    set closed 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Total analysis time|Note: Simulation executed from \.control section)} $line]} {
            set closed $number
            continue
        }
        if {[regexp {^\s*Error: measure\s+([A-Za-z_][A-Za-z0-9_]*)} $line -> name]} {
            dict set failed $name $number
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set value [string trim $rest]
        if {$value eq "failed"} {
            dict set failed $name $number
        } elseif {[number $value]} {
            dict lappend values $name [list $value $number]
        } else {
            dict set garbled $name [list $number [string trim $line]]
        }
    }
    if {!$closed} {
        error "$path ends before ngspice's closing time report, so the run was cut short"
    }
    return [dict create path $path values $values failed $failed garbled $garbled]
}

# FIGURES
proc runlog::has {log name} {
    return [dict exists $log values $name]
}

proc runlog::figure {log name} {
    set path [dict get $log path]
    if {[dict exists $log failed $name]} {
        error "$path:[dict get $log failed $name]: the measure $name failed in ngspice"
    }
    if {[dict exists $log garbled $name]} {
        lassign [dict get $log garbled $name] number line
        error "$path:$number: unreadable line '$line'"
    }
    if {![dict exists $log values $name]} {
        error "$path has no $name"
    }
    set entries [dict get $log values $name]
    if {[llength $entries] > 1} {
        error "$path prints $name [llength $entries] times (lines [lmap entry $entries {lindex $entry 1}])"
    }
    return [expr {double([lindex $entries 0 0])}]
}

# FRAMES
# Frames 1 to count, each a dict of frame, its fields and octet. A frame
# beyond the count is an error, since the deck and the caller disagree.
proc runlog::frames {log count {fields {x_mv octet residue_mv}}} {
    set path [dict get $log path]
    set seen {}
    foreach group {values failed garbled} {
        foreach name [dict keys [dict get $log $group]] {
            if {[regexp {^frame([0-9]+)_} $name -> frame]} {
                lappend seen [scan $frame %d]
            }
        }
    }
    set seen [lsort -integer -unique $seen]
    if {[llength $seen] == 0} {
        error "$path holds no frame measures"
    }
    if {[lindex $seen end] > $count} {
        error "$path holds frames [join $seen {, }], where $count are expected"
    }

    set frames {}
    for {set frame 1} {$frame <= $count} {incr frame} {
        set row [dict create frame $frame]
        foreach name $fields {
            set value [figure $log frame${frame}_$name]
            if {$name eq "octet"} {
                if {$value != floor($value) || $value < 0 || $value > 255} {
                    error "$path: frame$frame octet $value is not a whole number in 0..255"
                }
                set value [expr {int($value)}]
            }
            dict set row $name $value
        }
        lappend frames $row
    }
    return $frames
}

# TIMING
# Clock of the first PCM_VALID rise, counted from reset release. Clock c is
# the interval [trst + c tclk, trst + (c + 1) tclk), which holds its rising
# edge and the bridge delay after it whichever half of the period the edge sits in.
proc runlog::valid_clock {log} {
    set path [dict get $log path]
    set rise [figure $log valid_time]
    set reset [figure $log trst_s]
    set period [figure $log tclk_s]
    if {$period <= 0} {
        error "$path: tclk_s is $period, not a positive period"
    }
    return [expr {int(floor(($rise - $reset) / $period))}]
}
