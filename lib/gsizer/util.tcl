# Small helpers shared by the sizer's namespaces
namespace eval gsizer::util {}

# Tcl takes Inf, NaN and 1e400 as doubles, so a finite number is one whose product with zero evaluates.
proc gsizer::util::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value * 0.0}}]}
}

proc gsizer::util::say {text} {
    puts stdout $text
    flush stdout
}

proc gsizer::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}
