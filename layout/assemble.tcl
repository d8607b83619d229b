# CELL=devtest MAG=mag DEVICES=build/devices GDS=build/views/devtest.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/assemble.tcl

proc fail {message} {
    puts stderr "assemble: $message"
    exit 1
}

foreach key {CELL MAG DEVICES GDS} {
    if {![info exists env($key)] || $env($key) eq ""} {
        fail "$key is not set"
    }
}
set cell $env(CELL)
set leaf [file join $env(MAG) $cell.mag]
if {![file isfile $leaf]} {
    fail "no leaf cell $leaf"
}
set units [lsort [glob -nocomplain -directory $env(DEVICES) *.gds]]
if {[llength $units] == 0} {
    fail "no device GDS in $env(DEVICES); run layout/devices.py first"
}

# unit devices
# Read-only cells are written back byte for byte, which keeps the PCells' EXTBlock and TEXT layers.
# Keep Magic's 5 nm grid whatever the PCells draw; what Magic snaps is only its own view.
gds readonly true
gds rescale false
foreach path $units {
    gds read $path
}

# leaf cell
addpath $env(MAG)
load $cell
if {[cellname list self] ne $cell} {
    fail "could not load $cell"
}
set known [lmap path $units {file rootname [file tail $path]}]
proc check_children {parent} {
    global env known
    foreach child [cellname list children $parent] {
        if {$child in $known} {
            continue
        }
        if {![file isfile [file join $env(MAG) $child.mag]]} {
            fail "$parent places $child, which neither a device GDS in $env(DEVICES) nor a .mag in $env(MAG) holds"
        }
        check_children $child
    }
}
check_children $cell

# layout
file mkdir [file dirname $env(GDS)]
file delete -force $env(GDS)
select top cell
gds write $env(GDS)
if {![file isfile $env(GDS)]} {
    fail "Magic wrote no $env(GDS)"
}
puts "assemble: $cell -> $env(GDS)"
quit -noprompt
