package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests]
file mkdir [temporaryDirectory]

# Count the results across files, because runAllTests hides its totals.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals(passed) [expr {$::totals(passed) + $numTests(Passed)}]
    set ::totals(failed) [expr {$::totals(failed) + $numTests(Failed)}]
}
array set totals {passed 0 failed 0}
runAllTests

puts "$totals(passed) passed, $totals(failed) failed"
exit [expr {$totals(failed) > 0 || $totals(passed) == 0}]
