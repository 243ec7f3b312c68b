# all.tcl: runs every tests/*.test (tcltest) and ends with "N passed, N failed";
# exits non-zero when any case failed. `make test` calls it.
package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
configure -testdir $here -tmpdir [file join $here .. build tests] -singleproc 1
file mkdir [file join $here .. build tests]
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed [expr {$::passed + $numTests(Passed)}]
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
foreach f [lsort [glob -directory $here *.test]] {
    if {[catch {source $f} err]} {
        puts "ERROR in [file tail $f]: $err"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
