# Netlists and benches from a sizes file, with no simulation and no arithmetic on sizes
namespace eval gsizer::views {
    variable ports {vcc vss vcas tail inp inn ep en}

    # device: pins in the cell's order (c b e for npn13G2, a b for the others)
    variable topology {
        Q1  {cp inp tail}
        Q2  {cn inn tail}
        Q3  {lp vcas cp}
        Q4  {ln vcas cn}
        RL1 {vcc lp}
        RL2 {vcc ln}
        CL1 {lp vcc}
        CL2 {ln vcc}
        RF1 {lp gp}
        RF2 {ln gn}
        CF1 {gp vss}
        CF2 {gn vss}
        Q5  {fcp gp ep}
        Q6  {fcn gn en}
        RC1 {vcc fcp}
        RC2 {vcc fcn}
        CB1 {ep vss}
        CB2 {en vss}
        CV  {vcas vss}
    }

    variable groups {
        {{differential pair, %s unit devices a side} {Q1 Q2}}
        {{cascode} {Q3 Q4}}
        {{loads, %s unit segments a side} {RL1 RL2 CL1 CL2}}
        {{follower base low-pass, %s unit segments a side} {RF1 RF2 CF1 CF2}}
        {{emitter followers with collector resistors} {Q5 Q6 RC1 RC2}}
        {{follower emitter capacitance, %s units a side} {CB1 CB2}}
        {{cascode bias bypass, %s units} {CV}}
    }

    # bench bias line, rewritten from the sizes file
    variable bias_line {^\.param itail=\S+ ifollow=\S+ vcasdrop=\S+$}
}

proc gsizer::views::netlist {sizes source} {
    variable ports
    variable topology
    variable groups
    set devices [dict get $sizes device]
    set named [dict keys $devices]
    set drawn [dict keys $topology]
    foreach name $named {
        if {$name ni $drawn} {
            error "views: sil_core has no place for device $name of $source"
        }
    }
    foreach name $drawn {
        if {$name ni $named} {
            error "views: $source has no entry for device $name of sil_core"
        }
    }

    set text "* sil_core: written by gradient-sizer from $source\n"
    append text ".subckt sil_core $ports\n"
    foreach group $groups {
        lassign $group comment members
        set units [dict get $devices [lindex $members 0] units]
        append text "\n* [format $comment $units]\n"
        foreach name $members {
            append text [instances $sizes $name [dict get $topology $name]]
        }
    }
    append text ".ends sil_core\n"
}

# One line a unit cell: transistors and capacitors in parallel, resistor segments in series.
proc gsizer::views::instances {sizes name pins} {
    set entry [dict get $sizes device $name]
    set cell [dict get $entry cell]
    set units [dict get $entry units]
    set parameters {}
    dict for {key value} [dict get $sizes unit $cell] {
        lappend parameters $key=$value
    }
    set letters {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z}
    if {$units > [llength $letters]} {
        error "views: device $name has $units units, more than one letter each"
    }

    set text ""
    for {set index 0} {$index < $units} {incr index} {
        set instance X$name[expr {$units > 1 ? [lindex $letters $index] : ""}]
        switch -- $cell {
            npn13G2 {
                set nodes [concat $pins vss]
            }
            rppd {
                lassign $pins from to
                set a [expr {$index == 0 ? $from : "$to$index"}]
                set b [expr {$index == $units - 1 ? $to : "$to[expr {$index + 1}]"}]
                set nodes [list $a $b vss]
            }
            cap_cmim {
                set nodes $pins
            }
            default {
                error "views: device $name is of cell $cell, which sil_core does not use"
            }
        }
        append text "$instance [join $nodes] $cell [join $parameters]\n"
    }
    return $text
}

# The sign-off bench: the template with the bias line of the sizes file.
proc gsizer::views::bench {sizes source template} {
    variable bias_line
    set bias [dict get $sizes bias]
    set line ".param itail=[dict get $bias itail] ifollow=[dict get $bias ifollow] vcasdrop=[dict get $bias vcasdrop]"
    set lines [split [string trimright $template \n] \n]
    set matches [lsearch -all -regexp $lines $bias_line]
    if {[llength $matches] != 1} {
        error "views: the bench template needs exactly one bias line, not [llength $matches]"
    }
    set lines [lreplace $lines [lindex $matches 0] [lindex $matches 0] $line]
    set title [lindex $lines 0]
    if {![string match "\\* *" $title]} {
        error "views: the bench template's first line is not a title"
    }
    lset lines 0 "$title, written by gradient-sizer from $source"
    return "[join $lines \n]\n"
}

# The same probe for a run outside sign-off: its own supply and the netlist beside it.
proc gsizer::views::probe {bench netlist} {
    set lines [split [string trimright $bench \n] \n]
    set include [lsearch -all -regexp $lines {^\.include \S*sil_core\.spice$}]
    if {[llength $include] != 1} {
        error "views: the bench needs exactly one .include of sil_core.spice"
    }
    set lines [lreplace $lines [lindex $include 0] [lindex $include 0] ".include $netlist" ".param vdd=3.3"]
    return "[join $lines \n]\n"
}

proc gsizer::views::write {sizes_path out} {
    set sizes [gsizer::sizes::read $sizes_path]
    variable library
    set channel [open [file join $library templates openloop.sp] r]
    set template [read $channel]
    close $channel

    set netlist [netlist $sizes $sizes_path]
    set bench [bench $sizes $sizes_path $template]
    gsizer::util::write_atomic [file join $out sil_core.spice] $netlist
    gsizer::util::write_atomic [file join $out benches openloop.sp] $bench
    gsizer::util::write_atomic [file join $out openloop.sp] [probe $bench sil_core.spice]
    list [file join $out sil_core.spice] [file join $out benches openloop.sp] [file join $out openloop.sp]
}

namespace eval gsizer::views {
    variable library [file dirname [file normalize [info script]]]
}
