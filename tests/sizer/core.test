source [file join [file dirname [file normalize [info script]]] common.tcl]

test core-describing-1 {the describing function of tanh is 1 for a small signal and 4/(pi x) for a large one} -body {
    set small [gsizer::core::describing 1e-4]
    set large [gsizer::core::describing 200.0]
    list [expr {abs($small - 1.0) < 1e-6}] [expr {abs($large * acos(-1) * 200.0 / 4.0 - 1.0) < 0.01}]
} -result {1 1}

test core-amplitude-1 {the ring amplitude meets the loop gain it was solved for} -body {
    set vt 0.025852
    set amplitude [gsizer::core::ring_amplitude 2.16 $vt]
    format %.4f [expr {[gsizer::core::describing [expr {$amplitude / (2.0 * $vt)}]] * 2.16}]
} -result 1.0000

test core-amplitude-2 {a loop gain of 1 or less gives no ring} -body {
    list [gsizer::core::ring_amplitude 1.0 0.025] [gsizer::core::ring_amplitude 0.5 0.025]
} -result {0.0 0.0}

test core-amplitude-3 {more loop gain swings more} -body {
    expr {[gsizer::core::ring_amplitude 4.0 0.025] > [gsizer::core::ring_amplitude 2.0 0.025]}
} -result 1

test core-vt-1 {the thermal voltage at 27 C is 25.865 mV} -body {
    expr {abs([gsizer::core::thermal_voltage 27] - 0.025865) < 1e-6}
} -result 1

proc row {device high low} {
    dict create device $device vcc 3.3 temp 27 vctrl 0 dc 1.0 low $low high $high ok [expr {$low >= 0.4 && $high <= 1.5}]
}

test core-summary-1 {the worst rows are picked in either order} -body {
    set a [row follower 1.45 1.1]
    set b [row cascode 1.2 0.6]
    set one [gsizer::core::window_summary [list $a $b]]
    set two [gsizer::core::window_summary [list $b $a]]
    list [dict get $one high device] [dict get $one low device] [dict get $two high device] [dict get $two low device]
} -result {follower cascode follower cascode}

test core-summary-2 {rows just past either end of the window are listed} -body {
    set rows [list [row follower 1.501 1.0] [row pair 1.0 0.399] [row cascode 1.5 0.4]]
    lmap row [dict get [gsizer::core::window_summary $rows] failed] {dict get $row device}
} -result {follower pair}

cleanupTests
