# First cut of the core: bias currents and unit counts from hand equations
namespace eval gsizer::firstcut {
    # full-switch current of one pair emitter, and the npn13G2's peak-fT current
    variable pair_current 0.5e-3
    variable peak_current 2.5e-3

    # Three equal poles need a loop gain of 8; we ask three times that of the pair alone.
    variable gain_aim 24.0

    # pole placement against the top core frequency
    variable load_pole 0.5
    variable base_pole [expr {2.0 / 3.0}]
    variable emitter_pole 4.0

    # follower VCE at rest, cascode bias step, bypass reactance against the load
    variable follower_vce 1.25
    variable vcas_step 0.1
    variable bypass_ratio 5.0
}

proc gsizer::firstcut::currents {target} {
    set branches [dict get $target branch_ma]
    set total 0.0
    dict for {name current} $branches {
        set total [expr {$total + $current}]
    }
    set limit [dict get $target current_limit_ma]
    if {$total > $limit} {
        error [format "infeasible target: the branches need %.1f mA, over the %g mA limit" $total $limit]
    }

    # The followers carry half the tail each, and tune over the square of the band's ratio,
    # because the core's frequency goes roughly with the square root of the follower current.
    set core [expr {[dict get $branches core] * 1e-3}]
    lassign [dict get $target fout_ghz] low high
    set ratio [expr {double($high) / $low}]
    set follower [expr {$core / 4.0}]
    dict create \
        total_ma $total \
        itail [expr {$core / 2.0}] \
        ifollow $follower \
        ifollow_low [expr {$follower / $ratio}] \
        ifollow_high [expr {$follower * $ratio}]
}

proc gsizer::firstcut::transistors {currents} {
    variable pair_current
    variable peak_current
    set itail [dict get $currents itail]
    dict create \
        pair [expr {int(ceil($itail / $pair_current - 1e-9))}] \
        cascode [expr {int(ceil($itail / $peak_current - 1e-9))}] \
        follower [expr {int(ceil([dict get $currents ifollow_high] / $peak_current - 1e-9))}]
}

# units: r_unit, c_unit, vt at the nominal temperature, and vbe of the follower at its current
proc gsizer::firstcut::passives {target currents units} {
    variable gain_aim
    variable load_pole
    variable base_pole
    variable emitter_pole
    variable follower_vce
    variable bypass_ratio

    set r [dict get $units r_unit]
    set c [dict get $units c_unit]
    set vt [dict get $units vt]
    set pi [expr {acos(-1)}]
    lassign [dict get $target fout_ghz] low high
    set core_high [expr {$high * 0.5e9}]
    set core_low [expr {$low * 0.5e9}]
    set itail [dict get $currents itail]
    set ifollow [dict get $currents ifollow]

    # load from the gain aim, its capacitor from the load pole
    set load [expr {int(ceil($gain_aim * $vt / ($itail / 2.0) / $r - 1e-9))}]
    set load_c [expr {1.0 / (2 * $pi * $load * $r * $load_pole * $core_high)}]
    set load_cap [whole_units $load_c $c "load capacitor"]

    # follower base low-pass of one MIM unit
    set base_r [expr {1.0 / (2 * $pi * $c * $base_pole * $core_high)}]
    set base_res [whole_units $base_r $r "follower base resistor"]

    # emitter capacitor from the follower's gm
    set emitter_c [expr {$ifollow / $vt / (2 * $pi * $emitter_pole * $core_high)}]
    set emitter_cap [whole_units $emitter_c $c "follower emitter capacitor"]

    # collector resistor brings the follower's VCE at rest down to follower_vce
    set vcc [lindex [dict get $target vcc_v] 1]
    set emitter [expr {$vcc - $itail / 2.0 * $load * $r - [dict get $units vbe_follower]}]
    set drop [expr {$vcc - $emitter - $follower_vce}]
    set collector_res [expr {max(1, int(ceil($drop / ($ifollow * $r) - 1e-9)))}]

    # vcas bypass against the lowest core frequency
    set bypass_c [expr {$bypass_ratio / (2 * $pi * $core_low * $load * $r)}]
    set vcas_cap [expr {int(ceil($bypass_c / $c - 1e-9))}]

    dict create load $load load_cap $load_cap base_res $base_res base_cap 1 \
        emitter_cap $emitter_cap collector_res $collector_res vcas_cap $vcas_cap
}

# A pole that would take under half a unit can't be set by the drawn units.
proc gsizer::firstcut::whole_units {value unit what} {
    set count [expr {int(round($value / $unit))}]
    if {$count < 1} {
        error [format "infeasible target: the %s needs %.3g, under half a unit (%.3g)" $what $value $unit]
    }
    return $count
}

# Cascode bias: half the room between load and tail each for pair and cascode, in whole steps.
proc gsizer::firstcut::vcas {load_v tail_v vbe_cascode} {
    variable vcas_step
    set vcas [expr {($load_v + $tail_v) / 2.0 + $vbe_cascode}]
    expr {round($vcas / $vcas_step) * $vcas_step}
}
