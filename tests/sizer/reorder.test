# gsizer::reorder on small netlists of tests/cases
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases reorder $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set original {
    {R1 a mid 10} {R2 inner 0 5} {C1 mid inner 2.5e-17} {X1 a mid inner vss npn13G2 Nx=1 le=0.9u}
    {X2 inner b vss rppd w=1u l=1u} {C2 b vss 1e-15} {R3 mid b 3} {C3 a inner 1e-18}
}

# The re-ordered elements with their nodes renamed back, and how many names changed. A new name
# that stands for two old ones fails.
proc renamed_back {reordered} {
    set map {}
    set back {}
    foreach line [regexp -all -inline -line {^[A-Za-z]\S* .*$} $reordered] {
        set words [regexp -all -inline {\S+} $line]
        set source [lsearch -inline -glob $::original "[lindex $words 0] *"]
        foreach new $words old [regexp -all -inline {\S+} $source] {
            if {[dict exists $map $new] && [dict get $map $new] ne $old} {
                error "$new stands for [dict get $map $new] and $old"
            }
            dict set map $new $old
        }
        lappend back [join [lmap word $words {dict get $map $word}]]
    }
    list [lsort $back] [llength [lmap {new old} $map {expr {$new ne $old ? 1 : [continue]}}]]
}

set loop [case_text loop.spice]

test reorder-same-seed {one seed gives one re-ordering} -body {
    expr {[gsizer::reorder::netlist $loop 11] eq [gsizer::reorder::netlist $loop 11]}
} -result 1

test reorder-other-seed {another seed gives another order} -body {
    expr {[gsizer::reorder::netlist $loop 11] ne [gsizer::reorder::netlist $loop 12]}
} -result 1

test reorder-elements-kept {every element stays, with its nodes under new names} -body {
    set reordered [gsizer::reorder::netlist $loop 11]
    lassign [renamed_back $reordered] lines renamed
    list [expr {$lines eq [lsort $original]}] $renamed \
        [expr {[regexp -all -inline -line {^[A-Za-z]\S*} $reordered] ne [regexp -all -inline -line {^[A-Za-z]\S*} $loop]}]
} -result {1 2 1}

test reorder-ports-kept {ports, ground and kept nets keep their names, inner nets do not} -body {
    set reordered [gsizer::reorder::netlist $loop 11 {mid}]
    list [regexp -line {^\.subckt cell a b vss$} $reordered] [regexp {\mmid\M} $reordered] \
        [regexp {\minner\M} $reordered] [regexp -line {^R2 \S+ 0 } $reordered] [regexp {\ma\M} $reordered]
} -result {1 1 0 1 1}

test reorder-continuation {a continued line is joined and moves whole} -body {
    set reordered [gsizer::reorder::netlist $loop 11]
    regexp -all -inline -line {^X1 .*$} $reordered
} -match glob -result {{X1 * npn13G2 Nx=1 le=0.9u}}

test reorder-parameters-kept {the model and parameters of an element are not renamed} -body {
    set reordered [gsizer::reorder::netlist $loop 5]
    list [regexp -line {^C1 \S+ \S+ 2\.5e-17$} $reordered] [regexp -line {^X2 \S+ \S+ \S+ rppd w=1u l=1u$} $reordered]
} -result {1 1}

test reorder-two-cells {each subcircuit is re-ordered within itself} -body {
    set reordered [gsizer::reorder::netlist [case_text two_cells.spice] 3]
    join [regexp -all -inline -line {^(?:\.subckt \S+|\.ends \S+|[RC]\S+)} $reordered]
} -match regexp -result {^\.subckt first [RC]\S+ [RC]\S+ [RC]\S+ \.ends first \.subckt second [RC]\S+ [RC]\S+ \.ends second$}

test reorder-case {one net written in two cases is one net under its new name} -body {
    set reordered [gsizer::reorder::netlist ".subckt c a b\nR1 a Mid 1k\nR2 mid b 1k\n.ends\n" 1]
    lsort -unique [lmap line [regexp -all -inline -line {^R\S+ .*$} $reordered] {
        lindex [lsearch -all -inline -not -regexp [lrange [split $line] 1 2] {^[ab]$}] 0
    }]
} -result n0

test reorder-missing-file {a netlist that is not there fails} -body {
    gsizer::util::slurp [file join $::root tests cases reorder nothing.spice]
} -returnCodes error -match glob -result {*/tests/cases/reorder/nothing.spice: no such file}

foreach {name text message} {
    empty         ""                                            {reorder: no subcircuit in the netlist}
    no-ends       ".subckt c a b\nR1 a b 1k\n"                  {reorder: c's subcircuit has no .ends}
    stray-ends    "R1 a b 1k\n"                                 {reorder: line 1 is an element outside a subcircuit}
    nested        ".subckt c a b\n.subckt d a\n.ends\n.ends\n"  {reorder: line 2 opens c's subcircuit again before .ends}
    no-ports      ".subckt c\n.ends\n"                          {reorder: line 1 is a .subckt line without ports}
    unknown       ".subckt c a b\nQ1 a b 0 npn\n.ends\n"        {reorder: line 2 is an element of an unknown kind: Q1}
    short         ".subckt c a b\nR1 a\n.ends\n"                {reorder: line 2 has too few words for a R element}
    no-nodes      ".subckt c a b\nX1 rppd w=1u\n.ends\n"        {reorder: line 2 has no nodes: X1 rppd w=1u}
    directive     ".subckt c a b\n.param x=1\n.ends\n"          {reorder: line 2 is a .param line inside c's subcircuit}
    orphan-plus   "+ a b\n"                                     {reorder: line 1 continues no line}
    ends-nothing  ".ends\n"                                     {reorder: line 1 ends no subcircuit}
} {
    test reorder-garbled-$name "a garbled netlist fails: $name" -body [list gsizer::reorder::netlist $text 1] \
        -returnCodes error -result $message
}

test reorder-bad-seed {a seed of zero or text fails} -body {
    list [catch {gsizer::reorder::netlist $loop 0} one] $one [catch {gsizer::reorder::netlist $loop abc} two] $two
} -result {1 {reorder: seed 0 is not a whole number from 1 to 2147483646} 1 {reorder: seed abc is not a whole number from 1 to 2147483646}}

test reorder-name-taken {a kept net named like a new name makes the new names take a longer prefix} -body {
    gsizer::reorder::netlist ".subckt c n0 b\nR1 n0 x 1k\nR2 x b 1k\n.ends\n" 1
} -match regexp -result {^\.subckt c n0 b\n(R1 n0 nn0 1k\nR2 nn0 b 1k|R2 nn0 b 1k\nR1 n0 nn0 1k)\n\.ends\n+$}

test reorder-global {a net declared .global keeps its name inside a subcircuit} -body {
    set reordered [gsizer::reorder::netlist ".global vdd\n.subckt c out\nR1 vdd out 1k\nR2 out 0 1k\n.ends\n" 1]
    regexp -line {^R1 vdd out 1k$} $reordered
} -result 1

test reorder-comment-continuation {a continuation after a comment line belongs to the element before the comment} -body {
    set reordered [gsizer::reorder::netlist ".subckt c out\nX1 out 0 load\n* note\n+ r=3k\nR1 out 0 1k\n.ends\n" 1]
    regexp -all -inline -line {^X1 .*$} $reordered
} -result {{X1 out 0 load r=3k}}

test reorder-upper-case {upper-case .SUBCKT and .ENDS are read} -body {
    regexp -line {^\.ENDS$} [gsizer::reorder::netlist ".SUBCKT c a b\nR1 a m 1k\nR2 m b 1k\n.ENDS\n" 1]
} -result 1

test reorder-seed-forms {a seed in octal or hexadecimal form is refused} -body {
    list [catch {gsizer::reorder::netlist $loop 010}] [catch {gsizer::reorder::netlist $loop 0x10}] \
        [catch {gsizer::reorder::netlist $loop 2147483647}] [catch {gsizer::reorder::netlist $loop 2147483646}]
} -result {1 1 1 0}

cleanupTests
