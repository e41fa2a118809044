# Runs every tcltest file under tests/ and exits non-zero on a failure

package require tcltest 2.5
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests tmp]
file mkdir [file join [pwd] build tests tmp]

# Summary counts
set total 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
}

# runAllTests returns 1 when a test or a whole test file failed. The counts
# are checked as well, in case a tcltest returns nothing there, and a run in
# which no test ran is a failure too.
set broken [runAllTests]
exit [expr {[string is true -strict $broken] || $failed > 0 || $total == 0}]
