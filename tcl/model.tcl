source [file join [file dirname [info script]] runlog.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Every name of the model's parameter file, in the order written
    variable names {
        vcm vr
        cx1 cx2 cx4 cx8 cx16 cx32 cx64 cx128 cxh ctop
        cy1 cy2 cy4 cy8 cyt cf
        buf_offset buf_gain comp_offset comp_noise noise_seed hold_tau
        az_pedestal hold_drift
    }
    variable segment_groups {cx1 cx2 cx4 cx8 cx16 cx32 cx64 cx128}
    variable step_groups {cy1 cy2 cy4 cy8}

    # Step codes of the buffer run, each at both signs
    variable buffer_codes {0 1 8 15}
}

# DECKS
# A bench's circuit under the corner's header and cells. Its own .control
# section is kept, or replaced by the one given. Lines in extra go at the end
# of the section that is kept.
# Run folder that signoff gives a command bench
proc model::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

proc model::deck {bench header netlist {control {}} {extra {}}} {
    variable root
    set path [file join $root benches $bench.sp]
    set lines [expand [runlog::text $path]]

    set body [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set found 0
    foreach line [lrange $lines 1 end] {
        if {$control ne {} && [regexp -nocase {^\s*\.control\M} $line]} {
            set found 1
            break
        }
        lappend body $line
    }
    if {$control ne {}} {
        if {!$found} {
            error "$path has no .control section to replace"
        }
        lappend body {*}[split [string trim $control] \n] .end
    }
    if {$extra ne {}} {
        set end [lsearch -regexp $body {(?i)^\s*\.endc\M}]
        if {$end < 0} {
            error "$path has no .control section to add to"
        }
        set body [linsert $body $end {*}[split [string trim $extra] \n]]
    }
    return [join $body \n]\n
}

# The project's own include files are read into the deck with $ROOT filled in.
# ngspice lowercases a deck's lines, so a $ROOT left in an included file (the
# d_cosim path of measeg_tb.inc) would name no environment variable.
proc model::expand {text} {
    variable root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines "* $name" {*}[expand [runlog::text [file join $root $name]]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return $lines
}

# One ngspice run in its own folder under dir, one thread, with the kit's
# init file beside the deck. Returns the loaded log and the wall time.
proc model::simulate {dir name text} {
    variable root
    set folder [file join $dir $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    # A deck without a control section of its own would otherwise run the PSP
    # devices on every core.
    set kit [runlog::text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset numdgt=10\n$kit"
    close $channel
    set start [clock milliseconds]
    set status [catch {
        exec env PDK=ihp-sg13g2 ngspice -b $deck >& $log
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "ngspice failed on $deck ($message), see $log"
    }
    foreach line [split [runlog::text $log] \n] {
        if {[regexp {^\s*(Error|ERROR)\M|Unable to open|mismatched XSPICE} $line]} {
            error "$log: [string trim $line]"
        }
    }
    return [list [runlog::load $log] $seconds]
}

# CAPACITANCE
proc model::capacitors {log} {
    variable segment_groups
    variable step_groups
    set result [dict create]
    foreach name [list {*}$segment_groups cxh ctot {*}$step_groups cyt cf] {
        set value [runlog::figure $log $name]
        if {$value <= 0} {
            error "[dict get $log path]: $name is $value, not a capacitance"
        }
        dict set result $name $value
    }
    set sum [dict get $result cxh]
    foreach name $segment_groups {
        set sum [expr {$sum + [dict get $result $name]}]
    }
    set ctop [expr {[dict get $result ctot] - $sum}]
    if {$ctop <= 0} {
        error "[dict get $log path]: TOP's total [dict get $result ctot] F is below its arrays' $sum F"
    }
    dict set result ctop $ctop
    dict unset result ctot
    return $result
}

# Sum of CX over the whole capacitance on TOP
proc model::alpha {parameters} {
    variable segment_groups
    set sum 0.0
    foreach name $segment_groups {
        set sum [expr {$sum + [dict get $parameters $name]}]
    }
    return [expr {$sum / ($sum + [dict get $parameters cxh] + [dict get $parameters ctop])}]
}

# STEP BUFFER
# BUFO readings as "buffer_code S V = volts", one for every code run
proc model::buffer_readings {path codes} {
    set readings {}
    set seen [dict create]
    foreach line [split [runlog::text $path] \n] {
        if {![regexp {^\s*buffer_code\M(.*)$} $line -> rest]} {
            continue
        }
        if {![regexp {^\s+(-?1)\s+([0-9]+)\s*=\s*(\S+)\s*$} $rest -> sign code value]
            || ![runlog::number $value]} {
            error "$path: unreadable line '[string trim $line]'"
        }
        if {[dict exists $seen $sign,$code]} {
            error "$path prints code $sign $code twice"
        }
        dict set seen $sign,$code 1
        lappend readings [list $sign $code [expr {double($value)}]]
    }
    foreach sign {1 -1} {
        foreach code $codes {
            if {![dict exists $seen $sign,$code]} {
                error "$path has no reading for code $sign $code"
            }
        }
    }
    return $readings
}

# The move of BUFO that the step array's ratios alone give for code s, v
proc model::ideal_step {parameters sign code} {
    variable step_groups
    set sum 0.0
    foreach name $step_groups bit {0 1 2 3} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [dict get $parameters $name]}]
        }
    }
    return [expr {$sign * [dict get $parameters vr] * $sum / [dict get $parameters cf]}]
}

# Least-squares line of BUFO - VCM against the ideal move. The intercept is
# the offset after reset, the slope the gain.
proc model::fit_buffer {readings parameters} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set points {}
    foreach reading $readings {
        lassign $reading sign code bufo
        set x [ideal_step $parameters $sign $code]
        set y [expr {$bufo - [dict get $parameters vcm]}]
        lappend points $x $y
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $spread <= 1e-12} {
        error "the buffer readings span no range of steps"
    }
    set gain [expr {($n * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $gain * $sx) / $n}]
    set worst 0.0
    foreach {x y} $points {
        set residual [expr {abs($y - $offset - $gain * $x)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [dict create buf_offset $offset buf_gain $gain fit_residual $worst]
}

proc model::buffer_control {} {
    variable buffer_codes
    return [string map [list CODES $buffer_codes] {
.control
set num_threads=1
save v(bufo)
foreach sign 1 -1
  foreach code CODES
    alterparam s = $sign
    alterparam v = $code
    reset
    option abstol=1e-11
    tran 10n 9.5u 0 20n
    let vb = -1
    meas tran vb find v(bufo) at=tstrobe
    echo "buffer_code $sign $code = $&vb"
    destroy all
  end
end
.endc
}]
}

# OFFSET AND PEDESTAL
# comp_offset's own control refers its offset to TOP as TOP stands at its read
# (top1, clock 21.5), after all three releases. TOP is also read just before the
# autozero opens (clock 13.9, as convert8 reads it) and 2.8 clocks after, where
# comp_hold's frames start to count the drift and the acquisition capacitor's
# release has settled.
proc model::offset_extra {} {
    return {
let before = 13.9*tclk_s
let after = 16.8*tclk_s
meas tran top_before find v(top) at=$&before
meas tran top_after find v(top) at=$&after
let az_pedestal_uv = (top_after-top_before)*1e6
let top_read_uv = (top1-top_before)*1e6
echo "az_pedestal_uv = $&az_pedestal_uv"
echo "top_read_uv = $&top_read_uv"
}
}

# The model counts TOP and its threshold from TOP's level before the release,
# so the bench's offset takes TOP's move up to its read.
proc model::offset_parameters {log} {
    if {[runlog::figure $log offset_uv] >= 999} {
        error "[dict get $log path]: the gain stage clipped, so the offset was not read"
    }
    set offset [runlog::figure $log offset_signed_uv]
    set read [runlog::figure $log top_read_uv]
    set pedestal [runlog::figure $log az_pedestal_uv]
    return [dict create comp_offset [expr {($offset + $read) * 1e-6}] \
                az_pedestal [expr {$pedestal * 1e-6}] offset_signed [expr {$offset * 1e-6}]]
}

# HOLD
# Each frame of the hold bench prints the signed drift of the threshold
# referred to TOP and the integral of TOP's departure from its level just after
# the release (clock 48.8).
# A leak toward that level moves the threshold by minus the integral over the
# time constant. The difference of the two mirrored frames takes out a drift
# that keeps its sign, which a leak cannot stand for.
proc model::hold_tau {first_integral first_drift second_integral second_drift} {
    set drift [expr {$first_drift - $second_drift}]
    set integral [expr {$first_integral - $second_integral}]
    if {$drift == 0} {
        return 0.0
    }
    set tau [expr {-$integral / $drift}]
    if {$tau <= 0} {
        error "the threshold moves away from the residue (time constant $tau s), which a leak cannot stand for"
    }
    return $tau
}

# What is left of each frame's drift once the leak is taken out is common to
# both, a constant rate of TOP over the hold.
proc model::hold_drift {first_integral first_drift second_integral second_drift tau seconds} {
    if {$seconds <= 0} {
        error "the hold lasts $seconds s"
    }
    set common [expr {($first_drift + $second_drift) / 2.0}]
    if {$tau > 0} {
        set common [expr {$common + ($first_integral + $second_integral) / (2.0 * $tau)}]
    }
    return [expr {$common / $seconds}]
}

proc model::hold_parameters {log} {
    foreach name {hold_integral_1 hold_drift_1 hold_integral_2 hold_drift_2 hold_seconds_1 hold_seconds_2} {
        set $name [runlog::figure $log $name]
    }
    if {abs($hold_seconds_1 - $hold_seconds_2) > 1e-3 * abs($hold_seconds_1)} {
        error [format "%s: the frames hold for %.3f and %.3f us" [dict get $log path] \
                   [expr {$hold_seconds_1 * 1e6}] [expr {$hold_seconds_2 * 1e6}]]
    }
    set tau [hold_tau $hold_integral_1 $hold_drift_1 $hold_integral_2 $hold_drift_2]
    set rate [hold_drift $hold_integral_1 $hold_drift_1 $hold_integral_2 $hold_drift_2 $tau $hold_seconds_1]
    return [dict create hold_tau $tau hold_drift $rate]
}

proc model::hold_control {} {
    return {
.control
set num_threads=1
save v(top) v(xcmp.xloops.xgs.g) v(vdd) v(gsr0)
tran 5n 230u
meas tran vddv find v(vdd) at=0
let level = vddv/2
meas tran trelease when v(gsr0)=$&level fall=1
let tclk_s = trelease/13
foreach frame 1 2
  if $frame = 1
    let base = -32
  else
    let base = 160
  end
  let t0 = (base+48.8)*tclk_s
  let t1 = (base+188.5)*tclk_s
  let t2 = (base+191.5)*tclk_s
  meas tran g0 find v(xcmp.xloops.xgs.g) at=$&t0
  meas tran g1 find v(xcmp.xloops.xgs.g) at=$&t1
  meas tran g2 find v(xcmp.xloops.xgs.g) at=$&t2
  meas tran top0 find v(top) at=$&t0
  meas tran top1 find v(top) at=$&t1
  meas tran top2 find v(top) at=$&t2
  meas tran area integ v(top) from=$&t0 to=$&t1
  let gain = (g2-g1)/(top2-top1)
  let drift = (g1-g0)/gain
  let departure = area - top0*(t1-t0)
  let span = t1-t0
  echo "hold_drift_$frame = $&drift"
  echo "hold_integral_$frame = $&departure"
  echo "hold_seconds_$frame = $&span"
end
.endc
}
}

# PARAMETER FILE
proc model::write_parameters {path parameters} {
    variable names
    set lines {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameter $name is missing"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value] || [catch {format %.10g $value} text]
            || ![runlog::number $text]} {
            error "parameter $name is '$value', not a number"
        }
        lappend lines [format "%-12s %s" $name $text]
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "parameter $name is not one of the model's"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# EXTRACTION
# Every parameter at the corner and sample of the environment. Without hold,
# hold_tau and hold_drift stay 0, and comp_noise is always 0. Returns a dict of
# the parameters, each deck's wall time, the buffer fit's worst residual and
# comp_offset's own figure.
proc model::extract {dir {hold 0}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VCM SIGNOFF_VR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        runlog::text $path
    }
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    set parameters [dict create vcm $::env(SIGNOFF_VCM) vr $::env(SIGNOFF_VR) \
                        comp_noise 0 noise_seed $seed hold_tau 0 hold_drift 0]
    set times [dict create]

    lassign [simulate $dir caps [deck model_caps $header $netlist]] log seconds
    dict set times caps $seconds
    set parameters [dict merge $parameters [capacitors $log]]

    variable buffer_codes
    lassign [simulate $dir buffer [deck buf_error $header $netlist [buffer_control]]] log seconds
    dict set times buffer $seconds
    set fit [fit_buffer [buffer_readings [dict get $log path] $buffer_codes] $parameters]
    dict set parameters buf_offset [dict get $fit buf_offset]
    dict set parameters buf_gain [dict get $fit buf_gain]
    set residual [dict get $fit fit_residual]

    lassign [simulate $dir offset [deck comp_offset $header $netlist {} [offset_extra]]] log seconds
    dict set times offset $seconds
    set offset [offset_parameters $log]
    dict set parameters comp_offset [dict get $offset comp_offset]
    dict set parameters az_pedestal [dict get $offset az_pedestal]

    if {$hold} {
        lassign [simulate $dir hold [deck comp_hold $header $netlist [hold_control]]] log seconds
        dict set times hold $seconds
        set parameters [dict merge $parameters [hold_parameters $log]]
    }
    return [dict create parameters $parameters seconds $times fit_residual $residual \
                offset_signed [dict get $offset offset_signed]]
}

# HARNESS
# The sequencer and the model under Icarus, built once a run folder
proc model::harness {dir mode parameters_path out {arguments {}}} {
    variable root
    set binary [file join $dir model_run.vvp]
    if {![file exists $binary]} {
        set sources [lmap file {rtl/measeg_seq.sv rtl/measeg_model.sv benches/model_run.sv} {
            file join $root $file
        }]
        foreach file $sources {
            if {![file isfile $file]} {
                error "no file at $file"
            }
        }
        if {[catch {exec iverilog -g2012 -I [file join $root benches] -s model_run -o $binary {*}$sources} message]} {
            error "iverilog: $message"
        }
    }
    set log [file join $dir model_$mode.log]
    if {[catch {
        exec vvp -n $binary +mode=$mode +model_params=$parameters_path +out=$out {*}$arguments >& $log
    } message]} {
        error "the model's harness failed in $mode mode ($message), see $log"
    }
    foreach line [split [runlog::text $log] \n] {
        if {[regexp -nocase {\mfatal\M|\merror\M} $line]} {
            error "$log: [string trim $line]"
        }
    }
    return $out
}

# AGREEMENT
# The model's codes file, one "x octet S L V residue" line an input
proc model::load_codes {path count} {
    set rows {}
    set number 0
    foreach line [split [runlog::text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "$path:$number: '[string trim $line]' is not x, octet, S, L, V and residue"
        }
        foreach word $words {
            if {![runlog::number $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        lassign $words x octet sign segment step residue
        lappend rows [dict create x $x octet [expr {int($octet)}] residue [expr {double($residue)}]]
    }
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] inputs, not $count"
    }
    return $rows
}

# Residue differences in steps of each input's segment referred to TOP. Each
# pair is {segment transistor_residue model_residue}, in volts.
proc model::residue_errors {pairs vr alpha} {
    if {[llength $pairs] == 0} {
        error "no residues to compare"
    }
    set errors {}
    foreach pair $pairs {
        lassign $pair segment transistor model
        set step [expr {(2 << $segment) * $vr / 8160.0 * $alpha}]
        lappend errors [expr {abs($model - $transistor) / $step}]
    }
    return $errors
}

proc model::worst {values} {
    set worst {}
    foreach value $values {
        if {$worst eq {} || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq {}} {
        error "no values"
    }
    return $worst
}
