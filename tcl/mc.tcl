source [file join [file dirname [info script]] runlog.tcl]

namespace eval mc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work build/mc
    variable corners {ss_1v08_m40 ss_1v08_85}

    # Bench, the row that judges its mismatch figure, the limit and the unit
    variable benches {
        buf_error   buf_error        6    mV
        comp_offset comp_offset      150  uV
        comp_step   mc_comp_resolve  2.0  us
    }

    # Figure of each row, as its bench prints it
    variable figures {
        buf_error err_mv  comp_offset offset_uv  mc_comp_resolve t_resolve_us
    }
}

# CONFIGURATION
# comp_step has no mismatch row of its own in sign-off, so the run's
# configuration adds one. It lives under build/, where make test never looks.
proc mc::configure {seeds} {
    variable root
    variable work
    variable corners
    lassign [runlog::configuration $root $work mc.toml] path channel
    puts $channel ""
    puts $channel "\[\[spec\]\]"
    puts $channel "name = \"mc_comp_resolve\""
    puts $channel "about = \"Comparator resolve time under mismatch (schematic)\""
    puts $channel "figure = \"comp_step.t_resolve_us\""
    puts $channel "max = 2.0"
    puts $channel "unit = \"us\""
    puts $channel "samples = $seeds"
    puts $channel "corners = \[\"[join $corners {", "}]\"\]"
    puts $channel "reason = \"make mc runs the slow corners only\""
    close $channel
    return $path
}

# READING
# values.csv holds one line a row, corner and sample. Every line must parse,
# and a row of ours with no line at all is an error.
proc mc::values {path} {
    variable benches
    set rows [dict create]
    foreach {bench row limit unit} $benches {
        dict set rows $row {}
    }
    set lines [split [string trim [runlog::text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value
        if {![dict exists $rows $row]} {
            continue
        }
        if {![regexp {^(\S+) sample ([0-9]+)$} $where -> corner sample] || ![runlog::number $value]} {
            error "$path: cannot read '$line'"
        }
        dict lappend rows $row [list $corner $sample $value]
    }
    return $rows
}

# RUN LOGS
# signoff leaves a row out of values.csv when any of its runs failed, so the
# samples of such a row are read from their own logs. A log that cannot be read,
# or in which any measure failed, leaves its sample missing, as signoff judges it.
proc mc::from_logs {rows out seeds} {
    variable benches
    variable figures
    variable corners
    foreach {bench row limit unit} $benches {
        if {[llength [dict get $rows $row]] > 0} {
            continue
        }
        set entries {}
        foreach corner $corners {
            for {set sample 1} {$sample <= $seeds} {incr sample} {
                set path [file join $out spec $bench ${corner}_sample_$sample run.log]
                if {[catch {runlog::load $path} log] || [dict size [dict get $log failed]] > 0
                        || [catch {runlog::figure $log [dict get $figures $row]} value]} {
                    continue
                }
                lappend entries [list $corner $sample $value]
            }
        }
        dict set rows $row $entries
    }
    return $rows
}

# SUMMARY
# Worst is the largest value, since every figure here is a size or a time.
proc mc::summary {entries corner seeds limit} {
    set values {}
    set samples {}
    foreach entry $entries {
        lassign $entry where sample value
        if {$where eq $corner} {
            lappend values $value
            lappend samples $sample
        }
    }
    set count [llength $values]
    set missing {}
    for {set sample 1} {$sample <= $seeds} {incr sample} {
        if {$sample ni $samples} {
            lappend missing $sample
        }
    }
    if {$count == 0} {
        return [dict create count 0 missing $missing over 0]
    }
    set worst [lindex $values 0]
    set worst_sample [lindex $samples 0]
    set sum 0.0
    set over 0
    foreach value $values sample $samples {
        if {$value > $worst} {
            set worst $value
            set worst_sample $sample
        }
        set sum [expr {$sum + $value}]
        if {$value > $limit} {
            incr over
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    return [dict create count $count missing $missing over $over worst $worst \
                worst_sample $worst_sample mean $mean sigma $sigma]
}

# REPORT
proc mc::report {rows seeds command} {
    variable benches
    variable corners
    set lines [list "# Mismatch runs" ""]
    lappend lines "Generated by make mc (tcl/mc.tcl) from the schematic with the command below, [string trim $seeds]\
        fixed-seed samples a corner. Regenerate it rather than edit it." ""
    lappend lines "    $command" ""
    lappend lines "| bench | row | corner | samples | missing | worst | sample | mean | sigma | limit | over the limit |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    set failures 0
    foreach {bench row limit unit} $benches {
        foreach corner $corners {
            set figures [summary [dict get $rows $row] $corner $seeds $limit]
            set missing [dict get $figures missing]
            incr failures [expr {[llength $missing] + [dict get $figures over]}]
            set shown [expr {[llength $missing] ? [join $missing {, }] : 0}]
            if {[dict get $figures count] == 0} {
                lappend lines "| $bench | $row | $corner | 0 | $shown | | | | | $limit $unit | |"
                continue
            }
            lappend lines [format "| %s | %s | %s | %d | %s | %.4g %s | %d | %.4g | %.3g | %s %s | %d |" \
                $bench $row $corner [dict get $figures count] $shown \
                [dict get $figures worst] $unit [dict get $figures worst_sample] \
                [dict get $figures mean] [dict get $figures sigma] $limit $unit [dict get $figures over]]
        }
    }
    lappend lines "" "A missing sample is a run that printed no figure (a failed simulation), and counts as a failure."
    lappend lines "Failures in all: $failures."
    return [list [join $lines \n] $failures]
}

proc mc::main {arguments} {
    variable root
    variable work
    variable corners
    if {[llength $arguments] != 1 || ![string is integer -strict [lindex $arguments 0]]
            || [lindex $arguments 0] < 1} {
        error "usage: tclsh tcl/mc.tcl SEEDS"
    }
    set seeds [lindex $arguments 0]
    cd $root
    set config [configure $seeds]
    set out [file join $work run]
    set command [list signoff sim $config buf_error comp_offset comp_step \
                     --corner [join $corners ,] --samples $seeds -j [runlog::jobs] --out $out]
    puts "make mc: $command"
    flush stdout
    set record [file join $work signoff.log]
    set status [catch {exec {*}$command > $record 2>@1} message]

    set rows [from_logs [values [file join $out spec values.csv]] $out $seeds]
    lassign [report $rows $seeds [join $command]] text failures
    set channel [open doc/mc.md w]
    puts $channel $text
    close $channel
    puts $text
    if {$status} {
        error "signoff sim failed ($message), see $record; the table holds what it left"
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $::argv} message]} {
        puts stderr "make mc: $message"
        exit 1
    }
}
