# all.tcl: runs every tcltest file in tests/ (make tcl-tests). Exits non-zero on a failure
# and closes on the plain line "N passed, N failed".
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set ::total 0; set ::passed 0; set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "tcltest: $::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]
