package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tcltest]
file mkdir $scratch

::tcltest::configure -testdir $here -tmpdir $scratch -file *.test {*}$argv

# TOTALS
# runAllTests reports failed files but not the counts, so they are taken from
# the closing cleanup. A run that executed no test at all fails as well.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failed [::tcltest::runAllTests]
array set count {Total 0 Passed 0 Failed 0 Skipped 0}
if {[info exists totals]} {
    array set count $totals
}

# A test file that stopped with an error counts as one failure.
if {$failed && $count(Failed) == 0} {
    set count(Failed) 1
}
puts "tcltest: $count(Passed) passed, $count(Failed) failed, $count(Skipped) skipped"
if {$failed || $count(Failed) > 0 || $count(Total) == 0} {
    exit 1
}
