package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl codes.tcl]
unset -nocomplain ::env(SIGNOFF_VR) ::env(SIGNOFF_DIR)
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]

proc case {name} {
    set channel [open [file join $::root tests cases $name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc logfile {text name} {
    makeFile $text $name
}

# Replaces the value printed under a name
proc with {text name value} {
    set count [regsub -line "^($name\\s*=\\s*)\\S+\\s*\$" $text "\\1$value" text]
    if {$count != 1} {
        error "the case prints $name $count times"
    }
    return $text
}

proc without {text name} {
    regsub -line -all "^$name\\s*=.*\\n" $text "" text
    return $text
}

proc octet {sign k v} {
    g711::octet $sign $k $v
}

proc report {bench text} {
    codes::report $bench [logfile $text $bench.log] 0.3
}

# Judged figures only, or the error
proc judged {bench text} {
    lassign [report $bench $text] lines message
    list [lsearch -all -inline -regexp $lines {^(upper|lower|wrong)}] $message
}

set convert8 [case convert8]
set edges6 [case edges6]
set slew1 [case slew1]

# IDEAL RUNS
test codes-convert8-ideal {ideal codes give no error and clock 176} -body {
    lrange [lindex [report convert8 $convert8] 0] 0 7
} -result {{upper_code_errors = 0} {lower_step_error = 0} {valid_clock = 176} {frame1_s = 1}\
    {frame1_l = 0} {frame1_v = 9} {frame1_n = 137} {frame1_n_ideal = 137}}

test codes-convert8-frames {each frame's code and index} -body {
    lsearch -all -inline -regexp [lindex [report convert8 $convert8] 0] {^frame8_}
} -result {{frame8_s = 0} {frame8_l = 7} {frame8_v = 6} {frame8_n = 9} {frame8_n_ideal = 9}}

test codes-edges6-ideal {adjacent codes on both sides of each segment start} -body {
    set lines [lindex [report edges6 $edges6] 0]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {_n = }]
} -result {{wrong_codes = 0} {{frame1_n = 207} {frame2_n = 208} {frame3_n = 32} {frame4_n = 31}\
    {frame5_n = 239} {frame6_n = 240}}}

# WRONG CODES
test codes-upper-one {one step off in segment 3} -body {
    judged convert8 [with $convert8 frame4_octet [octet 0 3 3]]
} -result {{{upper_code_errors = 1} {lower_step_error = 0}} {}}

test codes-upper-two {segments 3 and 7 off} -body {
    judged convert8 [with [with $convert8 frame4_octet [octet 0 3 1]] frame8_octet [octet 0 7 7]]
} -result {{{upper_code_errors = 2} {lower_step_error = 0}} {}}

test codes-upper-sign {a swapped sign in segment 6 is a wrong code} -body {
    judged convert8 [with $convert8 frame7_octet [octet 0 6 15]]
} -result {{{upper_code_errors = 1} {lower_step_error = 0}} {}}

test codes-upper-segment {a code a segment too high is a wrong code} -body {
    judged convert8 [with $convert8 frame5_octet [octet 1 5 11]]
} -result {{{upper_code_errors = 1} {lower_step_error = 0}} {}}

# Segments 0 to 2 are judged on the worst distance, whichever frame holds it.
test codes-lower-worst-first {distances 2 then 1} -body {
    judged convert8 [with [with $convert8 frame1_octet [octet 1 0 11]] frame3_octet [octet 1 2 12]]
} -result {{{upper_code_errors = 0} {lower_step_error = 2}} {}}

test codes-lower-worst-second {distances 1 then 2} -body {
    judged convert8 [with [with $convert8 frame1_octet [octet 1 0 10]] frame3_octet [octet 1 2 11]]
} -result {{{upper_code_errors = 0} {lower_step_error = 2}} {}}

test codes-lower-below {a code below ideal counts by its distance} -body {
    judged convert8 [with $convert8 frame2_octet [octet 0 1 7]]
} -result {{{upper_code_errors = 0} {lower_step_error = 3}} {}}

test codes-lower-sign {a swapped sign near zero is far in index} -body {
    judged convert8 [with $convert8 frame1_octet [octet 0 0 9]]
} -result {{{upper_code_errors = 0} {lower_step_error = 19}} {}}

test codes-edges6-wrong {the code across the segment start is wrong} -body {
    judged edges6 [with [with $edges6 frame2_octet [octet 1 4 15]] frame3_octet [octet 0 6 0]]
} -result {{{wrong_codes = 2}} {}}

test codes-edges6-sign {a swapped sign is wrong} -body {
    judged edges6 [with $edges6 frame6_octet [octet 0 7 0]]
} -result {{{wrong_codes = 1}} {}}

# HARNESS ERRORS
test codes-input-double {an input twice its table value fails} -body {
    report convert8 [with $convert8 frame3_x_mv 1.49264e+01]
} -returnCodes error -result {frame3 input 14.9264 mV codes (3,11,+) in the ideal coder, where convert8 expects (2,13,+)}

test codes-input-sign {an input of the wrong sign fails} -body {
    report edges6 [with $edges6 frame4_x_mv 7.52574e+01]
} -returnCodes error -result {frame4 input 75.2574 mV codes (6,0,+) in the ideal coder, where edges6 expects (6,0,-)}

test codes-reference {the corner's VR scales the ideal code} -body {
    codes::report convert8 [logfile $convert8 convert8.log] 0.15
} -returnCodes error -result {frame1 input 0.6618 mV codes (1,1,+) in the ideal coder, where convert8 expects (0,9,+)}

test codes-timing-late {PCM_VALID a clock late withholds the judged figures} -body {
    set lines [report convert8 [with $convert8 valid_time 1.162569e-04]]
    list [lsearch -all -inline -regexp [lindex $lines 0] {^(upper|lower|valid)}] [lindex $lines 1]
} -result {{{valid_clock = 177}} {PCM_VALID first rose on clock 177 after reset, not on clock 176}}

test codes-timing-early {PCM_VALID a clock early} -body {
    lindex [report edges6 [with $edges6 valid_time 1.149615e-04]] 1
} -result {PCM_VALID first rose on clock 175 after reset, not on clock 176}

test codes-timing-frame {PCM_VALID a frame late} -body {
    lindex [report convert8 [with $convert8 valid_time 2.406092e-04]] 1
} -result {PCM_VALID first rose on clock 369 after reset, not on clock 176}

test codes-timing-missing {no valid_time fails} -body {
    report convert8 [without $convert8 valid_time]
} -returnCodes error -match glob -result {*convert8.log has no valid_time}

test codes-timing-failed {a valid_time that ngspice could not measure fails} -body {
    set text [without $convert8 valid_time]
    set text [string map [list "trst_s " "Error: measure  valid_time  when(WHEN) : out of interval\n\
        .meas tran valid_time when v(pcm_valid)=0.6 rise=1 failed!\ntrst_s "] $text]
    report convert8 $text
} -returnCodes error -match glob -result {*convert8.log:*: the measure valid_time failed in ngspice}

test codes-timing-period {a zero clock period fails} -body {
    report convert8 [with $convert8 tclk_s 0.0]
} -returnCodes error -match glob -result {*tclk_s is 0.0, not a positive period}

# BROKEN LOGS
test codes-missing-file {a missing log fails} -body {
    codes::report convert8 [file join [temporaryDirectory] none.log] 0.3
} -returnCodes error -match glob -result {no file at *none.log}

test codes-empty {an empty log fails} -body {
    report convert8 ""
} -returnCodes error -match glob -result {*convert8.log is empty}

test codes-truncated {a log cut in the middle of the measures fails} -body {
    set text [string range $convert8 0 [string first frame5_residue_mv $convert8]+25]
    report convert8 $text
} -returnCodes error -match glob -result {*cut short}

test codes-truncated-number {a line cut inside an octet fails} -body {
    set text [string range $convert8 0 [string first frame3_octet $convert8]+25]
    report convert8 "$text\n\nTotal analysis time (seconds) = 612.4\n"
} -returnCodes error -match glob -result {*frame3 octet 2.1 is not a whole number in 0..255}

test codes-truncated-value {a line cut after its equals sign fails} -body {
    set text [string range $convert8 0 [string first frame8_octet $convert8]+21]
    report convert8 "$text\n\nTotal analysis time (seconds) = 612.4\n"
} -returnCodes error -match glob -result {*: unreadable line 'frame8_octet        ='}

test codes-no-measures {a log of a run that stopped before its measures fails} -body {
    set text [string range $convert8 0 [string first Measurements $convert8]-1]
    report convert8 "$text\nTotal analysis time (seconds) = 1.2\n"
} -returnCodes error -match glob -result {*holds no frame measures}

test codes-missing-frame {a frame without any line fails} -body {
    set text $convert8
    foreach name {frame5_x_mv frame5_octet frame5_residue_mv} {
        set text [without $text $name]
    }
    report convert8 $text
} -returnCodes error -match glob -result {*has no frame5_x_mv}

test codes-missing-octet {a frame without its octet fails} -body {
    report convert8 [without $convert8 frame6_octet]
} -returnCodes error -match glob -result {*has no frame6_octet}

test codes-failed-octet {an octet that ngspice could not measure fails} -body {
    set text [string map [list "frame6_octet        =  4.100000e+01" \
        "Error: measure  frame6_octet  find(AT) : out of interval\n .meas tran frame6_octet find v(pcm) at=9 failed!"] $convert8]
    report convert8 $text
} -returnCodes error -match glob -result {*: the measure frame6_octet failed in ngspice}

test codes-failed-param {a residue printed as failed fails} -body {
    report convert8 [with $convert8 frame2_residue_mv failed]
} -returnCodes error -match glob -result {*: the measure frame2_residue_mv failed in ngspice}

test codes-garbled {a garbled octet line fails} -body {
    report convert8 [with $convert8 frame3_octet 2.1e+0#2]
} -returnCodes error -match glob -result {*: unreadable line 'frame3_octet        =  2.1e+0#2'}

test codes-fraction {an octet between two codes fails} -body {
    report convert8 [with $convert8 frame3_octet 2.105000e+02]
} -returnCodes error -match glob -result {*frame3 octet 210.5 is not a whole number in 0..255}

test codes-octet-high {an octet above 255 fails} -body {
    report edges6 [with $edges6 frame1_octet 2.560000e+02]
} -returnCodes error -match glob -result {*frame1 octet 256.0 is not a whole number in 0..255}

test codes-octet-negative {a negative octet fails} -body {
    report edges6 [with $edges6 frame1_octet -1.000000e+00]
} -returnCodes error -match glob -result {*frame1 octet -1.0 is not a whole number in 0..255}

test codes-duplicate {an octet printed twice fails} -body {
    set text [string map [list "frame3_octet" "frame3_octet        =  2.100000e+02\nframe3_octet"] $convert8]
    report convert8 $text
} -returnCodes error -match glob -result {*prints frame3_octet 2 times*}

test codes-extra-frame {a ninth frame in convert8 fails} -body {
    report convert8 [string map [list "valid_time" "frame9_octet        =  1.000000e+00\nvalid_time"] $convert8]
} -returnCodes error -match glob -result {*holds frames 1, 2, 3, 4, 5, 6, 7, 8, 9, where 8 are expected}

test codes-wrong-bench {the edges6 log read as convert8 fails} -body {
    report convert8 $edges6
} -returnCodes error -match glob -result {*has no frame7_x_mv}

test codes-unknown-bench {an unknown bench fails} -body {
    report convert9 $convert8
} -returnCodes error -match glob -result {unknown bench 'convert9'*}

# APERTURE
test codes-slew1 {aperture from the code midpoint to the autozero edge, both ramps} -body {
    lindex [report slew1 $slew1] 0
} -result {{aperture_ns = -24.413} {valid_clock = 176} {frame1_s = 1} {frame1_l = 0} {frame1_v = 3}\
    {frame1_aperture_ns = -24.413} {frame2_s = 0} {frame2_l = 0} {frame2_v = 1} {frame2_aperture_ns = -6.471}}

test codes-slew1-order {the larger aperture in the second frame} -body {
    set text [with [with $slew1 frame1_octet [octet 1 0 1]] frame2_octet [octet 0 0 3]]
    lindex [report slew1 $text] 0 0
} -result {aperture_ns = -29.413}

test codes-slew1-positive {a positive aperture larger in size than a negative one} -body {
    set text [with [with $slew1 frame1_az_s 3.151000e-05] frame2_octet [octet 0 0 1]]
    lindex [report slew1 $text] 0 0
} -result {aperture_ns = 75.587}

test codes-slew1-sign {the code's sign sets the side of the crossing} -body {
    lindex [report slew1 [with $slew1 frame2_octet [octet 1 0 1]]] 0 end
} -result {frame2_aperture_ns = 16.471}

test codes-slew1-missing {a missing autozero edge fails} -body {
    report slew1 [without $slew1 frame2_az_s]
} -returnCodes error -match glob -result {*has no frame2_az_s}

# SCRIPT
set script [file join $root tcl codes.tcl]

test codes-script-pass {the script prints the figures and exits 0} -body {
    set lines [split [exec tclsh $script convert8 [logfile $convert8 script.log]] \n]
    list [llength $lines] [lrange $lines 0 2]
} -result {43 {{upper_code_errors = 0} {lower_step_error = 0} {valid_clock = 176}}}

test codes-script-signoff-dir {the script reads run.log in SIGNOFF_DIR} -setup {
    set folder [makeDirectory run]
    logfile $edges6 [file join run run.log]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VR) 0.3
} -body {
    lindex [split [exec tclsh $script edges6] \n] 0
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VR)
    removeDirectory run
} -result {wrong_codes = 0}

test codes-script-garbled {a garbled log exits 1 and prints no figure} -body {
    set path [logfile [with $convert8 frame3_octet 2.1e+0#2] script.log]
    list [catch {exec tclsh $script convert8 $path} message] [string match {*upper_code_errors*} $message] \
        [string match "*codes: *unreadable line*" $message]
} -result {1 0 1}

test codes-script-empty {an empty log exits 1} -body {
    list [catch {exec tclsh $script edges6 [logfile "" script.log]} message] $message
} -match glob -result {1 {codes: *script.log is empty}}

test codes-script-timing {a late PCM_VALID exits 1 after printing the clock} -body {
    set path [logfile [with $convert8 valid_time 1.162569e-04] script.log]
    list [catch {exec tclsh $script convert8 $path} message] [lindex [split $message \n] 0] \
        [string match {*upper_code_errors*} $message] [lindex [split $message \n] end]
} -result {1 {valid_clock = 177} 0 {codes: PCM_VALID first rose on clock 177 after reset, not on clock 176}}

test codes-script-no-log {no log and no SIGNOFF_DIR exits 1} -body {
    list [catch {exec tclsh $script convert8} message] $message
} -result {1 {codes: no log given and SIGNOFF_DIR is not set}}

test codes-script-bad-vr {a garbled SIGNOFF_VR exits 1} -setup {
    set ::env(SIGNOFF_VR) 0.3V
} -body {
    list [catch {exec tclsh $script convert8 [logfile $convert8 script.log]} message] $message
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_VR)
} -result {1 {codes: SIGNOFF_VR is '0.3V', not a positive number}}

cleanupTests
