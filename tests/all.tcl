# ---------------------------------------------------------------------------
# all.tcl    runs the project's own tests
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $here] build tests]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
