# The hold leak and the constant drift are left out (hold_tau 0, hold_drift 0), because comp_hold
# costs about 40 s a run and this bench runs 80 times in sign-off. The autozero pedestal comes
# free from the comp_offset run. The levels mode takes no comparator noise, and the
# buffer is read at codes 0, 1, 8 and 15 of both signs rather than all sixteen.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl levels.tcl]

proc main {} {
    set dir [model::run_folder]

    set extraction [model::extract $dir]
    set parameters [dict get $extraction parameters]
    set times [dict get $extraction seconds]
    set path [file join $dir model.params]
    model::write_parameters $path $parameters
    dict for {deck seconds} $times {
        puts [format "deck %s: %.1f s" $deck $seconds]
    }
    puts [format "buf_offset_mv = %.4f" [expr {[dict get $parameters buf_offset] * 1e3}]]
    puts [format "buf_gain = %.6f" [dict get $parameters buf_gain]]
    puts [format "buf_fit_mv = %.4f" [expr {[dict get $extraction fit_residual] * 1e3}]]
    puts [format "comp_offset_signed_uv = %.3f" [expr {[dict get $extraction offset_signed] * 1e6}]]
    puts [format "az_pedestal_uv = %.3f" [expr {[dict get $parameters az_pedestal] * 1e6}]]
    puts "comp_hold is not run, so hold_drift is 0"
    puts [format "alpha = %.5f" [model::alpha $parameters]]

    set levels [model::harness $dir levels $path [file join $dir levels.txt]]
    set figures [levels::figures [levels::load $levels] [dict get $parameters vr]]
    puts [format "common_offset_uv = %.3f" [dict get $figures common_offset_uv]]
    puts [format "nonmonotonic = %d" [dict get $figures nonmonotonic]]
    puts [format "level_error_steps = %.4f" [dict get $figures level_error_steps]]
}

if {[catch main message]} {
    puts stderr "model_levels: $message"
    exit 1
}
