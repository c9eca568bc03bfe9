# Project tests

package require tcltest

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test -singleproc 1

# Keep the totals of the last call, which covers every file
array set totals {Passed 0 Failed 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(Passed) $numTests(Passed)
    set ::totals(Failed) $numTests(Failed)
}
::tcltest::runAllTests

puts "tests: $totals(Passed) passed, $totals(Failed) failed"
exit [expr {$totals(Failed) > 0}]
