package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tcltest]
configure -tmpdir [file join $root build tcltest]
source [file join $root tcl snr.tcl]

set pi [expr {acos(-1.0)}]

# A 1020 Hz tone of 400 samples with a 140 Hz tone beside it, both whole
# periods, so the second is orthogonal to the fit and is all of the noise.
proc record {amplitude {offset 0.0}} {
    set samples {}
    for {set n 0} {$n < 400} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $::pi * 51 * $n / 400.0 + 0.3)
                               + 0.002 * sin(2.0 * $::pi * 7 * $n / 400.0) + $offset}]
    }
    return $samples
}

proc fitted {samples} {
    set figure [snr::figure $samples 1020]
    list [format %.2f [dict get $figure snr_db]] [format %.4f [dict get $figure amplitude]]
}

proc ideal {frequency phase frames} {
    set samples [snr::tone $frequency 0.2 $phase $frames]
    set decoded [lmap octet [snr::ideal_octets $samples 0.3] {snr::expand $octet 0.3}]
    list [format %.1f [snr::against $decoded $samples]] [format %.1f [dict get [snr::figure $decoded $frequency] snr_db]]
}

# FIT
test snr-known {a 0.2 V tone with a 2 mV tone beside it reads 40 dB and 0.2 V} -body {
    fitted [record 0.2]
} -result {40.00 0.2000}

test snr-double {twice the amplitude reads 6 dB more and 0.4 V} -body {
    fitted [record 0.4]
} -result {46.02 0.4000}

test snr-offset {an offset is fitted out} -body {
    fitted [record 0.2 0.01]
} -result {40.00 0.2000}

test snr-applied {against the applied tone the same record reads 40 dB} -body {
    set applied {}
    for {set n 0} {$n < 400} {incr n} {
        lappend applied [expr {0.2 * sin(2.0 * $::pi * 51 * $n / 400.0 + 0.3)}]
    }
    format %.2f [snr::against [record 0.2] $applied]
} -result 40.00

test snr-applied-sign {a record of the wrong sign reads -6 dB against the applied tone} -body {
    set samples [snr::tone 1020 0.2 0.0 400]
    format %.2f [snr::against [lmap x $samples {expr {-$x}}] $samples]
} -result -6.02

# IDEAL CODER
test snr-ideal-1020 {the ideal coder gives 37.1 dB at 1020 Hz and 0.2 V peak against the tone} -body {
    ideal 1020 0.0 400
} -result {37.1 37.3}

test snr-ideal-1k-phase {at 1 kHz the ideal coder gives 44.4 dB at phase 0 and 34.3 dB at 0.2 rad} -body {
    list [lindex [ideal 1000 0.0 8] 0] [lindex [ideal 1000 0.2 8] 0]
} -result {44.4 34.3}

# EXPANSION AND MEAN
test snr-expand {mid-step of (0,9) in both signs, (0,0) to zero} -body {
    list [format %.4e [snr::expand 246 0.3]] [format %.4e [snr::expand 118 0.3]] \
        [snr::expand 255 0.3] [snr::expand 127 0.3]
} -result {6.6176e-04 -6.6176e-04 0.0 0.0}

test snr-mean-order {the mean of unequal figures is the same in both orders and below the dB mean} -body {
    list [format %.3f [snr::mean {30.0 40.0}]] [format %.3f [snr::mean {40.0 30.0}]]
} -result {32.596 32.596}

# INPUT
test snr-missing {a missing octet file fails} -body {
    snr::load [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no octet file at *none.txt}

test snr-garbled {a garbled octet fails} -body {
    snr::load [makeFile "255\n12x\n3" garbled_octets.txt]
} -returnCodes error -match glob -result {*line 2: '12x' is not an octet}

test snr-range {an octet above 255 fails} -body {
    snr::load [makeFile "255\n256" wide_octets.txt]
} -returnCodes error -match glob -result {*line 2: '256' is not an octet}

test snr-blank {a blank line inside the file fails} -body {
    snr::load [makeFile "255\n\n3" blank_octets.txt]
} -returnCodes error -match glob -result {*line 2: '' is not an octet}

test snr-empty {an empty octet file fails} -body {
    snr::load [makeFile "" empty_octets.txt]
} -returnCodes error -match glob -result {*holds no octet}

test snr-few {three samples are too few for a fit} -body {
    snr::figure {0.1 0.2 0.3} 1000
} -returnCodes error -result {3 samples are too few for a fit}

test snr-no-vr {a parameter file without vr fails} -body {
    snr::reference [makeFile "vcm 0.55\n" no_vr.params]
} -returnCodes error -match glob -result {*gives no vr}

cleanupTests
