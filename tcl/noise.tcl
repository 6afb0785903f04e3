# Root-sum of the comparator's noise parts, from the comp_noise deck's log and its acquisition dump.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval noise {}

# LOG FIGURES
# Each wanted figure must be printed exactly once, as a number.
proc noise::figure {path name} {
    set found {}
    foreach line [split [runlog::text $path] \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S*)\\s*$" $line -> value]} {
            if {![runlog::number $value]} {
                error "$path: unreadable line '[string trim $line]'"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path prints $name [llength $found] times"
    }
    return [expr {double([lindex $found 0])}]
}

# DEVICE CONTRIBUTIONS
# The dump holds the integrated output noise of every noise source as
# onoise_total_NAME = volts. A transistor's sources are NAME_SOURCE. ngspice prints
# the flicker source of a PSP device twice, once as zero, so a repeated name keeps
# its larger value. The bare transistor line is not the root-sum of its sources
# and is left out. Returns a dict of device and squared volts.
proc noise::devices {path} {
    set sources [dict create]
    set bare [dict create]
    set total 0
    foreach line [split [runlog::text $path] \n] {
        if {[regexp {^\s*onoise_total\s*=\s*(\S+)} $line -> value]} {
            set total 1
            continue
        }
        if {![regexp {^\s*onoise_total_(\S+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![runlog::number $value]} {
            error "$path: unreadable line '[string trim $line]'"
        }
        set value [expr {abs(double($value))}]
        if {[regexp {^(n\..*\.nsg13_lv_[np]mos)_([a-z]+)$} $name -> device source]} {
            if {![dict exists $sources $device $source] || [dict get $sources $device $source] < $value} {
                dict set sources $device $source $value
            }
        } elseif {[regexp {^n\..*\.nsg13_lv_[np]mos$} $name]} {
            continue
        } elseif {[regexp {^(.*)_([a-z]+)$} $name -> device source]} {
            dict set sources $device $source $value
        } else {
            dict set bare $name $value
        }
    }
    if {!$total} {
        error "$path holds no onoise_total line, so the noise analysis did not finish"
    }

    set result [dict create]
    dict for {device parts} $sources {
        set sum 0.0
        dict for {source value} $parts {
            set sum [expr {$sum + $value * $value}]
        }
        dict set result $device $sum
    }
    dict for {name value} $bare {
        if {![dict exists $result $name]} {
            dict set result $name [expr {$value * $value}]
        }
    }
    if {[dict size $result] == 0} {
        error "$path holds no device contributions"
    }
    return $result
}

# Root-sum in volts of the devices whose names match any of the patterns.
proc noise::rootsum {devices patterns} {
    set sum 0.0
    set matched 0
    dict for {device square} $devices {
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                set sum [expr {$sum + $square}]
                incr matched
                break
            }
        }
    }
    if {$matched == 0} {
        error "no device matches [join $patterns {, }]"
    }
    return [expr {sqrt($sum)}]
}

# PARTS
# The acquisition copy's comparator is xcmpa, its input path the 600 ohm rina
# and the VIN switches of the array xsega.
proc noise::parts {log dump} {
    set compare [figure $log vn_compare_uv]
    set stored [figure $log vn_stored_uv]
    set devices [devices $dump]
    set autozero [expr {1e6 * [rootsum $devices {*.xcmpa.*}]}]
    set sample [expr {1e6 * [rootsum $devices {rina *.xsega.xi*}]}]
    set total [expr {sqrt($compare * $compare + $autozero * $autozero + $stored * $stored)}]
    return [dict create vn_az_uv $autozero vn_sample_uv $sample vn_in_uv $total]
}

# POST SCRIPT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "noise.tcl: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {noise::parts [file join $env(SIGNOFF_DIR) run.log] \
            [file join $env(SIGNOFF_DIR) noise_top.txt]} result]} {
        puts stderr "noise.tcl: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.3f" $name $value]
    }
}
