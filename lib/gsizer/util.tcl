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

proc gsizer::util::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc gsizer::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A Tcl dict in a file, with whole-line comments; what names the file in errors.
proc gsizer::util::read_dict {path what shape} {
    if {![file isfile $path]} {
        error "$what $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "$what $path: not a Tcl dict of $shape"
    }
    return $body
}

# The checkout's commit, as the first line of a written file names it
proc gsizer::util::commit {} {
    if {[catch {exec git rev-parse --short HEAD 2>/dev/null} hash]} {
        return "no commit (not a git checkout)"
    }
    if {![catch {exec git status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
        return "commit $hash with uncommitted changes"
    }
    return "commit $hash"
}

# Processors to run ngspice on, one thread each
proc gsizer::util::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}
