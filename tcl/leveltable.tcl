source [file join [file dirname [info script]] levels.tcl]
source [file join [file dirname [info script]] runlog.tcl]

namespace eval leveltable {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # convert8's inputs, x in volts from VCM
    variable inputs {0.6618e-3 -1.8015e-3 7.4632e-3 -9.6691e-3 31.1397e-3 -51.7279e-3 147.0221e-3 -210.5515e-3}
}

# TABLE
# One row a level. A level at +D(k,v) is the lower limit of code (1,k,v), one at
# -D(k,v) the upper limit of code (0,k,v). The outer limits of the end codes are
# the ideal full scale, D(7,16). Volts from VCM, error in steps of the segment.
proc leveltable::rows {levels vr} {
    if {[llength $levels] != 255} {
        error "[llength $levels] levels, not 255"
    }
    set unit [expr {$vr / double($g711::units_per_vr)}]
    set end [expr {[g711::level 7 16] * $unit}]
    set rows {}
    set index 0
    foreach row [levels::Table] level $levels target [levels::ideal $vr] {
        lassign $row units k v
        set step [expr {[g711::step $k] * $unit}]
        if {$index >= 127} {
            set sign 1
            set lower $level
            set upper [expr {$index == 254 ? $end : [lindex $levels [expr {$index + 1}]]}]
        } else {
            set sign 0
            set lower [expr {$index == 0 ? -$end : [lindex $levels [expr {$index - 1}]]}]
            set upper $level
        }
        lappend rows [dict create S $sign L $k V $v lower $lower upper $upper step $step \
                          midpoint [expr {($lower + $upper) / 2.0}] \
                          error [expr {($level - $target) / $step}]]
        incr index
    }
    return $rows
}

# Distance of x from the nearer model level, in steps of x's ideal segment
proc leveltable::margin {levels vr x} {
    set unit [expr {$vr / double($g711::units_per_vr)}]
    set segment [lindex [g711::code [g711::units $x $vr]] 1]
    set step [expr {[g711::step $segment] * $unit}]
    set nearest {}
    foreach level $levels {
        set distance [expr {abs($x - $level)}]
        if {$nearest eq {} || $distance < $nearest} {
            set nearest $distance
        }
    }
    return [expr {$nearest / $step}]
}

proc leveltable::print {levels vr} {
    puts [format "%1s %1s %2s %11s %11s %9s %11s %8s" S L V lower_mv upper_mv step_uv midpoint_mv error]
    foreach row [rows $levels $vr] {
        puts [format "%1d %1d %2d %11.4f %11.4f %9.2f %11.4f %8.4f" \
                  [dict get $row S] [dict get $row L] [dict get $row V] \
                  [expr {[dict get $row lower] * 1e3}] [expr {[dict get $row upper] * 1e3}] \
                  [expr {[dict get $row step] * 1e6}] [expr {[dict get $row midpoint] * 1e3}] \
                  [dict get $row error]]
    }
    variable inputs
    puts ""
    puts [format "%11s %9s %14s" x_mv code margin_steps]
    foreach x $inputs {
        set code [g711::code [g711::units $x $vr]]
        puts [format "%11.4f %9s %14.3f" [expr {$x * 1e3}] [g711::label {*}$code] [margin $levels $vr $x]]
    }
}

# VR from the run's parameter file
proc leveltable::reference {path} {
    foreach line [split [runlog::text $path] \n] {
        if {[regexp {^\s*vr\s+(\S+)} $line -> value]} {
            if {![runlog::number $value] || $value <= 0} {
                error "$path: vr '$value' is not a positive number"
            }
            return $value
        }
    }
    error "$path has no vr"
}

# RUN
# model_levels at the corner without mismatch, in a folder of its own
proc leveltable::main {corner} {
    variable root
    if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
        error "corner '$corner' is not a corner name"
    }
    set out [file join build levels $corner]
    cd $root
    file delete -force $out
    if {[catch {
        exec signoff sim signoff/measeg.toml model_levels --corner $corner --samples 0 -j 1 --out $out >@ stdout 2>@ stderr
    } message]} {
        error "model_levels did not run at $corner: $message"
    }
    set dir [file join $out spec model_levels $corner]
    set vr [reference [file join $dir model.params]]
    puts ""
    print [levels::load [file join $dir levels.txt]] $vr
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1 || [catch {leveltable::main [lindex $::argv 0]} message]} {
        if {![info exists message]} {
            set message "usage: tclsh tcl/leveltable.tcl CORNER"
        }
        puts stderr "levels: $message"
        exit 1
    }
}
