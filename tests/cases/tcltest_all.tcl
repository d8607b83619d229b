# Driver for tcltest_pair.test, set up as tests/sizer/all.tcl is
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -file tcltest_pair.test \
    -singleproc 1 -verbose {pass skip error}
tcltest::runAllTests
