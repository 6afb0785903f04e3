source [file join [file dirname [info script]] codes.tcl]

namespace eval convert {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits signoff/measeg.limits.toml
    variable work build/convert
}

# CORNERS
# Names of the [[corner]] tables of the limits file, read line by line since
# tclsh has no TOML reader. A file in which none is found is an error.
proc convert::corners {path} {
    if {![file isfile $path]} {
        error "no limits file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names {}
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line]} {
            set inside 1
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([A-Za-z0-9_.-]+)"\s*(#.*)?$} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "no corner names found in $path"
    }
    return $names
}

# INPUT CHECKS
proc convert::check {vin corner} {
    variable root
    variable limits
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $vin]} {
        error "VIN '$vin' is not a number (x in volts from VCM, for example VIN=0.2113)"
    }
    if {abs(double($vin)) > $g711::full_scale} {
        error "VIN = $vin V is beyond the full scale of $g711::full_scale V from VCM"
    }
    set names [corners [file join $root $limits]]
    if {$corner ni $names} {
        error "unknown corner '$corner', not one of [join $names {, }]"
    }
    return [format %.9g $vin]
}

# SIMULATION
# The bench lives in a configuration of its own under build/, which includes
# the sign-off configuration for its cells and options, so that make test never
# runs it. signoff sim can exit 0 after a failed run (a failed post script,
# for one), so the run's log is read and judged here.
proc convert::configure {} {
    variable root
    variable work
    lassign [runlog::configuration $root $work convert.toml] config channel
    puts $channel ""
    puts $channel "\[\[bench\]\]"
    puts $channel "name = \"convert1\""
    puts $channel "deck = \"benches/convert1.sp\""
    puts $channel "minutes = 30"
    close $channel
    return $config
}

proc convert::simulate {x corner} {
    variable root
    variable work
    set config [configure]
    set out [file join $work run]

    set record [file join $root $work signoff.log]
    set command [list signoff sim $config convert1 --corner $corner --at xin=$x --out $out -j 1]
    puts "make convert: $command"
    flush stdout
    if {[catch {exec {*}$command > $record 2>@1} message]} {
        error "signoff sim failed ($message):\n[Tail $record]"
    }

    set logs [glob -nocomplain [file join $root $out spec convert1 * run.log]]
    if {[llength $logs] != 1} {
        error "signoff sim left [llength $logs] run logs under $out, not one, see $record"
    }
    return [lindex $logs 0]
}

proc convert::Tail {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-9 end] \n]
}

# RESULT
# The x that the deck printed must be the one asked for, which shows that the
# parameter reached the deck.
proc convert::result {path x} {
    set log [runlog::load $path]
    set row [lindex [codes::rows convert1 $log [codes::reference]] 0]
    set clock [runlog::valid_clock $log]

    set printed [dict get $row x_mv]
    if {abs($printed - 1000.0 * $x) > 1e-3 + 1e-5 * abs($printed)} {
        error "$path: the deck converted x = $printed mV, not [expr {1000.0 * $x}] mV"
    }
    if {$clock != $codes::load_clock} {
        error "$path: PCM_VALID first rose on clock $clock after reset, not on clock $codes::load_clock"
    }

    lassign [dict get $row code] sign k v
    return [list \
        [format "x_mv = %.6g" $printed] \
        "s = $sign" "l = $k" "v = $v" \
        "octet = [dict get $row octet]" \
        [format "residue_mv = %.6g" [dict get $row residue_mv]] \
        "n = [dict get $row n]" "n_ideal = [dict get $row n_ideal]" \
        "valid_clock = $clock" \
        "code [g711::label {*}[dict get $row code]], ideal [g711::label {*}[dict get $row ideal]]"]
}

proc convert::main {arguments} {
    variable root
    set usage "usage: tclsh tcl/convert.tcl ?-check? VIN CORNER"
    set only_check 0
    if {[lindex $arguments 0] eq "-check"} {
        set only_check 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 2} {
        error $usage
    }
    lassign $arguments vin corner
    set x [check $vin $corner]
    if {$only_check} {
        return
    }
    cd $root
    set log [simulate $x $corner]
    puts [join [result $log $x] \n]
    puts "log: [string range $log [string length $root/] end]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {convert::main $::argv} message]} {
        puts stderr "make convert: $message"
        exit 1
    }
}
