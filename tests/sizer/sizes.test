source [file join [file dirname [file normalize [info script]]] common.tcl]

set sample {
    core ring
    unit {npn13G2 {Nx 1 le 0.9u we 0.07u} rppd {w 1u l 1u}}
    bias {itail 2m}
    device {Q1 {cell npn13G2 units 4 role {pair, p side}} RL1 {cell rppd units 2 role load}}
    predicted {q 0.700}
}

proc written {text} {
    set path [makeFile {} sizes_case.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test sizes-roundtrip-1 {a written sizes file reads back the same, with its header line} -body {
    set path [file join [temporaryDirectory] sizes_roundtrip.tcl]
    gsizer::sizes::write $path "sil_vco sizes, test" $sample
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    set read [gsizer::sizes::read $path]
    set same [expr {[dict keys $read] eq [dict keys $sample] && [dict get $read core] eq "ring"}]
    dict for {section entries} [dict remove $sample core] {
        dict for {key value} $entries {
            if {[dict get $read $section $key] ne $value} { set same 0 }
        }
    }
    list $first $same [file exists $path.partial]
} -result {{# sil_vco sizes, test} 1 0}

test sizes-core-1 {the core is a top-level line of its own, ahead of the sections} -body {
    set path [file join [temporaryDirectory] sizes_core.tcl]
    gsizer::sizes::write $path "sil_vco sizes, test" $sample
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 3]
    close $channel
    list $lines [dict get [gsizer::sizes::read $path] core]
} -cleanup {
    file delete $path
} -result {{{} {core ring} {}} ring}

test sizes-unchanged-1 {sizes that are already in the file leave it as it is, first line and all} -body {
    set path [file join [temporaryDirectory] sizes_unchanged.tcl]
    file delete $path
    set first [gsizer::sizes::write $path "sil_vco sizes, at commit one" $sample]
    set second [gsizer::sizes::write $path "sil_vco sizes, at commit two" $sample]
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    list $first $second $line
} -cleanup {
    file delete $path
} -result {1 0 {# sil_vco sizes, at commit one}}

test sizes-changed-1 {one changed size rewrites the file with the new first line} -body {
    set path [file join [temporaryDirectory] sizes_changed.tcl]
    file delete $path
    gsizer::sizes::write $path "sil_vco sizes, at commit one" $sample
    set changed [dict replace $sample bias {itail 2.1m}]
    set written [gsizer::sizes::write $path "sil_vco sizes, at commit two" $changed]
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    list $written $line [dict get [gsizer::sizes::read $path] bias itail]
} -cleanup {
    file delete $path
} -result {1 {# sil_vco sizes, at commit two} 2.1m}

test sizes-changed-2 {a file without its first line is rewritten} -body {
    set path [file join [temporaryDirectory] sizes_headless.tcl]
    gsizer::sizes::write $path "sil_vco sizes, at commit one" $sample
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text [string first \n $text]+1 end]
    close $channel
    gsizer::sizes::write $path "sil_vco sizes, at commit two" $sample
} -cleanup {
    file delete $path
} -result 1

test sizes-milli-1 {currents become SPICE values with no rounding of their digits} -body {
    list [gsizer::sizes::milli 2e-3] [gsizer::sizes::milli 0.7142857e-3]
} -result {2m 0.714286m}

foreach {name text pattern} {
    garbled   "core ring unit \{"                                       {*not a Tcl dict of sections}
    section   "core ring unit {} bias {} device {}"                     {*missing or garbled section predicted}
    nounits   "core ring unit {rppd {}} bias {} predicted {} device {R {cell rppd}}"            {*device R needs a cell and units}
    zero      "core ring unit {rppd {}} bias {} predicted {} device {R {cell rppd units 0}}"    {*device R has 0 units*}
    fraction  "core ring unit {rppd {}} bias {} predicted {} device {R {cell rppd units 1.5}}"  {*device R has 1.5 units*}
    nocell    "core ring unit {rppd {}} bias {} predicted {} device {R {cell rhigh units 1}}"   {*cell rhigh, which the unit section lacks}
    nokey     "core ring unit {npn13G2 {Nx 1}} bias {} predicted {} device {Q {cell npn13G2 units 1 unit {Ny 2}}}"  {*device Q overrides Ny, which unit npn13G2 lacks}
    nxzero    "core ring unit {npn13G2 {Nx 1}} bias {} predicted {} device {Q {cell npn13G2 units 1 unit {Nx 0}}}"  {*device Q has Nx 0*}
    nxtext    "core ring unit {npn13G2 {Nx 1}} bias {} predicted {} device {Q {cell npn13G2 units 1 unit {Nx two}}}" {*device Q has Nx two*}
    override  "core ring unit {npn13G2 {Nx 1}} bias {} predicted {} device {Q {cell npn13G2 units 1 unit {Nx}}}"    {*device Q has a garbled unit override}
    nocore    "unit {} bias {} device {} predicted {}"         {sizes *: no core entry (ring or multivibrator)}
    crystal   "core crystal unit {} bias {} device {} predicted {}"  {sizes *: core must be ring or multivibrator, not 'crystal'}
} {
    test sizes-garbled-$name "a garbled sizes file fails: $name" -body {
        catch {gsizer::sizes::read [written $text]} message
        string match $pattern $message
    } -result 1
}

test sizes-missing-1 {a missing sizes file fails} -body {
    catch {gsizer::sizes::read [file join [temporaryDirectory] nothere.tcl]} message
    string match {*no such file} $message
} -result 1

foreach {name device wiring pattern} {
    strings_zero   {RK {cell rppd units 1 strings 0 role feed}} {}          {*device RK has 0 strings, not a whole number of at least 1}
    strings_text   {RK {cell rppd units 1 strings two role feed}} {}        {*device RK has two strings, not a whole number of at least 1}
    wiring_unit    {} {wiring {xcore.lp 15p}}                               {*wiring of xcore.lp is 15p, not a number of fF such as 15f}
    wiring_garbled {} {wiring {xcore.lp}}                                   {*garbled section wiring}
} {
    test sizes-garbled-$name "a garbled strings count or wiring entry ($name) fails on reading" -body {
        set body [string map [list "RL1 {cell rppd units 2 role load}" "RL1 {cell rppd units 2 role load} $device"] $sample]
        append body "\n$wiring\n"
        set path [written "# test\n$body"]
        list [catch {gsizer::sizes::read $path} message] [string match $pattern $message]
    } -result {1 1}
}

test sizes-wiring-1 {a wiring section in fF and a strings count read back} -body {
    set body [string map [list "RL1 {cell rppd units 2 role load}" "RL1 {cell rppd units 2 role load} RK {cell rppd units 1 strings 3 role feed}"] $sample]
    set path [written "# test\n$body\nwiring {xcore.lp 15f ep 66f}\n"]
    set read [gsizer::sizes::read $path]
    list [dict get $read wiring ep] [dict get $read device RK strings]
} -result {66f 3}

cleanupTests
