# make convert: one conversion of the whole IP in ngspice, code and final top-plate residue

set here [file dirname [file normalize [info script]]]
source [file join $here g711.tcl]
source [file join $here runlog.tcl]

proc fail {message} {
    puts stderr "make convert: $message"
    exit 1
}

proc corner_names {limits} {
    set channel [open $limits]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line {^name = "([^"]+)"} $text]
}

# ARGUMENTS
lassign $argv vin corner
if {[llength $argv] != 2} {
    fail "usage: make convert VIN=x CORNER=name (x in volts from VCM)"
}
if {![string is double -strict $vin]} {
    fail "VIN=$vin is not a number (x in volts from VCM, such as 0.2113)"
}
if {abs($vin) > 0.3} {
    fail "VIN=$vin is beyond full scale: |x| must be at most 0.3 V from VCM"
}
set root [file dirname $here]
set names {}
foreach {line name} [corner_names [file join $root signoff measeg.limits.toml]] {
    lappend names $name
}
if {$corner ni $names} {
    fail "unknown corner $corner (known: [join $names {, }])"
}

# RUN
cd $root
set folder build/signoff/measeg.sim.convert1
if {[catch {exec signoff sim signoff/measeg.toml convert1 --corner $corner --at xin=$vin -j 1 2>@1} output]} {
    fail "the simulation failed:\n$output"
}
set logs [glob -nocomplain $folder/spec/convert1/*/run.log]
if {[llength $logs] != 1} {
    fail "expected one run log under $folder, found [llength $logs]"
}

# REPORT
set frame [lindex [runlog::frames [lindex $logs 0]] 0]
lassign [g711::decode [dict get $frame octet]] sign segment step
set ideal [g711::code [expr {[dict get $frame x_mv] * 1e-3 / ([g711::vr] / 8160.0)}]]
puts [format "input     x = %+.4f mV from VCM at %s" [dict get $frame x_mv] $corner]
puts [format "code      S = %d, L = %d, V = %d (%d,%d,%s), octet 0x%02X" $sign $segment $step \
    $segment $step [expr {$sign ? "+" : "-"}] [dict get $frame octet]]
puts [format "ideal     S = %d, L = %d, V = %d" {*}$ideal]
puts [format "residue   %+.4f mV on the top plate" [dict get $frame residue_mv]]
puts "log       [lindex $logs 0]"
