# Runs every *.test file here; exits non-zero when any test fails
package require tcltest 2.5
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set passed 0
set failed 0
# counts are cumulative in one process, so the last call holds the totals
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

# runAllTests returns true when a test file could not be sourced
set broken [runAllTests]
if {$broken} {
    incr failed
    puts "tests: a test file failed to load"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
