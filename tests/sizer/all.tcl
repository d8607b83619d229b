# tcltest suites of the sizer: tclsh tests/sizer/all.tcl
package require tcltest
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
file mkdir [file join $root build tests tcl]
tcltest::configure -testdir $here -tmpdir [file join $root build tests tcl] -singleproc 1 \
    -verbose {pass skip error} {*}$argv
tcltest::runAllTests
