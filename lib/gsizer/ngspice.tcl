# Batch ngspice runs on the SG13G2 kit and the figures their decks echo
namespace eval gsizer::ngspice {
    variable error_lines {
        {^\s*error\M}
        {error:}
        {simulation interrupted}
        {no simulations run}
        {could not find a valid modelname}
        {unable to find definition}
    }
    variable finished {}
    variable running 0
    variable output {}
}

proc gsizer::ngspice::run {deck dir} {
    set result [lindex [run_all [list [list $deck $dir]] 1] 0]
    if {[dict exists $result failure]} {
        error [dict get $result failure]
    }
    return [dict get $result log]
}

# Several decks, at most jobs at a time, each in its own folder. Each result is a dict with the log,
# or with the failure and no log.
proc gsizer::ngspice::run_all {runs jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ngspice: $jobs parallel runs is not a whole number of at least 1"
    }
    foreach run $runs {
        lassign $run deck dir
        threads_set $deck $dir
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "ngspice failed in [lindex $runs 0 1]: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    if {![on_path ngspice]} {
        error "ngspice failed in [lindex $runs 0 1]: ngspice is not on PATH"
    }

    # The kit's .spiceinit sets the model search path and loads the OSDI models.
    # Its variables are set for the runs only, and what was there is put back. PDK_ROOT is made
    # absolute because ngspice runs inside each folder.
    variable running
    variable finished
    variable output
    set finished {}
    set output {}
    set saved [array get ::env]
    set ::env(PDK_ROOT) [file normalize $::env(PDK_ROOT)]
    set ::env(SPICE_USERINIT_DIR) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set ::env(PDK) ihp-sg13g2
    set results {}
    try {
        set waiting $runs
        set running 0
        set index 0
        while {[llength $waiting] > 0 || $running > 0} {
            if {[llength $waiting] > 0 && $running < $jobs} {
                lassign [lindex $waiting 0] deck dir
                set waiting [lrange $waiting 1 end]
                start $index $deck $dir
                incr index
                incr running
            } else {
                vwait [namespace current]::running
            }
        }
    } finally {
        foreach name {PDK_ROOT SPICE_USERINIT_DIR PDK} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }

    for {set at 0} {$at < [llength $runs]} {incr at} {
        lappend results [finish [lindex $runs $at 1] [dict get $finished $at]]
    }
    set finished {}
    return $results
}

# The child inherits the folder at the moment the pipe opens.
proc gsizer::ngspice::start {index deck dir} {
    if {[catch {
        file mkdir $dir
        set channel [open [file join $dir run.sp] w]
        puts -nonewline $channel $deck
        close $channel
    } message]} {
        done $index $dir [lindex [split $message \n] 0]
        return
    }

    set here [pwd]
    cd $dir
    try {
        set pipe [open [list |ngspice -b run.sp 2>@1] r]
    } on error {message} {
        done $index $dir [lindex [split $message \n] 0]
        return
    } finally {
        cd $here
    }
    variable output
    dict set output $index ""
    fconfigure $pipe -blocking 0 -translation binary
    fileevent $pipe readable [list [namespace current]::reap $index $dir $pipe]
}

proc gsizer::ngspice::reap {index dir pipe} {
    variable output
    dict append output $index [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set channel [open [file join $dir run.log] w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [dict get $output $index]
    close $channel
    dict unset output $index
    fconfigure $pipe -blocking 1
    try {
        close $pipe
        set failure ""
    } trap CHILDSTATUS {- options} {
        set failure "exited with status [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set failure [lindex [split $message \n] 0]
    }
    done $index $dir $failure
}

proc gsizer::ngspice::done {index dir failure} {
    variable finished
    variable running
    dict set finished $index $failure
    incr running -1
}

proc gsizer::ngspice::finish {dir failure} {
    if {$failure ne ""} {
        return [dict create failure "ngspice failed in $dir: $failure"]
    }
    if {[catch {
        set channel [open [file join $dir run.log] r]
        set log [read $channel]
        close $channel
    } message]} {
        return [dict create failure "ngspice failed in $dir: [lindex [split $message \n] 0]"]
    }

    variable error_lines
    foreach line [split $log \n] {
        foreach pattern $error_lines {
            if {[regexp -nocase $pattern $line]} {
                return [dict create failure "ngspice failed in $dir: [string trim $line]"]
            }
        }
    }
    return [dict create log $log]
}

# auto_execok keeps what it found, so a PATH changed since would go unseen.
proc gsizer::ngspice::on_path {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            set path [file join $folder $name]
            if {$folder ne "" && [file isfile $path] && [file executable $path]} {
                return 1
            }
        }
    }
    return 0
}

proc gsizer::ngspice::threads_set {deck dir} {
    set inside 0
    foreach line [split $deck \n] {
        set line [string trim [string tolower $line]]
        if {$line eq ".control"} {
            set inside 1
        } elseif {$line eq ".endc"} {
            set inside 0
        } elseif {$inside && [regexp {^set\s+num_threads\s*=\s*1$} $line]} {
            return
        }
    }
    error "ngspice failed in $dir: the deck's control block has no set num_threads=1"
}

proc gsizer::ngspice::figures {log names} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$} [string trimright $line] - name value]} {
            dict lappend found $name $value
        }
    }

    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the log"
        }
        set values [dict get $found $name]
        foreach value $values {
            if {![gsizer::util::finite $value]} {
                error "figure $name is not a number: $value"
            }
            if {$value != [lindex $values 0]} {
                error "figure $name appears twice with different values: [lindex $values 0] and $value"
            }
        }
        dict set result $name [lindex $values 0]
    }
    return $result
}
