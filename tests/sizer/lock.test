source [file join [file dirname [file normalize [info script]]] common.tcl]

# Q = 1, so Einj/E of 1.98 and 2.02 give margins of 0.99 and 1.01
foreach {einj require verdict refuse} {
    1.98 0 {does not lock} 0
    1.98 1 {does not lock} 1
    2.02 0 locks 0
    2.02 1 locks 0
} {
    test lock-margin-$einj-$require "margin [expr {$einj / 2.0}] with require $require" -body {
        set result [gsizer::lock::verdict 1.0 $einj $require]
        list [format %.2f [dict get $result margin]] [dict get $result verdict] [dict get $result refuse]
    } -result [list [format %.2f [expr {$einj / 2.0}]] $verdict $refuse]
}

test lock-unknown-1 {an unknown Einj/E is no margin, and -require-lock refuses it} -body {
    set free [gsizer::lock::verdict 0.7 "" 0]
    set required [gsizer::lock::verdict 0.7 "" 1]
    list [dict get $free margin] [dict get $free refuse] [dict get $required refuse]
} -result {{} 0 1}

test lock-garbled-1 {a Q that is not a positive number fails} -body {
    list [catch {gsizer::lock::verdict 0 2.0}] [catch {gsizer::lock::verdict abc 2.0}] [catch {gsizer::lock::verdict NaN 2.0}]
} -result {1 1 1}

test lock-garbled-2 {a garbled Einj/E fails} -body {
    list [catch {gsizer::lock::verdict 1.0 two}] [catch {gsizer::lock::verdict 1.0 -1}]
} -result {1 1}

cleanupTests
