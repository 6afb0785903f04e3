package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl convert.tcl]
unset -nocomplain ::env(SIGNOFF_VR) ::env(SIGNOFF_DIR)

set script [file join $root tcl convert.tcl]

# STAND-IN FOR SIGNOFF
# Put first on PATH, it records its arguments and leaves the case log where
# signoff sim leaves a run's log, or fails when told to.
set bin [makeDirectory bin]
set record [file join $bin record.txt]
makeFile {
    set channel [open $::env(MEASEG_TEST_RECORD) a]
    puts $channel $argv
    close $channel
    if {[info exists ::env(MEASEG_TEST_FAIL)]} {
        puts "SIGNOFF ERROR: $::env(MEASEG_TEST_FAIL)"
        exit 2
    }
    set out [lindex $argv [expr {[lsearch $argv --out] + 1}]]
    set corner [lindex $argv [expr {[lsearch $argv --corner] + 1}]]
    set at [string map {= _} [lindex $argv [expr {[lsearch $argv --at] + 1}]]]
    file delete -force $out
    if {$::env(MEASEG_TEST_LOG) ne ""} {
        file mkdir [file join $out spec convert1 ${corner}_$at]
        file copy $::env(MEASEG_TEST_LOG) [file join $out spec convert1 ${corner}_$at run.log]
    }
    puts "convert1 $corner: done"
} signoff.tcl $bin
set stand_in [file join $bin signoff]
set channel [open $stand_in w]
puts $channel "#!/bin/sh\nexec tclsh [file join $bin signoff.tcl] \"\$@\""
close $channel
file attributes $stand_in -permissions 0755

proc convert {log args} {
    file delete $::record
    set saved $::env(PATH)
    set ::env(PATH) "$::bin:$saved"
    set ::env(MEASEG_TEST_RECORD) $::record
    set ::env(MEASEG_TEST_LOG) $log
    set code [catch {exec tclsh $::script {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    set ::env(PATH) $saved
    unset -nocomplain ::env(MEASEG_TEST_FAIL)
    return [list $code $output [file exists $::record]]
}

proc case {name} {
    file join $::root tests cases $name.log
}

proc edited {name from to} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    makeFile [string map [list $from $to] $text] edited_$name.log
}

# CORNERS
test convert-corners {the corner names of the limits file} -body {
    convert::corners [file join $root signoff measeg.limits.toml]
} -result {tt_1v20_27 ss_1v08_m40 ss_1v08_85 ff_1v32_m40}

test convert-corners-only {names of other tables are not corners} -body {
    set path [makeFile {
kind = "models"
[[corner]]
name = "hot"   # comment
temp = 85
[[spec]]
name = "codes_upper"
[[corner]]
process = "ss"
name = "cold"
} corners.toml]
    convert::corners $path
} -result {hot cold}

test convert-corners-none {a limits file without corners fails} -body {
    convert::corners [makeFile "\[\[spec\]\]\nname = \"codes_upper\"\n" nocorners.toml]
} -returnCodes error -match glob -result {no corner names found in *nocorners.toml}

# REFUSALS
# Each is refused before signoff is called.
test convert-refuse-high {VIN above full scale} -body {
    convert [case convert1] 0.35 tt_1v20_27
} -result {1 {make convert: VIN = 0.35 V is beyond the full scale of 0.3 V from VCM} 0}

test convert-refuse-low {VIN below full scale} -body {
    convert [case convert1] -0.31 tt_1v20_27
} -result {1 {make convert: VIN = -0.31 V is beyond the full scale of 0.3 V from VCM} 0}

test convert-refuse-millivolts {VIN given in mV} -body {
    convert [case convert1] 211.3 tt_1v20_27
} -result {1 {make convert: VIN = 211.3 V is beyond the full scale of 0.3 V from VCM} 0}

test convert-refuse-word {VIN that is not a number} -body {
    convert [case convert1] 0.2V tt_1v20_27
} -result {1 {make convert: VIN '0.2V' is not a number (x in volts from VCM, for example VIN=0.2113)} 0}

test convert-refuse-empty {an empty VIN} -body {
    convert [case convert1] "" tt_1v20_27
} -result {1 {make convert: VIN '' is not a number (x in volts from VCM, for example VIN=0.2113)} 0}

test convert-refuse-corner {an unknown corner} -body {
    convert [case convert1] 0.2113 nokit
} -result {1 {make convert: unknown corner 'nokit', not one of tt_1v20_27, ss_1v08_m40, ss_1v08_85, ff_1v32_m40} 0}

test convert-refuse-arguments {a missing corner} -body {
    convert [case convert1] 0.2113
} -result {1 {make convert: usage: tclsh tcl/convert.tcl ?-check? VIN CORNER} 0}

test convert-check-ends {the full scale itself passes the check alone} -body {
    list [convert [case convert1] -check 0.3 ff_1v32_m40] [convert [case convert1] -check -0.3 tt_1v20_27]
} -result {{0 {} 0} {0 {} 0}}

# RUNS
test convert-run {a run prints the code, octet and residue} -body {
    convert [case convert1] 0.2113 tt_1v20_27
} -result [list 0 [join {
    {make convert: signoff sim build/convert/convert.toml convert1 --corner tt_1v20_27 --at xin=0.2113 --out build/convert/run -j 1}
    {x_mv = 211.3} {s = 1} {l = 7} {v = 6} {octet = 137} {residue_mv = -1.0542} {n = 246} {n_ideal = 246}
    {valid_clock = 176} {code (7,6,+), ideal (7,6,+)}
    {log: build/convert/run/spec/convert1/tt_1v20_27_xin_0.2113/run.log}
} \n] 1]

test convert-config {the run's configuration includes the sign-off one} -body {
    convert [case convert1] 0.2113 tt_1v20_27
    set channel [open [file join $root build convert convert.toml] r]
    set text [read $channel]
    close $channel
    set text
} -result "include = \"signoff/measeg.toml\"\n\n\[\[bench\]\]\nname = \"convert1\"\ndeck = \"benches/convert1.sp\"\nminutes = 30\n"

test convert-wrong-x {a deck that converted another x fails} -body {
    lassign [convert [case convert1] 0.2 tt_1v20_27] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {make convert: *run.log: the deck converted x = 211.3 mV, not 200.0 mV}}

test convert-late {a late PCM_VALID fails} -body {
    lassign [convert [edited convert1 1.156092e-04 1.162569e-04] 0.2113 tt_1v20_27] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {make convert: *: PCM_VALID first rose on clock 177 after reset, not on clock 176}}

test convert-failed-measure {a failed octet measure fails} -body {
    lassign [convert [edited convert1 "frame1_octet        =  1.370000e+02" \
        "Error: measure  frame1_octet  find(AT) : out of interval"] 0.2113 tt_1v20_27] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {make convert: *: the measure frame1_octet failed in ngspice}}

test convert-no-log {a run that left no log fails} -body {
    lassign [convert "" 0.2113 tt_1v20_27] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {make convert: signoff sim left 0 run logs under build/convert/run, not one, see *signoff.log}}

test convert-signoff-error {a failing signoff sim fails with its message} -body {
    set ::env(MEASEG_TEST_FAIL) "there is no file spice/comparator.sp"
    lassign [convert [case convert1] 0.2113 tt_1v20_27] code output
    list $code [lrange [split $output \n] end-1 end]
} -match glob -result {1 {{make convert: signoff sim failed (child process exited abnormally):} {SIGNOFF ERROR: there is no file spice/comparator.sp}}}

removeDirectory bin
cleanupTests
