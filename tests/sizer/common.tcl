# Shared set-up of the sizer's suites
package require tcltest
namespace import -force ::tcltest::*
set ::root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[lsearch -exact $::auto_path [file join $::root lib]] < 0} {
    lappend ::auto_path [file join $::root lib]
}
package require gsizer
