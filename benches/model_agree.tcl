# The model takes the hold leak and the constant drift from comp_hold here but no comparator
# noise, because the transistor transient carries none.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl codes.tcl]

proc main {} {
    set dir [model::run_folder]

    # PARAMETERS
    set extraction [model::extract $dir 1]
    set parameters [dict get $extraction parameters]
    set times [dict get $extraction seconds]
    set path [file join $dir model.params]
    model::write_parameters $path $parameters
    set vr [dict get $parameters vr]
    set alpha [model::alpha $parameters]
    puts [format "hold_tau_ms = %.4f" [expr {[dict get $parameters hold_tau] * 1e3}]]
    puts [format "hold_drift_uv_per_ms = %.3f" [expr {[dict get $parameters hold_drift] * 1e3}]]
    puts [format "az_pedestal_uv = %.3f" [expr {[dict get $parameters az_pedestal] * 1e6}]]
    puts [format "comp_offset_uv = %.3f" [expr {[dict get $parameters comp_offset] * 1e6}]]
    puts [format "alpha = %.5f" $alpha]

    # TRANSISTORS
    lassign [model::simulate $dir convert8 \
                 [model::deck convert8 $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]] log seconds
    dict set times convert8 $seconds
    set frames [runlog::frames $log 8]
    if {[runlog::valid_clock $log] != $codes::load_clock} {
        error "PCM_VALID first rose on clock [runlog::valid_clock $log], not $codes::load_clock, so the sequencer did not run"
    }

    # MODEL
    set inputs [file join $dir inputs.txt]
    set channel [open $inputs w]
    foreach frame $frames {
        puts $channel [format %.9g [expr {[dict get $frame x_mv] * 1e-3}]]
    }
    close $channel
    set rows [model::load_codes [model::harness $dir codes $path [file join $dir codes.txt] \
                                     [list +inputs=$inputs]] 8]

    # COMPARISON
    set pairs {}
    set mismatches 0
    foreach frame $frames row $rows {
        set x [expr {[dict get $frame x_mv] * 1e-3}]
        set segment [lindex [g711::code [g711::units $x $vr]] 1]
        set transistor [expr {[dict get $frame residue_mv] * 1e-3}]
        set model [dict get $row residue]
        lappend pairs [list $segment $transistor $model]
        if {[dict get $frame octet] != [dict get $row octet]} {
            incr mismatches
        }
        set number [dict get $frame frame]
        puts [format "frame%d_octet_transistor = %d" $number [dict get $frame octet]]
        puts [format "frame%d_octet_model = %d" $number [dict get $row octet]]
        puts [format "frame%d_residue_transistor_mv = %.5f" $number [expr {$transistor * 1e3}]]
        puts [format "frame%d_residue_model_mv = %.5f" $number [expr {$model * 1e3}]]
    }
    set errors [model::residue_errors $pairs $vr $alpha]
    foreach error $errors number {1 2 3 4 5 6 7 8} {
        puts [format "frame%d_residue_error_steps = %.4f" $number $error]
    }
    dict for {deck seconds} $times {
        puts [format "deck %s: %.1f s" $deck $seconds]
    }
    puts "code_mismatches = $mismatches"
    puts [format "residue_error_steps = %.4f" [model::worst $errors]]
}

if {[catch main message]} {
    puts stderr "model_agree: $message"
    exit 1
}
