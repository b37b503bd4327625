package require tcltest 2.5
namespace import ::tcltest::*

# keep the totals, which cleanupTests clears after printing them
proc ::tcltest::cleanupTestsHook {} {
    set ::totals [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

lassign $::totals passed failed
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
