source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizer [file join $::root bin gradient-sizer]
set work [file join [temporaryDirectory] multivibrator]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc body {text} {
    string range $text [string first \n $text]+1 end
}

proc size {name target} {
    set saved [pwd]
    cd $::root
    set code [catch {exec tclsh $::sizer size -target $target -sizes [file join $::work $name sizes.tcl] \
        -runs [file join $::work $name runs] 2>@1} output]
    cd $saved
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

# The default target is sized once; the tests below read that run.
set default_run [size default [file join $::root targets sil_vco.tcl]]
set default_sizes [file join $work default sizes.tcl]

test mv-size-1 {the default target sizes the multivibrator, each step printed, and names no missed end} -body {
    lassign $default_run code output
    set predicted [dict get [gsizer::sizes::read $default_sizes] predicted]
    set steps [lsort -unique [regexp -all -line -inline {^(?:target|first cut|kit|fit|prediction|window|currents|sizes): } $output]]
    list $code [llength $steps] [dict get $predicted band_misses] [regexp -all -line {^prediction: warning: } $output]
} -result {0 8 {} 0}

test mv-size-2 {the committed sizes, netlists and tune bench are the ones the default target gives} -body {
    set sizes [gsizer::sizes::read $default_sizes]
    list [expr {[body [slurp $default_sizes]] eq [body [slurp [file join $::root sizes sil_vco.tcl]]]}] \
        [expr {[gsizer::views::netlist $sizes sizes/sil_vco.tcl sil_core] eq [slurp [file join $::root cells sil_core.spice]]}] \
        [expr {[gsizer::views::netlist $sizes sizes/sil_vco.tcl sil_loop] eq [slurp [file join $::root cells sil_loop.spice]]}]
} -result {1 1 1}

# M2: the planned reference gives slow_hot at least the current of fast_cold, at every supply.
test mv-currents-1 {the branch table holds slow_hot's timing current at least at fast_cold's} -body {
    set predicted [dict get [gsizer::sizes::read $default_sizes] predicted]
    set hot [dict get $predicted currents_slow_hot_ma]
    set cold [dict get $predicted currents_fast_cold_ma]
    list [expr {[dict get $hot timing] >= [dict get $cold timing]}] [expr {[dict get $hot total] < 12.0}] \
        [regexp -line {^currents: slow_hot at vctrl 1\.2 V, the same at 3\.135 and 3\.465 V: timing } [lindex $default_run 1]]
} -result {1 1 1}

test mv-currents-2 {the share evens slow_hot and fast_cold with the sheet's corners either way round} -setup {
    set saved $gsizer::multivibrator::sheet
} -body {
    set cut [dict create bias {itime0 0.3m itime1 0.3m ifollow 1m ibridge 0.1m igain 2m ioutput 3m}]
    set target [dict create vctrl_v {0 1.2}]
    set even [dict get [gsizer::multivibrator::currents $target $cut] table]
    set gsizer::multivibrator::sheet {tt 260.0 slow_hot 234.0 fast_cold 286.0}
    set swapped [dict get [gsizer::multivibrator::currents $target $cut] table]
    list [expr {abs([dict get $even slow_hot timing] - [dict get $even fast_cold timing]) < 0.002}] \
        [expr {abs([dict get $swapped slow_hot timing] - [dict get $swapped fast_cold timing]) < 0.002}]
} -cleanup {
    set gsizer::multivibrator::sheet $saved
} -result {1 1}

# M1: every tail's collector is given from its lowest to its highest level over corners, supplies and vctrl.
test mv-window-1 {every tail's collector and every HBT's VCE range are written, the peak under the aim} -body {
    set predicted [dict get [gsizer::sizes::read $default_sizes] predicted]
    set listed {}
    foreach tail {timing follower bridge gain output} {
        lassign [dict get $predicted tail_v_$tail] low high
        lappend listed [expr {$low < $high}]
    }
    lappend listed [expr {[dict get $predicted vce_peak_v] <= 1.40}] [dict exists $predicted vce_QT1] [dict exists $predicted vce_QO1]
} -result {1 1 1 1 1 1 1 1}

# The core's top current is a row of the target (its core branch), so a tighter branch is refused.
test mv-refuse-1 {a core branch under the top current is refused in one line naming the branch} -body {
    set target [file join $work tight.tcl]
    set channel [open $target w]
    puts $channel [string map {{core 4.3} {core 3.0}} [slurp [file join $::root targets sil_vco.tcl]]]
    close $channel
    lassign [size tight $target] code output
    list $code [string match {gradient-sizer: infeasible target: the core draws * mA at the top of the band, over its 3 mA branch} \
        [lindex [split [string trim $output] \n] end]] [file exists [file join $work tight sizes.tcl]]
} -result {1 1 0}

# The sizer's band against the tune bench on the schematic at tt, at vctrl 0, 0.6 and 1.2 V
test mv-band-1 {the predicted band at tt is within 2% of the tune bench's ends} -body {
    set folder [file join $work tune]
    gsizer::views::write [file join $::root sizes sil_vco.tcl] $folder
    set text [slurp [file join $folder tune.sp]]
    set text [string map {{let steps = 41} {let steps = 3}} $text]
    set log [gsizer::ngspice::run $text $folder]
    set figures [gsizer::ngspice::figures $log {fout_min_ghz fout_max_ghz}]
    lassign [dict get [gsizer::sizes::read [file join $::root sizes sil_vco.tcl]] predicted band_tt_ghz] low high
    list [expr {abs([dict get $figures fout_min_ghz] / $low - 1.0) < 0.02}] \
        [expr {abs([dict get $figures fout_max_ghz] / $high - 1.0) < 0.02}]
} -result {1 1}

file delete -force $work
cleanupTests
