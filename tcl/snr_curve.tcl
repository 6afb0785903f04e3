# Usage: tclsh tcl/snr_curve.tcl ?-params FILE? ?-out FILE?
# SNR of the 1020 Hz tone against its level, on the model and on the ideal coder, for the datasheet's curve.
source [file join [file dirname [info script]] snr.tcl]

namespace eval snr_curve {
    # Peak levels in dB below the 0.3 V reference
    variable levels {-0.5 -3 -6 -10 -15 -20 -25 -30 -35 -40 -45 -50 -55 -60}
}

proc snr_curve::main {arguments} {
    variable levels
    set params [file join $snr::root tests cases model_ideal.params]
    set out [file join $snr::root build plots snr_curve.txt]
    foreach {option value} $arguments {
        switch -- $option {
            -params { set params $value }
            -out    { set out $value }
            default { error "usage: tclsh tcl/snr_curve.tcl ?-params FILE? ?-out FILE?" }
        }
    }
    if {![file isfile $params]} {
        error "no parameter file at $params"
    }
    set vr [snr::reference $params]
    set work [file join $snr::root build snr_curve]
    file mkdir $work [file dirname $out]

    set channel [open $out w]
    puts $channel "# level_db amplitude_v model_fit_db ideal_fit_db ($params)"
    foreach level $levels {
        set snr::amplitude [expr {$vr * 10.0 ** ($level / 20.0)}]
        lassign [snr::run $params $work tone_$level 1020 0.0 $snr::frames_1020] model applied ideal
        puts $channel [format "%g %.6g %.3f %.3f" $level $snr::amplitude $model $ideal]
    }
    close $channel
    puts "snr_curve: [llength $levels] levels written to $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {snr_curve::main $::argv} message]} {
        puts stderr "snr_curve: $message"
        exit 1
    }
}
