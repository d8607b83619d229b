# The core's operating point, its differential half circuit, and the VCE window
namespace eval gsizer::core {
    # Each tail device sits at least one degeneration drop above vss. The kit's model card is
    # measured from 0.4 V of VCE, so we keep every HBT above that.
    variable degeneration 0.2
    variable degeneration_step 0.05
    variable tail_margin 0.1
    variable vce_min 0.4

    # bench-fed tails and the node each one feeds
    variable tail_nodes {pair tail follower emitter bridge btail gain gain_tail output output_tail}

    # collector-emitter voltage guesses for the characterisation run
    variable vce_guess {pair 0.9 cascode 0.8 follower 1.2 bridge 0.8 gain 0.8 output 1.0}
}

# Size step: the ring's loop at the nominal point and at both vctrl ends, and the doubled
# output band that the ends predict
proc gsizer::core::ring_loop {target cut kit} {
    set design [dict get $cut design]
    foreach key {characterised index extrinsic} {
        set $key [dict get $kit $key]
    }
    set nominal [lindex [dict get $target temp_c] 1]

    set figures [loop $design $characterised $index $extrinsic $nominal nominal]
    if {![dict get $figures found]} {
        error "infeasible target: the first cut has no 180-degree point below 200 GHz"
    }
    set f180 [expr {[dict get $figures f180] / 1e9}]
    set nominal_vce [vce [dict get $cut node] {pair_tail 0 follower_tail 0}]
    set follower_peak [expr {[dict get $nominal_vce follower] + [dict get $figures ac follower]}]
    set ends {}
    foreach end {low high} {
        set figures_end [loop $design $characterised $index $extrinsic $nominal $end]
        dict set ends $end [expr {[dict get $figures_end found] ? [format %.3f [expr {[dict get $figures_end f180] / 1e9}]] : "none"}]
    }
    gsizer::util::say [format "analysis: open loop %.1f dB, 180 degrees at %.2f GHz with %.1f dB, Q %.3f, ring swing %.0f mVppd; 180 degrees at %s and %s GHz at the vctrl ends" \
        [dict get $figures gain_db] $f180 [dict get $figures gain180_db] [dict get $figures q] \
        [dict get $figures swing_mvppd] [dict get $ends low] [dict get $ends high]]

    set band [band $target $ends [dict get $kit corner]]
    dict create figures $figures f180 $f180 ends $ends band $band \
        nominal_vce $nominal_vce follower_peak $follower_peak
}

# Doubled output over vctrl against fout_ghz. The band must reach down to the target's low
# edge and up to its high edge, as the sign-off rows fout_low and fout_high ask. A miss is
# printed, and only an end with no 180-degree point is refused.
proc gsizer::core::band {target ends corner} {
    lassign [dict get $target vctrl_v] vctrl_low vctrl_high
    foreach end {low high} vctrl [list $vctrl_low $vctrl_high] {
        if {[dict get $ends $end] eq "none"} {
            error "infeasible target: the first cut has no 180-degree point below 200 GHz at vctrl $vctrl V"
        }
    }
    set doubled [lsort -real [lmap end {low high} {expr {2.0 * [dict get $ends $end]}}]]
    lassign $doubled low high
    lassign [dict get $target fout_ghz] fout_low fout_high
    gsizer::util::say [format "prediction: doubled output %.2f to %.2f GHz at %s over vctrl, against the target's %g to %g GHz" \
        $low $high $corner $fout_low $fout_high]
    set misses {}
    foreach end {low high} short [list [expr {$low - $fout_low}] [expr {$fout_high - $high}]] {
        if {$short > 0.0} {
            lappend misses $end
            gsizer::util::say [format "prediction: warning: the %s end misses fout_ghz by %.2f GHz" $end $short]
        }
    }
    dict create low_ghz [format %.3f $low] high_ghz [format %.3f $high] misses $misses
}

# Size step: the VCE window of every device and the tail nodes' levels, each printed
proc gsizer::core::ring_window {target cut kit} {
    lassign [window $target [dict get $cut design] [dict get $kit characterised] [dict get $kit index] \
        [dict get $kit extrinsic]] drops rows tails
    set summary [window_summary $rows]
    gsizer::util::say [format "window: tail degeneration %.2f V at the pair tail and %.2f V at the follower tails" \
        [dict get $drops pair_tail] [dict get $drops follower_tail]]
    lassign [dict get $target vcc_v] - - vcc_high
    lassign [dict get $target temp_c] temp_low - temp_high
    gsizer::util::say [format "window: tail nodes at %g V from %g to %g C: %s" $vcc_high $temp_low $temp_high \
        [join [lmap {tail range} $tails {format "%s %.2f to %.2f V" $tail {*}$range}] ", "]]
    set high [dict get $summary high]
    set low [dict get $summary low]
    set devices [llength [lsort -unique [lmap row $rows {dict get $row device}]]]
    set corners [llength [lsort -unique [lmap row $rows {list [dict get $row vcc] [dict get $row temp] [dict get $row vctrl]}]]]
    gsizer::util::say [format "window: %d devices at %d corners of supply, temperature and vctrl; highest VCE %.3f V (%s), lowest %.3f V (%s)" \
        $devices $corners [dict get $high high] [gsizer::firstcut::describe $high] \
        [dict get $low low] [gsizer::firstcut::describe $low]]
    foreach row [dict get $summary failed] {
        gsizer::util::say [format "window: %s leaves its window: %.3f to %.3f V" [gsizer::firstcut::describe $row] \
            [dict get $row low] [dict get $row high]]
    }
    dict create drops $drops tails $tails summary $summary
}

proc gsizer::core::kelvin {celsius} {
    expr {$celsius + 273.15}
}

proc gsizer::core::thermal_voltage {celsius} {
    expr {1.380649e-23 * [kelvin $celsius] / 1.602176634e-19}
}

# A core role at one vctrl end: pair, pair_low or pair_high
proc gsizer::core::role {name end} {
    expr {$end eq "nominal" ? $name : "${name}_$end"}
}

# Unit devices to characterise: each role at each temperature, the core's at every vctrl end.
proc gsizer::core::points {target currents counts} {
    variable vce_guess
    set roles {}
    dict for {end tails} [dict get $currents ends] {
        set itail [dict get $tails itail]
        dict set roles [role pair $end] [expr {$itail / 2.0 / [dict get $counts pair]}]
        dict set roles [role cascode $end] [expr {$itail / 2.0 / [dict get $counts cascode]}]
        dict set roles [role follower $end] [expr {[dict get $tails ifollow] / [dict get $counts follower]}]
    }
    set quarter [expr {[dict get $currents ibridge] / $gsizer::firstcut::bridge_split}]
    dict set roles bridge [expr {$quarter / [dict get $counts bridge]}]
    dict set roles gain [expr {[dict get $currents igain] / 2.0 / [dict get $counts gain]}]
    dict set roles output [expr {[dict get $currents ioutput] / 2.0 / [dict get $counts output]}]
    set points {}
    set index {}
    foreach temp [dict get $target temp_c] {
        dict for {role current} $roles {
            set vce [dict get $vce_guess [lindex [split $role _] 0]]
            dict set index $temp $role [llength $points]
            lappend points [dict create temp $temp ic $current vce $vce]
        }
    }
    list $points $index
}

# One characterised unit: the operating point and the extrinsic parts. ngspice's VBIC go is
# dIc/dVbc, so the output conductance seen from collector to emitter is minus go.
proc gsizer::core::unit {characterised index extrinsic temp role} {
    set point [dict get $characterised points [dict get $index $temp $role]]
    dict set point go [expr {-[dict get $point go]}]
    dict merge $point $extrinsic
}

proc gsizer::core::operating_point {design characterised index extrinsic vcc temp end} {
    set counts [dict get $design counts]
    set r [dict get $characterised temps $temp r_unit]
    set follower [unit $characterised $index $extrinsic $temp [role follower $end]]
    set vbe_pair [dict get [unit $characterised $index $extrinsic $temp [role pair $end]] vbe]
    set vbe_cascode [dict get [unit $characterised $index $extrinsic $temp [role cascode $end]] vbe]
    set itail [dict get $design currents ends $end itail]
    set ifollow [dict get $design currents ends $end ifollow]

    set load [expr {$vcc - $itail / 2.0 * [dict get $counts load] * $r}]
    set base [expr {$load - [dict get $follower ib] * [dict get $counts follower] * [dict get $counts base_res] * $r}]
    set emitter [expr {$base - [dict get $follower vbe]}]
    set tail [expr {$emitter - $vbe_pair}]
    set vcas [expr {$vcc - [dict get $design vcasdrop]}]
    set cascode_emitter [expr {$vcas - $vbe_cascode}]
    set collector [expr {$vcc - $ifollow * [dict get $counts collector_res] * $r}]

    dict create load $load base $base emitter $emitter tail $tail vcas $vcas \
        cascode_emitter $cascode_emitter collector $collector
}

# Output path nodes from the follower emitter at rest. The ladder holds bm at the core's
# common mode, and the bridge sits one diode either side of it.
proc gsizer::core::path_point {design characterised index extrinsic vcc temp emitter} {
    set counts [dict get $design counts]
    set currents [dict get $design currents]
    set r [dict get $characterised temps $temp r_unit]
    set vbe_bridge [dict get [unit $characterised $index $extrinsic $temp bridge] vbe]
    set gain [unit $characterised $index $extrinsic $temp gain]
    set output [unit $characterised $index $extrinsic $temp output]

    set gain_base [expr {$emitter - [dict get $gain ib] * [dict get $counts gain] * [dict get $counts gain_bias_res] * $r}]
    set gain_tail [expr {$gain_base - [dict get $gain vbe]}]
    set gain_current [expr {[dict get $currents igain] / 2.0 + [dict get $output ib] * [dict get $counts output]}]
    set gain_collector [expr {$vcc - $gain_current * [dict get $counts gain_load] * $r}]
    set output_tail [expr {$gain_collector - [dict get $output vbe]}]
    set output_collector [expr {$vcc - [dict get $currents ioutput] / 2.0 * [dict get $counts output_load] * $r}]

    dict create bt [expr {$emitter + $vbe_bridge}] btail [expr {$emitter - $vbe_bridge}] bm $emitter \
        vbe_bridge $vbe_bridge gain_tail $gain_tail gain_collector $gain_collector \
        output_tail $output_tail output_collector $output_collector
}

# Bridge and ladder devices are diode-connected, so their VCE is their VBE.
proc gsizer::core::path_vce {path} {
    dict with path {
        dict create \
            bridge $vbe_bridge \
            ladder $vbe_bridge \
            gain [expr {$gain_collector - $gain_tail}] \
            output [expr {$output_collector - $output_tail}]
    }
}

proc gsizer::core::vce {node degeneration} {
    dict with node {
        dict create \
            pair [expr {$cascode_emitter - $tail}] \
            cascode [expr {$load - $cascode_emitter}] \
            follower [expr {$collector - $emitter}] \
            pair_tail [expr {$tail - [dict get $degeneration pair_tail]}] \
            follower_tail [expr {$emitter - [dict get $degeneration follower_tail]}]
    }
}

# Each tail takes the degeneration drop that keeps its peak VCE a margin below the limit, and
# at least the smallest drop, in whole steps.
proc gsizer::core::degeneration {peaks limit} {
    variable degeneration
    variable tail_margin
    variable degeneration_step
    dict map {tail peak} $peaks {
        set drop [expr {max($degeneration, $peak - ($limit - $tail_margin))}]
        expr {ceil($drop / $degeneration_step - 1e-9) * $degeneration_step}
    }
}

# Differential half circuit: tail, vcas and vcc are ac ground. The next stage's pair and
# cascode load the follower emitter as in the closed ring; the rest of that stage is left out.
proc gsizer::core::elements {counts units} {
    set r [dict get $units r_unit]
    set c [dict get $units c_unit]
    set elements {}
    foreach {prefix input} {"" inp next. ep} {
        lappend elements {*}[gsizer::smallsignal::hbt ${prefix}q1 $input ${prefix}cp 0 [dict get $units pair] [dict get $counts pair]]
        lappend elements {*}[gsizer::smallsignal::hbt ${prefix}q3 0 ${prefix}lp ${prefix}cp [dict get $units cascode] [dict get $counts cascode]]
        lappend elements [list R ${prefix}lp 0 [expr {[dict get $counts load] * $r}]]
        lappend elements [list C ${prefix}lp 0 [expr {[dict get $counts load_cap] * $c}]]
    }
    lappend elements [list R lp gp [expr {[dict get $counts base_res] * $r}]]
    lappend elements [list C gp 0 [expr {[dict get $counts base_cap] * $c}]]
    lappend elements {*}[gsizer::smallsignal::hbt q5 gp fcp ep [dict get $units follower] [dict get $counts follower]]
    lappend elements [list R fcp 0 [expr {[dict get $counts collector_res] * $r}]]
    lappend elements [list C fcp 0 [expr {[dict get $counts collector_cap] * $c}]]
    lappend elements [list C ep 0 [expr {[dict get $counts emitter_cap] * $c}]]
    return $elements
}

# Amplitude of a tanh pair in a ring whose small-signal loop gain is gain: the describing
# function of the pair falls to 1/gain. Returns the differential amplitude at the pair input.
proc gsizer::core::ring_amplitude {gain vt} {
    if {$gain <= 1.0} {
        return 0.0
    }
    set low 0.0
    set high 200.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[describing $middle] > 1.0 / $gain} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {2.0 * $vt * ($low + $high) / 2.0}
}

# Fundamental of tanh(x sin), over its small-signal value x
proc gsizer::core::describing {x} {
    if {$x < 1e-9} {
        return 1.0
    }
    set steps 400
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set angle [expr {$pi * ($k + 0.5) / $steps}]
        set sum [expr {$sum + tanh($x * sin($angle)) * sin($angle)}]
    }
    expr {2.0 / $steps * $sum / $x}
}

# Loop figures at one temperature and follower current, with each device's ac VCE amplitude
# scaled to the ring's own swing.
proc gsizer::core::loop {design characterised index extrinsic temp end} {
    set counts [dict get $design counts]
    set units [dict create \
        r_unit [dict get $characterised temps $temp r_unit] \
        c_unit [dict get $characterised temps $temp c_unit] \
        pair [unit $characterised $index $extrinsic $temp [role pair $end]] \
        cascode [unit $characterised $index $extrinsic $temp [role cascode $end]] \
        follower [unit $characterised $index $extrinsic $temp [role follower $end]]]
    set elements [elements $counts $units]
    # The scan starts at 1 GHz, far below any pole, to keep the solves few.
    set figures [gsizer::smallsignal::loop_figures $elements inp ep 1e9]
    dict set figures gain_db [expr {20.0 * log10([magnitude [gsizer::smallsignal::transfer $elements inp ep 1e8]])}]
    if {![dict get $figures found]} {
        return $figures
    }

    set f180 [dict get $figures f180]
    set gain [expr {pow(10.0, [dict get $figures gain180_db] / 20.0)}]
    set amplitude [expr {[ring_amplitude $gain [thermal_voltage $temp]] / 2.0}]
    foreach node {cp lp fcp ep} {
        set voltage($node) [gsizer::smallsignal::transfer $elements inp $node $f180]
    }
    set scale [expr {$amplitude / [magnitude $voltage(ep)]}]
    dict set figures emitter_amplitude $amplitude
    dict set figures swing_mvppd [expr {4.0 * $amplitude * 1e3}]
    dict set figures ac [dict create \
        pair [expr {$scale * [magnitude $voltage(cp)]}] \
        cascode [expr {$scale * [magnitude [difference $voltage(lp) $voltage(cp)]]}] \
        follower [expr {$scale * [magnitude [difference $voltage(fcp) $voltage(ep)]]}] \
        follower_tail $amplitude]
    return $figures
}

proc gsizer::core::magnitude {value} {
    lassign $value re im
    expr {hypot($re, $im)}
}

proc gsizer::core::difference {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Peak VCE of every device at the supply, temperature and vctrl ends. The common tail rises
# by the emitter amplitude at twice the core rate, which the differential half circuit leaves out.
# The output stage swings by its full-switch current into its load and 50 ohm. The rest of the
# output path has no amplitude in this model, so its rows are DC only.
# Returns the tails' degeneration drops, one row a device and corner, and the lowest and highest
# level of every bench-fed tail node at the high supply.
proc gsizer::core::window {target design characterised index extrinsic} {
    variable vce_min
    variable tail_nodes
    set limit [dict get $target vce_max_v]
    lassign [dict get $target vcc_v] vcc_low - vcc_high
    lassign [dict get $target temp_c] temp_low - temp_high
    lassign [dict get $target vctrl_v] vctrl_low vctrl_high
    set counts [dict get $design counts]

    # operating points, swings and the tail nodes' peaks
    set corners {}
    set peaks {pair_tail 0.0 follower_tail 0.0}
    foreach temp [list $temp_low $temp_high] {
        foreach end {low high} vctrl [list $vctrl_low $vctrl_high] {
            set figures [loop $design $characterised $index $extrinsic $temp $end]
            if {![dict get $figures found]} {
                error "first cut: the core has no 180-degree point at $temp C, vctrl $vctrl V"
            }
            foreach vcc [list $vcc_low $vcc_high] {
                set node [operating_point $design $characterised $index $extrinsic $vcc $temp $end]
                set path [path_point $design $characterised $index $extrinsic $vcc $temp [dict get $node emitter]]
                set amplitude [dict get $figures emitter_amplitude]
                dict set peaks pair_tail [expr {max([dict get $peaks pair_tail], [dict get $node tail] + $amplitude)}]
                dict set peaks follower_tail [expr {max([dict get $peaks follower_tail], [dict get $node emitter] + $amplitude)}]
                lappend corners [list $vcc $temp $vctrl $node $path $figures]
            }
        }
    }
    set drops [degeneration $peaks $limit]

    set rows {}
    set levels {}
    foreach corner $corners {
        lassign $corner vcc temp vctrl node path figures
        set r [expr {[dict get $counts output_load] * [dict get $characterised temps $temp r_unit]}]
        set load $gsizer::firstcut::output_load
        set output_ac [expr {[dict get $design currents ioutput] / 2.0 * $r * $load / ($r + $load)}]
        set ac [dict merge [dict get $figures ac] [dict create bridge 0.0 ladder 0.0 gain 0.0 output $output_ac]]
        set tail_ac [dict get $figures emitter_amplitude]
        dict for {device level} [dict merge [vce $node $drops] [path_vce $path]] {
            switch -- $device {
                pair      { set low [expr {$level - [dict get $ac pair] - $tail_ac}]; set high [expr {$level + [dict get $ac pair]}] }
                pair_tail { set low $level; set high [expr {$level + $tail_ac}] }
                default   { set swing [dict get $ac $device]; set low [expr {$level - $swing}]; set high [expr {$level + $swing}] }
            }
            set ok [expr {$low >= $vce_min && $high <= $limit}]
            lappend rows [dict create device $device vcc $vcc temp $temp vctrl $vctrl \
                dc $level low $low high $high ok $ok]
        }
        if {$vcc == $vcc_high} {
            set nodes [dict merge $node $path]
            dict for {tail name} $tail_nodes {
                dict lappend levels $tail [dict get $nodes $name]
            }
        }
    }
    set tails [dict map {tail values} $levels {tail_range $values}]
    list $drops $rows $tails
}

# lowest and highest of a tail node's levels
proc gsizer::core::tail_range {values} {
    if {[llength $values] == 0} {
        error "first cut: a tail node has no levels"
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# The rows that leave the window, and the extremes over all rows
proc gsizer::core::window_summary {rows} {
    set worst_high [lindex $rows 0]
    set worst_low [lindex $rows 0]
    set failed {}
    foreach row $rows {
        if {[dict get $row high] > [dict get $worst_high high]} {
            set worst_high $row
        }
        if {[dict get $row low] < [dict get $worst_low low]} {
            set worst_low $row
        }
        if {![dict get $row ok]} {
            lappend failed $row
        }
    }
    dict create high $worst_high low $worst_low failed $failed
}
