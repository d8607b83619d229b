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
}

proc gsizer::ngspice::run {deck dir} {
    threads_set $deck $dir
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "ngspice failed in $dir: PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    if {![on_path ngspice]} {
        error "ngspice failed in $dir: ngspice is not on PATH"
    }

    file mkdir $dir
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # The kit's .spiceinit sets the model search path and loads the OSDI models.
    # Its variables are set for the run only, and what was there is put back. PDK_ROOT is made
    # absolute because ngspice runs inside dir.
    set saved [array get ::env]
    set ::env(PDK_ROOT) [file normalize $::env(PDK_ROOT)]
    set ::env(SPICE_USERINIT_DIR) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    try {
        cd $dir
        exec ngspice -b run.sp >& run.log
    } trap CHILDSTATUS {- options} {
        set failure "exited with status [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set failure [lindex [split $message \n] 0]
    } finally {
        cd $here
        foreach name {PDK_ROOT SPICE_USERINIT_DIR PDK} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    if {[info exists failure]} {
        error "ngspice failed in $dir: $failure"
    }

    set channel [open [file join $dir run.log] r]
    set log [read $channel]
    close $channel

    variable error_lines
    foreach line [split $log \n] {
        foreach pattern $error_lines {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice failed in $dir: [string trim $line]"
            }
        }
    }
    return $log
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
