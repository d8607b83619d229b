source [file join [file dirname [file normalize [info script]]] common.tcl]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set sizes_path sizes/sil_vco.tcl
set sizes [gsizer::sizes::read [file join $::root $sizes_path]]
set template [slurp [file join $::root lib gsizer templates openloop.sp]]

test views-netlist-1 {the committed core netlist is the one the sizes file gives} -body {
    expr {[gsizer::views::netlist $sizes $sizes_path] eq [slurp [file join $::root cells sil_core.spice]]}
} -result 1

test views-netlist-2 {units become repeated instances, never m=} -body {
    set netlist [gsizer::views::netlist $sizes $sizes_path]
    list [regexp -all -line {^XQ1[A-Z] cp inp tail vss npn13G2 } $netlist] [regexp {\sm=} $netlist]
} -result {4 0}

test views-netlist-3 {resistor segments are chained through numbered nodes} -body {
    set sizes3 [dict replace $sizes device [dict replace [dict get $sizes device] RF1 {cell rppd units 3 role x}]]
    regexp -all -line -inline {^XRF1.*$} [gsizer::views::netlist $sizes3 test]
} -result {{XRF1A lp gp1 vss rppd w=1u l=1u} {XRF1B gp1 gp2 vss rppd w=1u l=1u} {XRF1C gp2 gp vss rppd w=1u l=1u}}

test views-netlist-4 {a device missing from the sizes file fails} -body {
    set broken [dict replace $sizes device [dict remove [dict get $sizes device] CV]]
    catch {gsizer::views::netlist $broken test} message
    set message
} -result {views: test has no entry for device CV of sil_core}

test views-netlist-5 {a device that sil_core has no place for fails} -body {
    set broken [dict replace $sizes device [dict replace [dict get $sizes device] Q9 {cell npn13G2 units 1}]]
    catch {gsizer::views::netlist $broken test} message
    set message
} -result {views: sil_core has no place for device Q9 of test}

test views-netlist-6 {more units than letters fails} -body {
    set broken [dict replace $sizes device [dict replace [dict get $sizes device] CV {cell cap_cmim units 27}]]
    catch {gsizer::views::netlist $broken test} message
    set message
} -result {views: device CV has 27 units, more than one letter each}

test views-bench-1 {the committed bench is the template with the sizes file's bias} -body {
    expr {[gsizer::views::bench $sizes $sizes_path $template] eq [slurp [file join $::root benches openloop.sp]]}
} -result 1

test views-bench-2 {the bias line follows the sizes file} -body {
    set other [dict replace $sizes bias {itail 2.5m ifollow 0.8m vcasdrop 0.55}]
    regexp -line -inline {^\.param itail.*$} [gsizer::views::bench $other test $template]
} -result {{.param itail=2.5m ifollow=0.8m vcasdrop=0.55}}

test views-bench-3 {a template without exactly one bias line fails} -body {
    set none [regsub -line {^\.param itail.*$} $template {}]
    set two [regsub -line {^(\.param itail.*)$} $template "\\1\n\\1"]
    list [catch {gsizer::views::bench $sizes test $none}] [catch {gsizer::views::bench $sizes test $two}]
} -result {1 1}

test views-probe-1 {the users' probe sets its own supply and includes the netlist beside it} -body {
    set probe [gsizer::views::probe [gsizer::views::bench $sizes test $template] sil_core.spice]
    list [regexp -all -line {^\.include sil_core\.spice$} $probe] [regexp -all -line {^\.param vdd=3\.3$} $probe] \
        [regexp -all -line {^\.include .*cells} $probe]
} -result {1 1 0}

test views-write-1 {views writes the netlist and both benches, and fails on a missing sizes file} -body {
    set out [file join [temporaryDirectory] views_case]
    file delete -force $out
    set written [gsizer::views::write [file join $::root $sizes_path] $out]
    list [llength [lmap path $written {expr {[file isfile $path] ? $path : [continue]}}]] \
        [catch {gsizer::views::write [file join $::root nothere.tcl] $out}]
} -result {3 1}

cleanupTests
