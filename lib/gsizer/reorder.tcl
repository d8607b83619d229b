# Re-orderings of an extracted netlist, for the start test of the benches
namespace eval gsizer::reorder {
    # nodes ahead of the model or value, by the element's first letter
    variable fixed_nodes {r 2 c 2 l 2 d 2 v 2 i 2 m 4}
    variable global_nodes {0 gnd}
}

# Park and Miller's minimal standard generator, so that a seed gives the same order with any Tcl.
proc gsizer::reorder::generator {seed} {
    if {![regexp {^[1-9][0-9]*$} $seed] || $seed >= 2147483647} {
        error "reorder: seed $seed is not a whole number from 1 to 2147483646"
    }
    return $seed
}

proc gsizer::reorder::draw {stateName bound} {
    upvar 1 $stateName state
    set state [expr {($state * 48271) % 2147483647}]
    expr {$state % $bound}
}

proc gsizer::reorder::shuffle {stateName items} {
    upvar 1 $stateName state
    for {set index [expr {[llength $items] - 1}]} {$index > 0} {incr index -1} {
        set other [draw state [expr {$index + 1}]]
        set swap [lindex $items $index]
        lset items $index [lindex $items $other]
        lset items $other $swap
    }
    return $items
}

# Continuation lines joined to the line they continue, each with its line number. As in ngspice,
# a continuation skips the comment lines before it.
proc gsizer::reorder::logical_lines {text} {
    set lines {}
    set number 0
    set last -1
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line]} {
            if {$last < 0} {
                error "reorder: line $number continues no line"
            }
            lset lines $last 1 "[lindex $lines $last 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
            if {![string match {\**} [string trimleft $line]] && [string trim $line] ne ""} {
                set last [expr {[llength $lines] - 1}]
            }
        }
    }
    return $lines
}

# The positions of an element line's nodes among its words.
proc gsizer::reorder::node_span {words number} {
    variable fixed_nodes
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {$letter eq "x"} {
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        set last [expr {$first - 2}]
    } elseif {[dict exists $fixed_nodes $letter]} {
        set last [dict get $fixed_nodes $letter]
        if {[llength $words] < $last + 2} {
            error "reorder: line $number has too few words for a [string toupper $letter] element"
        }
    } else {
        error "reorder: line $number is an element of an unknown kind: [lindex $words 0]"
    }
    if {$last < 1 || [lsearch -glob [lrange $words 1 $last] *=*] >= 0} {
        error "reorder: line $number has no nodes: [join $words]"
    }
    return [list 1 $last]
}

# Every subcircuit's element lines shuffled and its inner nodes renamed, from one seed. Ports,
# global nodes and the names in keep (nets that a bench probes) keep their names. Names are
# compared without case, as ngspice compares them.
proc gsizer::reorder::netlist {text seed {keep {}}} {
    variable global_nodes
    set state [generator $seed]
    set out {}
    set cell ""
    set globals $global_nodes
    foreach entry [logical_lines $text] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        }
    }
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "reorder: line $number opens $cell's subcircuit again before .ends"
            }
            if {[llength $words] < 3} {
                error "reorder: line $number is a .subckt line without ports"
            }
            set cell [lindex $words 1]
            set header $line
            set ports [lrange $words 2 end]
            set elements {}
            set nodes [dict create]
        } elseif {$first eq ".ends"} {
            if {$cell eq ""} {
                error "reorder: line $number ends no subcircuit"
            }
            lappend out $header {*}[rename state $elements $nodes [concat $ports $globals $keep]] $line
            set cell ""
        } elseif {$cell eq ""} {
            if {$words ne "" && ![string match {[*.]} [string index $first 0]]} {
                error "reorder: line $number is an element outside a subcircuit"
            }
            lappend out $line
        } elseif {$words eq "" || [string index $first 0] eq "*"} {
            continue
        } elseif {[string index $first 0] eq "."} {
            error "reorder: line $number is a $first line inside $cell's subcircuit"
        } else {
            lassign [node_span $words $number] from to
            foreach node [lrange $words $from $to] {
                dict set nodes [string tolower $node] 1
            }
            lappend elements [list $words $from $to]
        }
    }
    if {$cell ne ""} {
        error "reorder: $cell's subcircuit has no .ends"
    }
    if {[lsearch -regexp $out {(?i)^\s*\.subckt\s}] < 0} {
        error "reorder: no subcircuit in the netlist"
    }
    return "[join $out \n]\n"
}

proc gsizer::reorder::rename {stateName elements nodes kept} {
    upvar 1 $stateName state
    set inner {}
    foreach node [dict keys $nodes] {
        if {[lsearch -exact -nocase $kept $node] < 0} {
            lappend inner $node
        }
    }
    set numbers [shuffle state [lsearch -all $inner *]]

    # a prefix that no kept net starts with, so that no new name is an old one
    set prefix n
    while {[lsearch -glob -nocase $kept $prefix*] >= 0} {
        append prefix n
    }
    set names [dict create]
    foreach node $inner number $numbers {
        dict set names $node $prefix$number
    }

    set lines {}
    foreach element [shuffle state $elements] {
        lassign $element words from to
        for {set index $from} {$index <= $to} {incr index} {
            set node [string tolower [lindex $words $index]]
            if {[dict exists $names $node]} {
                lset words $index [dict get $names $node]
            }
        }
        lappend lines [join $words]
    }
    return $lines
}
