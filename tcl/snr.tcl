source [file join [file dirname [info script]] g711.tcl]

namespace eval snr {
    variable rate 8000.0
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable harness [file join $root build model model_run.vvp]
    variable amplitude 0.2
    variable phases 512
    variable frames_1k 8
    variable frames_1020 400
    variable amplitude_tolerance 0.05
}

# EXPANSION
# G.711 expansion of one octet to volts from VCM. Code (0,0) expands to zero
# in both signs, as the mu-law decoder has it.
proc snr::expand {octet vr} {
    lassign [g711::decode $octet] sign k v
    if {$k == 0 && $v == 0} {
        return 0.0
    }
    set volts [expr {[g711::midpoint $k $v] * $vr / double($g711::units_per_vr)}]
    return [expr {$sign ? $volts : -$volts}]
}

# IDEAL CODER
# Sample n of the tone is taken at n/8000 s, as the model's harness takes it.
proc snr::tone {frequency amplitude phase frames} {
    variable rate
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $frames} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $frequency * $n / $rate + $phase)}]
    }
    return $samples
}

proc snr::ideal_octets {samples vr} {
    lmap x $samples {g711::octet {*}[g711::code [g711::units $x $vr]]}
}

# OCTET FILE
# One octet a line, 0 to 255
proc snr::load {path} {
    if {![file isfile $path]} {
        error "no octet file at $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] "\n"] "\n"]
    close $channel
    set octets {}
    set number 0
    foreach line $lines {
        incr number
        set word [string trim $line]
        if {![regexp {^[0-9]+$} $word] || $word > 255} {
            error "$path line $number: '$line' is not an octet"
        }
        lappend octets [scan $word %d]
    }
    if {[llength $octets] == 0} {
        error "$path holds no octet"
    }
    return $octets
}

# FIGURE
# Least-squares fit of sine, cosine and offset at the known frequency. The
# offset is fitted out, so it counts neither as signal nor as noise.
proc snr::Solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the fit is singular: too few samples or a frequency at zero or half the rate"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap

        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc snr::figure {samples frequency} {
    variable rate
    if {[llength $samples] < 4} {
        error "[llength $samples] samples are too few for a fit"
    }
    foreach y $samples {
        if {![string is double -strict $y]} {
            error "sample '$y' is not a number"
        }
    }
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $frequency / $rate}]

    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    set n 0
    foreach y $samples {
        set basis [list [expr {sin($omega * $n)}] [expr {cos($omega * $n)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $y}]
        }
        incr n
    }
    lassign [Solve $matrix $vector] a b offset

    set signal 0.0
    set noise 0.0
    set n 0
    foreach y $samples {
        set tone [expr {$a * sin($omega * $n) + $b * cos($omega * $n)}]
        set signal [expr {$signal + $tone * $tone}]
        set noise [expr {$noise + ($y - $tone - $offset) ** 2}]
        incr n
    }
    if {$noise <= 0.0} {
        error "the record fits the tone exactly, so it has no noise to measure"
    }
    return [dict create snr_db [expr {10.0 * log10($signal / $noise)}] \
                amplitude [expr {hypot($a, $b)}] offset $offset]
}

# SNR against the tone that was applied, sample by sample. Unlike the fit,
# this counts a gain error as noise.
proc snr::against {decoded applied} {
    if {[llength $decoded] != [llength $applied] || [llength $decoded] == 0} {
        error "[llength $decoded] decoded samples against [llength $applied] applied"
    }
    set signal 0.0
    set noise 0.0
    foreach y $decoded x $applied {
        if {![string is double -strict $y]} {
            error "sample '$y' is not a number"
        }
        set signal [expr {$signal + $x * $x}]
        set noise [expr {$noise + ($y - $x) ** 2}]
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "the record has no signal or no noise to measure"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# PARAMETER FILE
# Only vr is needed here, for the expansion; the model reads the rest.
proc snr::reference {path} {
    if {![file isfile $path]} {
        error "no parameter file at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    foreach line [split $text "\n"] {
        set line [lindex [split $line "#"] 0]
        if {[llength $line] == 2 && [lindex $line 0] eq "vr"} {
            set vr [lindex $line 1]
            if {![string is double -strict $vr] || $vr <= 0} {
                error "$path: vr '$vr' is not a positive number"
            }
            return $vr
        }
    }
    error "$path gives no vr"
}

# MODEL RUNS
proc snr::run {params work name frequency phase frames} {
    variable harness
    variable amplitude
    variable amplitude_tolerance
    set out [file join $work $name.txt]
    file delete $out
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $harness +model_params=$params +mode=tone +freq=$frequency \
                    +amp=$amplitude +phase=$phase +frames=$frames +out=$out >& $log}]} {
        set channel [open $log r]
        set lines [split [string trim [::read $channel]] "\n"]
        close $channel
        error "the model run failed: [lindex $lines 0]"
    }
    set vr [reference $params]
    set octets [load $out]
    if {[llength $octets] != $frames} {
        error "$out holds [llength $octets] octets, not $frames"
    }
    set samples [tone $frequency $amplitude $phase $frames]
    set decoded [lmap octet $octets {expand $octet $vr}]
    set ideal_decoded [lmap octet [ideal_octets $samples $vr] {expand $octet $vr}]
    set model [figure $decoded $frequency]
    set ideal [figure $ideal_decoded $frequency]

    # A gain error this large is a broken run rather than a figure.
    set ratio [expr {[dict get $model amplitude] / $amplitude}]
    if {abs($ratio - 1.0) > $amplitude_tolerance} {
        error [format "the fitted amplitude is %.4f V against %.4f V" [dict get $model amplitude] $amplitude]
    }
    return [list [dict get $model snr_db] [against $decoded $samples] \
                [dict get $ideal snr_db] [against $ideal_decoded $samples]]
}

# Mean over runs of the noise-to-signal ratio, back in dB, so that a run with
# very little noise does not pull the mean up.
proc snr::mean {values} {
    if {[llength $values] == 0} {
        error "no figure to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + 10.0 ** (-$value / 10.0)}]
    }
    return [expr {-10.0 * log10($sum / [llength $values])}]
}

# REPORT
proc snr::main {arguments} {
    variable root
    variable harness
    variable amplitude
    variable phases
    variable frames_1k
    variable frames_1020

    set params [file join $root tests cases model_ideal.params]
    set report [file join $root doc snr.md]
    foreach {option value} $arguments {
        switch -- $option {
            -params { set params $value }
            -out    { set report $value }
            default { error "usage: tclsh tcl/snr.tcl ?-params FILE? ?-out FILE?" }
        }
    }
    if {[llength $arguments] % 2} {
        error "usage: tclsh tcl/snr.tcl ?-params FILE? ?-out FILE?"
    }
    if {![file isfile $params]} {
        error "no parameter file at $params"
    }
    if {![file isfile $harness]} {
        error "no model harness at $harness (make build/model/model_run.vvp)"
    }
    set work [file join $root build snr]
    file mkdir $work

    # Phase sweep at 1 kHz over one eighth of a period, where the sample set repeats
    set pi [expr {acos(-1.0)}]
    set rows {}
    set failures {}
    for {set i 0} {$i < $phases} {incr i} {
        set phase [expr {$i * $pi / 4.0 / $phases}]
        set name [format "tone_1000_%02d" $i]
        if {[catch {run $params $work $name 1000 $phase $frames_1k} result]} {
            lappend failures [list "1 kHz, phase [format %.4f $phase] rad" $result]
        } else {
            lappend rows [list $i $phase {*}$result]
        }
    }
    if {[catch {run $params $work tone_1020 1020 0.0 $frames_1020} tone_1020]} {
        lappend failures [list "1020 Hz" $tone_1020]
        set tone_1020 {}
    }

    set relative [string map [list $root/ {}] [file normalize $params]]
    set text [Document $relative $rows $tone_1020 $failures]
    set channel [open $report w]
    puts -nonewline $channel $text
    close $channel

    if {$tone_1020 eq {}} {
        set summary failed
    } else {
        set summary [format "%.2f dB against the fit" [lindex $tone_1020 0]]
    }
    puts "snr: [llength $rows] of $phases phases at 1 kHz, 1020 Hz $summary, written to $report"
    foreach failure $failures {
        puts stderr "snr: [lindex $failure 0]: [lindex $failure 1]"
    }
    return [llength $failures]
}

proc snr::Document {params rows tone_1020 failures} {
    variable amplitude
    variable phases
    variable frames_1k
    variable frames_1020

    set text "# SNR on the model\n\n"
    append text "This file is generated by tcl/snr.tcl (make snr) from the real-number model with the parameter\n"
    append text "file $params. Edit the generator, not this file.\n\n"
    append text "We run a [format %.1f $amplitude] V-peak tone through the sequencer and the model (benches/model_run.sv in\n"
    append text "tone mode) and expand the octets with the G.711 mu-law expansion. The main figure is the SNR\n"
    append text "against a least-squares fit of the tone (sine, cosine and offset at the known frequency), which\n"
    append text "leaves a gain error out of the noise. The figure against the applied tone counts it, and it is\n"
    append text "the one in which the ideal coder gives the usual 37.1 dB at 1020 Hz. The ideal coder columns\n"
    append text "code the same samples with G.711 directly. These are model figures, not transistor ones.\n\n"

    append text "## Results\n\n"
    append text "A 1 kHz tone at 8 kHz visits only eight sample phases, so its figure moves with the start phase.\n"
    append text "We run $phases start phases spread evenly over an eighth of a period (pi/4 rad), after which the\n"
    append text "sample set repeats, with $frames_1k frames each. The figure jumps about with the phase, so the grid\n"
    append text "is fine. Means are taken over the noise-to-signal ratio and given back in dB, and the two means\n"
    append text "over alternate phases show whether the grid is fine enough. The 1020 Hz tone visits every phase\n"
    append text "in its $frames_1020 frames.\n\n"
    append text "| tone | runs | model, fit (dB) | model, applied (dB) | ideal coder, fit (dB) | ideal coder, applied (dB) |\n"
    append text "|---|---|---|---|---|---|\n"
    if {[llength $rows] > 0} {
        set even [lmap row $rows {expr {[lindex $row 0] % 2 ? [continue] : $row}}]
        set odd [lmap row $rows {expr {[lindex $row 0] % 2 ? $row : [continue]}}]
        foreach {label statistic subset} [list \
                "1 kHz, lowest over phase" min $rows \
                "1 kHz, mean over phase" mean $rows \
                "1 kHz, highest over phase" max $rows \
                "1 kHz, mean over even phases" mean $even \
                "1 kHz, mean over odd phases" mean $odd] {
            if {[llength $subset] == 0} {
                continue
            }
            append text "| $label | [llength $subset] |"
            foreach column {2 3 4 5} {
                set values [lmap row $subset {lindex $row $column}]
                switch -- $statistic {
                    min  { set value [tcl::mathfunc::min {*}$values] }
                    max  { set value [tcl::mathfunc::max {*}$values] }
                    mean { set value [mean $values] }
                }
                append text [format " %.2f |" $value]
            }
            append text "\n"
        }
    }
    if {$tone_1020 ne {}} {
        append text [format "| 1020 Hz | 1 | %.2f | %.2f | %.2f | %.2f |\n" {*}$tone_1020]
    }

    append text "\n## Failures\n\n"
    if {[llength $failures] == 0} {
        append text "Every run completed.\n"
    } else {
        append text "These runs failed and are left out of the figures above.\n\n"
        foreach failure $failures {
            append text "- [lindex $failure 0]: [lindex $failure 1]\n"
        }
    }

    set every [expr {max(1, $phases / 16)}]
    append text "\n## 1 kHz by start phase\n\n"
    append text "One phase in $every is listed.\n\n"
    append text "| phase (rad) | model, fit (dB) | model, applied (dB) | ideal coder, fit (dB) | ideal coder, applied (dB) |\n"
    append text "|---|---|---|---|---|\n"
    foreach row $rows {
        if {[lindex $row 0] % $every} {
            continue
        }
        append text [format "| %.4f | %.2f | %.2f | %.2f | %.2f |\n" {*}[lrange $row 1 end]]
    }
    return $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {snr::main $::argv} failed]} {
        puts stderr "snr: $failed"
        exit 1
    }
    if {$failed > 0} {
        exit 1
    }
}
