# Run from the project root: tclsh layout/flow.tcl
# Draws both arrays, then checks and extracts each one into build/array/CELL/.

set cells {seg_caps step_caps}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
set magic [list magic -dnull -noconsole -rcfile [file join $kit magic ihp-sg13g2.magicrc]]
set root [pwd]

proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        puts stderr "make array: [lindex $args 0] failed, see $log"
        exit 1
    }
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DRAWING
file mkdir build/layout build/array
run build/array/draw.log {*}$magic layout/arrays.tcl

set failed 0
foreach cell $cells {
    set work [file join $root build array $cell]
    file delete -force $work
    file mkdir $work
    file copy build/layout/$cell.gds $work/$cell.gds

    # DRC
    # The kit's deck, whole, and its extra rules, flat on one thread as the sign-off runs them.
    set violations 0
    foreach {deck report} [list \
            [file join $kit klayout tech drc ihp-sg13g2.drc] main.lyrdb \
            [file join $kit klayout tech drc rule_decks sg13g2_maximal.drc] extra.lyrdb] {
        run $work/[file rootname $report].log klayout -b -r $deck \
            -rd input=$work/$cell.gds -rd report=$work/$report -rd topcell=$cell -rd top_cell=$cell \
            -rd thr=1 -rd threads=1 -rd run_mode=flat -rd no_density=true
        if {![file exists $work/$report]} {
            puts stderr "make array: $cell: no DRC report $work/$report"
            exit 1
        }
        incr violations [regexp -all {<item>} [slurp $work/$report]]
    }

    # EXTRACTION
    set env(CELL) $cell
    cd $work
    run $work/extract.log {*}[linsert $magic end [file join $root layout extract.tcl]]
    cd $root

    # LVS
    # xschem writes the leaf's subcircuit lines as comments.
    set schematic [regsub -all -line {^\*\*(\.subckt|\.ends)} [slurp build/xschem/$cell.spice] {\1}]
    set channel [open $work/$cell.sch.spice w]
    puts -nonewline $channel $schematic
    close $channel
    cd $work
    run lvs.log netgen -batch lvs "$cell.lvs.spice $cell" "$cell.sch.spice $cell" \
        [file join $root layout lvs_setup.tcl] lvs.out
    cd $root
    set match [regexp {Circuits match uniquely} [slurp $work/lvs.out]]

    set devices [regexp -all -line {^X\S+ \S+ \S+ cap_cmim} [slurp $work/$cell.lvs.spice]]
    puts [format "%-10s DRC %d violations, LVS %s, %d MIM (dummies included), netlist %s" \
        $cell $violations [expr {$match ? "match" : "MISMATCH"}] $devices build/array/$cell/$cell.pex.spice]
    if {$violations > 0 || !$match} {
        set failed 1
    }
}
exit $failed
