package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl noise.tcl]

proc written {name text} {
    set path [file join [configure -tmpdir] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc log {compare stored} {
    written run.log "gain_db = 64.4\nvn_compare_uv = $compare\nvn_stored_uv = $stored\n"
}

# A dump with known parts: comparator 3 and 4 uV (5 uV), input path 6 and 8 uV (10 uV),
# and a reference resistor that belongs to neither.
set dump {onoise_total = 2.0e-05
onoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos = 9.9e-04
onoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos_idid = 3.0e-06
onoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos_flicker = 4.0e-06
onoise_total_n.xsega.xi128.xm5.nsg13_lv_nmos_idid = 6.0e-06
onoise_total_rina = 8.0e-06
onoise_total_rina_thermal = 8.0e-06
onoise_total_rcma = 7.0e-06
onoise_total_rcma_thermal = 7.0e-06
}

# KNOWN ANSWER
test noise-parts {autozero and sample parts and the root-sum of three parts} -body {
    set parts [noise::parts [log 12 5] [written noise_top.txt $dump]]
    lmap name {vn_az_uv vn_sample_uv vn_in_uv} {format %.3f [dict get $parts $name]}
} -result {5.000 10.000 13.928}

test noise-flicker-order {the repeated flicker line counts once, in either order} -body {
    set swapped [string map {
        "flicker = 0.0e+00\nonoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos_flicker = 4.0e-06"
        "flicker = 4.0e-06\nonoise_total_n.xcmpa.xpre.xm2.nsg13_lv_pmos_flicker = 0.0e+00"} $dump]
    set parts [noise::parts [log 12 5] [written noise_top.txt $swapped]]
    format %.3f [dict get $parts vn_az_uv]
} -result {5.000}

test noise-compare-weight {a part twice as large moves the sum as a root-sum does} -body {
    set parts [noise::parts [log 24 5] [written noise_top.txt $dump]]
    format %.3f [dict get $parts vn_in_uv]
} -result {25.020}

# MISSING AND GARBLED INPUT
test noise-no-dump {a missing dump fails} -body {
    noise::parts [log 12 5] [file join [configure -tmpdir] absent.txt]
} -returnCodes error -match glob -result {no file at *}

test noise-cut-dump {a dump without its total line fails} -body {
    noise::parts [log 12 5] [written noise_top.txt [string map {"onoise_total = 2.0e-05\n" ""} $dump]]
} -returnCodes error -match glob -result {*no onoise_total line*}

test noise-garbled-dump {an unreadable value fails} -body {
    noise::parts [log 12 5] [written noise_top.txt [string map {6.0e-06 6.0e-0x} $dump]]
} -returnCodes error -match glob -result {*unreadable line*}

test noise-no-compare {a log without the compare-phase part fails} -body {
    noise::parts [written run.log "vn_stored_uv = 5\n"] [written noise_top.txt $dump]
} -returnCodes error -match glob -result {*prints vn_compare_uv 0 times}

test noise-twice {a figure printed twice fails} -body {
    noise::parts [written run.log "vn_compare_uv = 12\nvn_compare_uv = 13\nvn_stored_uv = 5\n"] \
        [written noise_top.txt $dump]
} -returnCodes error -match glob -result {*prints vn_compare_uv 2 times}

test noise-no-comparator {a dump without the comparator's devices fails} -body {
    noise::parts [log 12 5] [written noise_top.txt [string map {xcmpa xother} $dump]]
} -returnCodes error -match glob -result {no device matches *}

cleanupTests
