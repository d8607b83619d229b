source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases targets]

proc load_error {name} {
    catch {gsizer::target::load [file join $::cases $name.tcl]} message
    return $message
}

# the default target against the locked limits, read with python3's tomllib
proc limits {} {
    package require json
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    json::json2dict [exec python3 -c $script [file join $::root signoff sil_vco.limits.toml]]
}

proc row {limits name} {
    foreach spec [dict get $limits spec] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no row $name"
}

proc misses {target limits} {
    set misses {}
    lassign [dict get $target fout_ghz] low high
    if {$low > [dict get [row $limits fout_low] max]} { lappend misses fout_low }
    if {$high < [dict get [row $limits fout_high] min]} { lappend misses fout_high }
    if {[dict get $target swing_mvppd] < [dict get [row $limits swing] min]} { lappend misses swing }
    if {[dict get $target current_limit_ma] > [dict get [row $limits supply_current] max]} { lappend misses supply_current }
    if {[dict get $target vce_max_v] > [dict get [row $limits vce_peak] max]} { lappend misses vce_peak }
    if {[dict get $target area_um2] > [dict get [row $limits area] max]} { lappend misses area }

    set points [dict get [row $limits half_rate] at vctrl]
    lassign [dict get $target vctrl_v] vctrl_low vctrl_high
    if {$vctrl_low != [tcl::mathfunc::min {*}$points] || $vctrl_high != [tcl::mathfunc::max {*}$points]} {
        lappend misses vctrl
    }
    set temps {}
    set supplies {}
    foreach corner [dict get $limits corner] {
        lappend temps [dict get $corner temp]
        lappend supplies [dict get $corner vdd]
    }
    lassign [dict get $target temp_c] cold nominal hot
    if {$cold > [tcl::mathfunc::min {*}$temps] || $hot < [tcl::mathfunc::max {*}$temps]} { lappend misses temp }
    if {$nominal != 27} { lappend misses nominal_temp }
    lassign [dict get $target vcc_v] vcc_low vcc_nominal vcc_high
    if {[lsort -unique -real $supplies] != $vcc_nominal} { lappend misses vdd }
    if {$vcc_low > 3.135 || $vcc_high < 3.465} { lappend misses operating_range }
    return $misses
}

set default [gsizer::target::load [file join $::root targets sil_vco.tcl]]
set limits [limits]
set limit_case 0

test target-default-1 {the default target keeps inside every locked limit} -body {
    misses $default $limits
} -result {}

foreach {key value row} {
    fout_ghz         {14.1 20}          fout_low
    fout_ghz         {14 19.9}          fout_high
    swing_mvppd      199.9              swing
    current_limit_ma 12.1               supply_current
    vce_max_v        1.51               vce_peak
    area_um2         30001              area
    vctrl_v          {0 1.1}            vctrl
    temp_c           {-39 27 85}        temp
    temp_c           {-40 27 84}        temp
    vcc_v            {3.135 3.2 3.465}  vdd
    vcc_v            {3.2 3.3 3.465}    operating_range
} {
    test target-limit-$row-[incr limit_case] "a target just past the $row row is caught" -body {
        misses [dict replace $default $key $value] $limits
    } -result $row
}

test target-default-2 {the branches fit the supply current limit} -body {
    set total 0.0
    dict for {name current} [dict get $default branch_ma] { set total [expr {$total + $current}] }
    expr {$total <= [dict get $default current_limit_ma]}
} -result 1

test target-default-3 {the default branches leave 1.26 mA of the limit unused} -body {
    set total 0.0
    dict for {name current} [dict get $default branch_ma] { set total [expr {$total + $current}] }
    list [dict get $default branch_ma] [format %.2f [expr {[dict get $default current_limit_ma] - $total}]]
} -result {{core 4.3 bridge 0.14 gain 2.0 output 3.3 bias 1.0} 1.26}

test target-missing-1 {a missing file fails} -body {
    catch {gsizer::target::load [file join $::cases nothere.tcl]} message
    string match "*no such file" $message
} -result 1

foreach {name pattern} {
    non_number      {*swing_mvppd must be numeric, not 'two-hundred'}
    nan_swing       {*swing_mvppd must be numeric, not 'NaN'}
    missing_key     {*missing key vce_max_v}
    negative_swing  {*swing_mvppd must be positive, not -200}
    unknown_key     {*unknown key speed_grade}
    unbalanced      {*not a Tcl dict of key and value}
    falling_band    {*fout_ghz must rise, not 20 to 14}
    missing_branch  {*branch_ma must give core bridge gain output bias}
    garbled_branch  {*branch_ma must be numeric, not 'two'}
    supply_order    {*vcc_v must be low, nominal and high in that order}
    core_unknown    {*core must be ring or multivibrator, not 'crystal'}
    core_missing    {*missing key core}
} {
    test target-garbled-$name "a garbled target fails: $name" -body {
        set message [load_error $name]
        list [string match $pattern $message] [llength [split $message \n]]
    } -result {1 1}
}

# The multivibrator's core branch is the plan's 4.3 mA; the ring keeps the 4.5 mA it was sized for.
test target-ring-1 {the ring target is the default target on the ring core, with its own core branch} -body {
    set ring [gsizer::target::load [file join $::root targets sil_vco_ring.tcl]]
    list [dict get $default core] [dict get $ring core] [dict get $ring branch_ma core] \
        [expr {[dict remove $ring core branch_ma] eq [dict remove $default core branch_ma]}]
} -result {multivibrator ring 4.5 1}

# A key of one core only, for the length of a script
proc with_core_key {core key kind script} {
    set saved $gsizer::target::cores
    dict set gsizer::target::cores $core $key $kind
    set code [catch {uplevel 1 $script} result]
    set gsizer::target::cores $saved
    return -code $code $result
}

test target-core-1 {a key of the multivibrator alone is checked on its core and unknown on the ring} -body {
    set ring [gsizer::target::load [file join $::root targets sil_vco_ring.tcl]]
    set multivibrator [dict replace $ring core multivibrator]
    with_core_key multivibrator bias_ua positive {
        lmap {name target} [list \
            ring [dict replace $ring bias_ua 40] \
            extra [dict replace $multivibrator bias_ua 40] \
            negative [dict replace $multivibrator bias_ua -40] \
            without $multivibrator] {
            if {[catch {gsizer::target::check $name $target} message]} { set message } { set message ok }
        }
    }
} -result {{target ring: unknown key bias_ua} ok {target negative: bias_ua must be positive, not -40} {target without: missing key bias_ua}}

test target-core-2 {a core value that is not one word fails in one line} -body {
    set ring [gsizer::target::load [file join $::root targets sil_vco_ring.tcl]]
    catch {gsizer::target::check case [dict replace $ring core {ring multivibrator}]} message
    set message
} -result {target case: core must be ring or multivibrator, not 'ring multivibrator'}

cleanupTests
