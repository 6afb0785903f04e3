package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl model.tcl]

# Step array of exact units, CF of sixteen
set unit 270e-15
set arrays [dict create vcm 0.55 vr 0.3 cy1 $unit cy2 [expr {2 * $unit}] cy4 [expr {4 * $unit}] \
                cy8 [expr {8 * $unit}] cf [expr {16 * $unit}]]

# BUFO readings of a buffer with a known offset and gain
proc readings {offset gain} {
    set result {}
    foreach sign {1 -1} {
        foreach code {0 1 8 15} {
            lappend result [list $sign $code [expr {0.55 + $offset + $gain * $sign * 0.3 * $code / 16.0}]]
        }
    }
    return $result
}

proc fitted {offset gain} {
    set fit [model::fit_buffer [readings $offset $gain] $::arrays]
    list [format %.4f [expr {[dict get $fit buf_offset] * 1e3}]] [format %.5f [dict get $fit buf_gain]] \
        [format %.4f [expr {[dict get $fit fit_residual] * 1e3}]]
}

proc buffer_log {lines} {
    makeFile "[join $lines \n]\nNote: Simulation executed from .control section\n" buffer.log
}

# STEP BUFFER
test model-ideal-step {code 15 of the positive sign moves BUFO up by 15/16 of VR} -body {
    format %.6f [model::ideal_step $arrays 1 15]
} -result 0.281250

test model-ideal-step-bits {code 5 of the negative sign takes CY1 and CY4 down} -body {
    format %.6f [model::ideal_step $arrays -1 5]
} -result -0.093750

test model-fit-known {a 0.4 mV offset and a gain of 0.998 come back} -body {
    fitted 0.4e-3 0.998
} -result {0.4000 0.99800 0.0000}

test model-fit-signs {a negative offset and a gain above one come back} -body {
    fitted -1.2e-3 1.003
} -result {-1.2000 1.00300 0.0000}

test model-fit-ratio {a step array one CF unit short gives a gain against its own ratio} -body {
    set short [dict replace $arrays cf [expr {15 * $unit}]]
    set fit [model::fit_buffer [readings 0 1.0] $short]
    format %.5f [dict get $fit buf_gain]
} -result 0.93750

test model-fit-residual {one reading 1 mV off shows in the worst residual} -body {
    set points [readings 0 1.0]
    lset points 3 2 [expr {[lindex $points 3 2] + 1e-3}]
    format %.4f [expr {[dict get [model::fit_buffer $points $arrays] fit_residual] * 1e3}]
} -result 0.4871

test model-fit-flat {readings of one code only cannot give a slope} -body {
    model::fit_buffer {{1 0 0.55} {-1 0 0.551}} $arrays
} -returnCodes error -result {the buffer readings span no range of steps}

test model-readings {every code of both signs is read from the log} -body {
    set lines {}
    foreach reading [readings 0.3e-3 1.0] {
        lassign $reading sign code bufo
        lappend lines "buffer_code $sign $code = $bufo"
    }
    llength [model::buffer_readings [buffer_log $lines] {0 1 8 15}]
} -result 8

test model-readings-missing {a code missing from the log fails} -body {
    model::buffer_readings [buffer_log {"buffer_code 1 0 = 0.55"}] {0 15}
} -returnCodes error -match glob -result {*has no reading for code 1 15}

test model-readings-garbled {a garbled reading fails} -body {
    model::buffer_readings [buffer_log {"buffer_code 1 0 = 0.55" "buffer_code 1 15 = 0.8x"}] {0 15}
} -returnCodes error -match glob -result {*unreadable line 'buffer_code 1 15 = 0.8x'}

test model-readings-no-log {a missing log fails} -body {
    model::buffer_readings [file join [temporaryDirectory] none.log] {0}
} -returnCodes error -match glob -result {no file at *none.log}

# CAPACITORS
proc caps_log {{drop {}} {ctot 150e-12}} {
    set lines {}
    foreach {name value} {cx1 0.3e-12 cx2 0.6e-12 cx4 1.2e-12 cx8 2.4e-12 cx16 4.8e-12 cx32 9.6e-12
                          cx64 19.2e-12 cx128 38.4e-12 cxh 9.4e-15 cy1 0.3e-12 cy2 0.6e-12
                          cy4 1.2e-12 cy8 2.4e-12 cyt 0.37e-12 cf 4.8e-12} {
        if {$name ne $drop} {
            lappend lines "$name = $value"
        }
    }
    lappend lines "ctot = $ctot" "Note: Simulation executed from .control section"
    runlog::load [makeFile [join $lines \n] caps.log]
}

test model-capacitors {TOP's other load is its total less both arrays' groups} -body {
    set caps [model::capacitors [caps_log]]
    list [format %.4e [dict get $caps ctop]] [dict exists $caps ctot] [format %.1e [dict get $caps cf]]
} -result {7.3491e-11 0 4.8e-12}

test model-capacitors-missing {a log without CF fails} -body {
    model::capacitors [caps_log cf]
} -returnCodes error -match glob -result {*has no cf}

test model-capacitors-short {a total below the arrays fails} -body {
    model::capacitors [caps_log {} 50e-12]
} -returnCodes error -match glob -result {*below its arrays'*}

test model-alpha {alpha is the segment groups over the whole of TOP} -body {
    format %.4f [model::alpha [dict create cx1 1 cx2 1 cx4 1 cx8 1 cx16 1 cx32 1 cx64 1 cx128 1 \
                                   cxh 0 ctop 2]]
} -result 0.8000

test model-cut-log {a log cut before ngspice's closing note fails} -body {
    runlog::load [makeFile "cx1 = 1e-12\n" cut.log]
} -returnCodes error -match glob -result {*cut short}

# HOLD
# A leak of 10 ms on integrals of +-1 uV s gives drifts of -+100 uV.
test model-hold-leak {a pure leak gives its time constant} -body {
    format %.4f [expr {[model::hold_tau 1e-6 -100e-6 -1e-6 100e-6] * 1e3}]
} -result 10.0000

test model-hold-order {the frames in the other order give the same} -body {
    format %.4f [expr {[model::hold_tau -1e-6 100e-6 1e-6 -100e-6] * 1e3}]
} -result 10.0000

test model-hold-common {a drift common to both frames drops out} -body {
    format %.4f [expr {[model::hold_tau 1e-6 -60e-6 -1e-6 140e-6] * 1e3}]
} -result 10.0000

test model-hold-away {a threshold that moves with the residue fails} -body {
    model::hold_tau 1e-6 100e-6 -1e-6 -100e-6
} -returnCodes error -match glob -result {the threshold moves away from the residue*}

test model-hold-none {no drift difference is no leak} -body {
    model::hold_tau 1e-6 20e-6 -1e-6 20e-6
} -result 0.0

# A leak of 10 ms on integrals of +-1 uV s and 40 uV common to both frames over 80 us
test model-hold-drift {the part common to both frames over the hold is the rate} -body {
    format %.4f [model::hold_drift 1e-6 -60e-6 -1e-6 140e-6 10e-3 80e-6]
} -result 0.5000

test model-hold-drift-negative {a common part that falls gives a negative rate} -body {
    format %.4f [model::hold_drift 1e-6 -140e-6 -1e-6 60e-6 10e-3 80e-6]
} -result -0.5000

test model-hold-drift-unequal {integrals that do not cancel leave their leak out of the rate} -body {
    format %.4f [model::hold_drift 1e-6 -80e-6 -0.5e-6 70e-6 10e-3 80e-6]
} -result 0.2500

test model-hold-drift-no-leak {without a leak the rate is the mean drift} -body {
    format %.4f [model::hold_drift 1e-6 20e-6 -1e-6 20e-6 0.0 80e-6]
} -result 0.2500

test model-hold-drift-time {a hold without time fails} -body {
    model::hold_drift 1e-6 -60e-6 -1e-6 140e-6 10e-3 0
} -returnCodes error -result {the hold lasts 0 s}

proc hold_log {{drop {}} {replace {}}} {
    set lines {}
    foreach {name value} {hold_drift_1 -60e-6 hold_integral_1 1e-6 hold_seconds_1 80e-6
                          hold_drift_2 140e-6 hold_integral_2 -1e-6 hold_seconds_2 80e-6} {
        if {[dict exists $replace $name]} {
            set value [dict get $replace $name]
        }
        if {$name ne $drop} {
            lappend lines "$name = $value"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    runlog::load [makeFile [join $lines \n] hold.log]
}

test model-hold-parameters {the leak and the rate come from the hold log} -body {
    set hold [model::hold_parameters [hold_log]]
    list [format %.4f [expr {[dict get $hold hold_tau] * 1e3}]] [format %.4f [dict get $hold hold_drift]]
} -result {10.0000 0.5000}

test model-hold-parameters-missing {a log without the second frame's drift fails} -body {
    model::hold_parameters [hold_log hold_drift_2]
} -returnCodes error -match glob -result {*has no hold_drift_2}

test model-hold-parameters-garbled {a garbled drift fails} -body {
    model::hold_parameters [hold_log {} {hold_drift_1 -6.0e-5x}]
} -returnCodes error -match glob -result {*unreadable line 'hold_drift_1 = -6.0e-5x'}

test model-hold-parameters-failed {a failed measure fails} -body {
    model::hold_parameters [hold_log {} {hold_integral_2 failed}]
} -returnCodes error -match glob -result {*the measure hold_integral_2 failed in ngspice}

test model-hold-parameters-frames {frames of different length fail} -body {
    model::hold_parameters [hold_log {} {hold_seconds_2 90e-6}]
} -returnCodes error -match glob -result {*the frames hold for 80.000 and 90.000 us}

# OFFSET AND PEDESTAL
proc offset_log {{drop {}} {replace {}}} {
    set lines {}
    foreach {name value} {offset_signed_uv 1.26 offset_uv 1.26 az_pedestal_uv -3.3 top_read_uv -0.3} {
        if {[dict exists $replace $name]} {
            set value [dict get $replace $name]
        }
        if {$name ne $drop} {
            lappend lines "$name = $value"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    runlog::load [makeFile [join $lines \n] offset.log]
}

proc offset_figures {log} {
    set offset [model::offset_parameters $log]
    lmap name {comp_offset az_pedestal offset_signed} {
        format %.3f [expr {[dict get $offset $name] * 1e6}]
    }
}

test model-offset {the offset is counted from TOP's level before the release} -body {
    offset_figures [offset_log]
} -result {0.960 -3.300 1.260}

test model-offset-positive {a pedestal above that level and a negative offset} -body {
    offset_figures [offset_log {} {offset_signed_uv -12.5 offset_uv 12.5 az_pedestal_uv 19.0 top_read_uv 21.0}]
} -result {8.500 19.000 -12.500}

test model-offset-clipped {a clipped gain stage fails} -body {
    model::offset_parameters [offset_log {} {offset_uv 999}]
} -returnCodes error -match glob -result {*the gain stage clipped*}

test model-offset-no-pedestal {a log without the pedestal fails} -body {
    model::offset_parameters [offset_log az_pedestal_uv]
} -returnCodes error -match glob -result {*has no az_pedestal_uv}

test model-offset-garbled {a garbled read of TOP fails} -body {
    model::offset_parameters [offset_log {} {top_read_uv -0.3.1}]
} -returnCodes error -match glob -result {*unreadable line 'top_read_uv = -0.3.1'}

# PARAMETER FILE
proc complete {} {
    set parameters [dict create]
    foreach name $model::names {
        dict set parameters $name 1.5e-12
    }
    return $parameters
}

test model-parameters-write {every name is written once, in order} -body {
    set path [makeFile {} written.params]
    model::write_parameters $path [complete]
    set words [regexp -all -inline {\S+} [runlog::text $path]]
    list [llength $words] [lindex $words 0] [lindex $words 1] [lindex $words end-1]
} -result {52 vcm 1.5e-12 hold_drift}

test model-parameters-missing {a missing parameter fails} -body {
    model::write_parameters [file join [temporaryDirectory] missing.params] [dict remove [complete] ctop]
} -returnCodes error -result {parameter ctop is missing}

test model-parameters-unknown {an unknown parameter fails} -body {
    model::write_parameters [file join [temporaryDirectory] unknown.params] [dict replace [complete] cz 1]
} -returnCodes error -result {parameter cz is not one of the model's}

test model-parameters-nan {a parameter that is not a number fails} -body {
    model::write_parameters [file join [temporaryDirectory] nan.params] [dict replace [complete] buf_gain NaN]
} -returnCodes error -match glob -result {parameter buf_gain is *not a number}

# DECKS
test model-deck-control {the bench's circuit is kept and its control replaced} -body {
    set text [model::deck buf_error /h.spice /n.spice ".control\necho hello\n.endc"]
    set lines [split $text \n]
    list [string match {* buf_error:*} [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] \
        [regexp {foreach code 0 1 2} $text] [regexp {echo hello} $text] [regexp {\$ROOT} $text] \
        [lindex $lines end-1]
} -result {1 {.include /h.spice} {.include /n.spice} 0 1 0 .end}

test model-deck-kept {without a control the bench's own is kept} -body {
    regexp {offset_signed_uv} [model::deck comp_offset /h.spice /n.spice]
} -result 1

test model-deck-inline {the whole-IP harness is read in, its sequencer path filled in} -body {
    set text [model::deck convert8 /h.spice /n.spice]
    list [regexp {\$ROOT} $text] [regexp {\.include[^\n]*measeg_tb} $text] \
        [expr {[string first "sim_args=\[\"$root/build/rtl/measeg_seq_cosim\"\]" $text] > 0}] \
        [regexp {\.subckt measeg_core} $text]
} -result {0 0 1 1}

test model-deck-extra {lines given go at the end of the bench's own control} -body {
    set lines [split [model::deck comp_offset /h.spice /n.spice {} "echo first\necho second"] \n]
    set end [lsearch -regexp $lines {^\.endc}]
    list [lindex $lines [expr {$end - 2}]] [lindex $lines [expr {$end - 1}]] \
        [expr {[lsearch $lines {echo "offset_uv = $&offset_uv"}] < $end - 2}]
} -result {{echo first} {echo second} 1}

test model-deck-none {a bench without a control section cannot take one} -body {
    model::deck convert8 /h.spice /n.spice ".control\n.endc"
} -returnCodes error -match glob -result {*has no .control section to replace}

# AGREEMENT
proc codes_file {lines} {
    makeFile [join $lines \n] codes.txt
}

test model-codes {the model's codes file is read} -body {
    set rows [model::load_codes [codes_file {"0.0006618 246 1 0 9 -2.0e-5" "-0.0018015 107 0 1 4 -3.8e-5"}] 2]
    list [dict get [lindex $rows 1] octet] [format %.1e [dict get [lindex $rows 0] residue]]
} -result {107 -2.0e-05}

test model-codes-garbled {a garbled codes line fails} -body {
    model::load_codes [codes_file {"0.0006618 246 1 0 9 -2.0e-5x"}] 1
} -returnCodes error -match glob -result {*'-2.0e-5x' is not a number}

test model-codes-short {a codes file with too few inputs fails} -body {
    model::load_codes [codes_file {"0.0006618 246 1 0 9 -2.0e-5"}] 8
} -returnCodes error -match glob -result {*holds 1 inputs, not 8}

# A step of segment 2 is 8 u, 294 uV at VR = 0.3 V, and alpha halves it at TOP.
test model-residue-step {a quarter step of segment 2 at TOP reads 0.25} -body {
    set step [expr {8 * 0.3 / 8160 * 0.5}]
    format %.4f [model::residue_errors [list [list 2 0.0 [expr {0.25 * $step}]]] 0.3 0.5]
} -result 0.2500

test model-residue-sign {a residue of the wrong sign counts its whole distance} -body {
    set step [expr {2 * 0.3 / 8160}]
    format %.4f [model::residue_errors [list [list 0 [expr {0.5 * $step}] [expr {-0.5 * $step}]]] 0.3 1.0]
} -result 1.0000

test model-worst-first {the larger error first} -body {
    model::worst {0.3 0.1}
} -result 0.3

test model-worst-second {the larger error second} -body {
    model::worst {0.1 0.3}
} -result 0.3

test model-worst-empty {no errors at all fails} -body {
    model::worst {}
} -returnCodes error -result {no values}

cleanupTests
