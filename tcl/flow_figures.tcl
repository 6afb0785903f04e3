namespace eval flow_figures {
    variable number {-?[0-9]+(\.[0-9]+)?}
}

# The value printed once under a name, or an error
proc flow_figures::figure {path name} {
    variable number
    if {![file exists $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values {}
    foreach {line value fraction} [regexp -all -inline -line "^$name = ($number)\\s*\$" $text] {
        lappend values $value
    }
    if {[llength $values] != 1} {
        error "$path prints $name [llength $values] times"
    }
    return [lindex $values 0]
}

proc flow_figures::report {folder} {
    set setup {}
    set hold {}
    foreach corner {slow fast} {
        set log [file join $folder $corner.log]
        lappend setup [figure $log setup_slack_ns]
        lappend hold [figure $log hold_slack_ns]
    }
    set violations [figure [file join $folder layout.log] violations]
    if {![string is integer -strict $violations] || $violations < 0} {
        error "violations is not a count: $violations"
    }

    return [list \
        "setup_slack_ns = [tcl::mathfunc::min {*}$setup]" \
        "hold_slack_ns = [tcl::mathfunc::min {*}$hold]" \
        "violations = $violations"]
}

proc flow_figures::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh tcl/flow_figures.tcl BUILD_DIR"
    }
    puts [join [report [lindex $arguments 0]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow_figures::main $::argv} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
}
