# Every file of the library is one namespace; none runs code when sourced, so the order is free.
package ifneeded gsizer 0.1 [list apply {{dir} {
    foreach path [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $path] ne "pkgIndex.tcl"} {
            uplevel #0 [list source $path]
        }
    }
    package provide gsizer 0.1
}} $dir]
