# all.tcl: every tcltest file in tests/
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
# tcltest reports a test file that does not even source only in its output: read it back, since
# such a file is a failure, not a skip
set outfile [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest-[pid].out]
configure -outfile $outfile
runAllTests
set f [open $outfile]; set out [read $f]; close $f
file delete $outfile
puts -nonewline $out
set ::broken [regexp -all -line {^Test file error:} $out]
puts "tcltest: $::passed passed, $::failed failed, $::broken test files with errors"
exit [expr {$::failed > 0 || $::passed == 0 || $::broken > 0}]
