# runs every measurement test and closes with the pass and fail count

package require tcltest
set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -file *.test -verbose e
proc ::tcltest::cleanupTestsHook {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
::tcltest::runAllTests
