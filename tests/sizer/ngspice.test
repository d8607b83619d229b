# gsizer::ngspice against stand-in programs from tests/cases
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases]
set scratch [file join $::root build runs kit tests]
set deck "* stub deck\n.control\nset num_threads=1\nop\n.endc\n.end\n"

# Runs body with a folder of the test's own first on PATH, holding the named stub as ngspice.
proc with_stub {name stub body} {
    set folder [file join $::scratch $name bin]
    file delete -force [file join $::scratch $name]
    file mkdir $folder
    if {$stub ne ""} {
        file link -symbolic [file join $folder ngspice] [file join $::cases $stub]
    }
    set path $::env(PATH)
    set ::env(PATH) $folder:$path
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $path
    }
}

proc stub_run {name stub {deck ""}} {
    if {$deck eq ""} {
        set deck $::deck
    }
    with_stub $name $stub {
        gsizer::ngspice::run $deck [file join $::scratch $name run]
    }
}

# runner

test ngspice-not-on-path {no ngspice on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::scratch empty]
    file mkdir $::env(PATH)
    try {
        gsizer::ngspice::run $::deck [file join $::scratch not-on-path]
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -match glob -result "*not-on-path: ngspice is not on PATH"

test ngspice-exit-status {a run that exits 1 fails} -body {
    stub_run exit-status fake-ngspice-exit1
} -returnCodes error -match glob -result "*exit-status/run: exited with status 1"

test ngspice-error-line {an Error line fails a run that exits 0} -body {
    stub_run error-line fake-ngspice-error
} -returnCodes error -match glob -result "*error-line/run: Error: unknown subckt*"

test ngspice-no-threads {a deck without num_threads fails before the run} -body {
    stub_run no-threads fake-ngspice-figures "* stub deck\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "*no set num_threads=1"

test ngspice-two-threads {num_threads=2 fails} -body {
    stub_run two-threads fake-ngspice-figures "* stub deck\n.control\nset num_threads=2\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "*no set num_threads=1"

test ngspice-threads-outside {num_threads outside the control block fails} -body {
    stub_run threads-outside fake-ngspice-figures "* stub deck\nset num_threads=1\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result "*no set num_threads=1"

test ngspice-no-pdk-root {PDK_ROOT unset fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        stub_run no-pdk-root fake-ngspice-figures
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result "*PDK_ROOT must name the folder that holds ihp-sg13g2"

test ngspice-wrong-pdk-root {PDK_ROOT without ihp-sg13g2 fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    file mkdir $::env(PDK_ROOT)
    try {
        stub_run wrong-pdk-root fake-ngspice-figures
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result "*PDK_ROOT must name the folder that holds ihp-sg13g2"

test ngspice-clean-run {a clean run writes the deck, returns the log and puts the environment back} -body {
    set before [array get ::env]
    set log [stub_run clean-run fake-ngspice-figures]
    set channel [open [file join $::scratch clean-run run run.sp]]
    set written [read $channel]
    close $channel
    list [expr {$written eq $::deck}] [string match "*gm = 0.0285491*" $log] \
        [expr {[lsort -stride 2 $before] eq [lsort -stride 2 [array get ::env]]}]
} -result {1 1 1}

test ngspice-run-all-part-way {a run whose folder cannot be made fails alone, and the next call runs clean} -body {
    set blocker [file join $::scratch part-way blocker]
    file delete -force [file join $::scratch part-way]
    file mkdir [file join $::scratch part-way]
    close [open $blocker w]
    with_stub part-way-stub fake-ngspice-figures {
        set first [gsizer::ngspice::run_all [list [list $::deck [file join $::scratch part-way one]] \
            [list $::deck [file join $blocker two]]] 2]
        set second [gsizer::ngspice::run_all [list [list $::deck [file join $::scratch part-way three]]] 1]
    }
    list [dict exists [lindex $first 0] log] [string match "*blocker/two: *" [dict get [lindex $first 1] failure]] \
        [dict exists [lindex $second 0] log]
} -result {1 1 1}

test ngspice-run-all-jobs {a count of parallel runs under 1 fails} -body {
    gsizer::ngspice::run_all [list [list $::deck [file join $::scratch jobs]]] 0
} -returnCodes error -result {ngspice: 0 parallel runs is not a whole number of at least 1}

# figures

# A failed run leaves the message as the log, so that every test below fails.
catch {stub_run figures fake-ngspice-figures} log

test ngspice-figures {figures returns the requested names} -body {
    gsizer::ngspice::figures $log {vbe gm}
} -result {vbe 0.876501 gm 0.0285491}

test ngspice-figures-equal-twice {a figure given twice with one value is read} -body {
    gsizer::ngspice::figures $log ic
} -result {ic 1E-03}

test ngspice-figures-missing {a requested figure missing from the log fails} -body {
    gsizer::ngspice::figures $log {gm cbe}
} -returnCodes error -result "figure cbe is missing from the log"

test ngspice-figures-nan {a nan figure fails} -body {
    gsizer::ngspice::figures $log bad
} -returnCodes error -result "figure bad is not a number: nan"

test ngspice-figures-inf {an inf figure fails} -body {
    gsizer::ngspice::figures $log huge
} -returnCodes error -result "figure huge is not a number: inf"

test ngspice-figures-text {a figure of text fails} -body {
    gsizer::ngspice::figures $log word
} -returnCodes error -result "figure word is not a number: abc"

test ngspice-figures-duplicate {a figure given twice with two values fails} -body {
    gsizer::ngspice::figures $log twice
} -returnCodes error -result "figure twice appears twice with different values: 1 and 2"

test ngspice-figures-other-forms {lines of other forms are not figures} -body {
    list [regexp -line {^ indented = 5$} $log] [regexp -line {^note: part = 3 } $log] \
        [catch {gsizer::ngspice::figures $log indented} message] $message \
        [catch {gsizer::ngspice::figures $log part} message] $message
} -result {1 1 1 {figure indented is missing from the log} 1 {figure part is missing from the log}}

test ngspice-figures-garbled {figure lines cut or mangled fail} -body {
    set log [stub_run garbled fake-ngspice-garbled]
    lmap name {r_unit c_unit vbe_0 gm_0 ic_0} {
        catch {gsizer::ngspice::figures $log $name}
    }
} -result {1 1 1 1 1}

cleanupTests
