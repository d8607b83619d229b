# First cut of the core and the output path: bias currents and unit counts from hand equations
namespace eval gsizer::firstcut {
    # full-switch current of one pair emitter (a quarter of the npn13G2's peak-fT current)
    variable peak_current 2.5e-3
    variable pair_current [expr {$peak_current / 4.0}]

    # tuning law: the core over each follower's current at vctrl 0, and that current over its
    # rise per volt, which the pair tail gives up
    variable follower_divisor 5.0
    variable slope_divisor 9.0
    variable tail_step 0.1e-3

    # Three equal poles need a loop gain of 8; we ask three times that of the pair alone.
    variable gain_aim 24.0

    # pole placement against the top core frequency
    variable load_pole 0.5
    variable base_pole 0.5
    variable emitter_pole 2.5

    # follower VCE at rest, cascode bias step, bypass reactances against their resistors
    variable follower_vce 1.25
    variable vcas_step 0.1
    variable bypass_ratio 5.0
    variable collector_bypass_ratio 2.5

    # output stage
    variable output_emitter_current 1e-3
    variable output_drop 1.65
    variable output_load 50.0
    variable swing_ratio 1.5

    # gain stage
    variable output_emitter 0.7
    variable dc_gain_max 1.7
    variable emitter_bypass_ratio 0.8

    # bridge current at most the follower's over bridge_clamp, each diode at rest a quarter of it
    variable bridge_clamp 4.0
    variable bridge_split 4.0
    variable ladder_ratio 7.0
    variable base_bias_ratio 4.4
    variable coupling_ratio 5.6

    # Two units a diode: the 40-sample mismatch run favoured two over one and four, because the
    # bridge's area mismatch acts through its capacitance as well as its VBE.
    variable bridge_units 2

    # bridge input coupling reactance at the lowest core frequency
    variable input_coupling_reactance 57.0

    # the ring's devices: cell, count and role of each
    variable roles {
        Q1 {npn13G2 pair {pair, p side}}
        Q2 {npn13G2 pair {pair, n side}}
        Q3 {npn13G2 cascode {cascode, p side}}
        Q4 {npn13G2 cascode {cascode, n side}}
        RL1 {rppd load {load, p side}}
        RL2 {rppd load {load, n side}}
        CL1 {cap_cmim load_cap {load capacitor, p side}}
        CL2 {cap_cmim load_cap {load capacitor, n side}}
        RF1 {rppd base_res {follower base resistor, p side}}
        RF2 {rppd base_res {follower base resistor, n side}}
        CF1 {cap_cmim base_cap {follower base capacitor, p side}}
        CF2 {cap_cmim base_cap {follower base capacitor, n side}}
        Q5 {npn13G2 follower {follower, p side}}
        Q6 {npn13G2 follower {follower, n side}}
        RC1 {rppd collector_res {follower collector resistor, p side}}
        RC2 {rppd collector_res {follower collector resistor, n side}}
        CC1 {cap_cmim collector_cap {follower collector bypass, p side}}
        CC2 {cap_cmim collector_cap {follower collector bypass, n side}}
        CB1 {cap_cmim emitter_cap {follower emitter capacitor, p side}}
        CB2 {cap_cmim emitter_cap {follower emitter capacitor, n side}}
        CV {cap_cmim vcas_cap {cascode bias bypass}}
        CX1 {cap_cmim input_coupling_cap {bridge input coupling, p side}}
        CX2 {cap_cmim input_coupling_cap {bridge input coupling, n side}}
        RX1 {rppd input_bias_res {bridge input bias, p side}}
        RX2 {rppd input_bias_res {bridge input bias, n side}}
        QB1 {npn13G2 bridge {bridge, top p}}
        QB2 {npn13G2 bridge {bridge, top n}}
        QB3 {npn13G2 bridge {bridge, bottom p}}
        QB4 {npn13G2 bridge {bridge, bottom n}}
        RT {rppd bridge_feed {bridge top feed}}
        RA1 {rppd ladder_res {ladder arm 1, top resistor}}
        QL1 {npn13G2 ladder {ladder arm 1, top diode}}
        QL2 {npn13G2 ladder {ladder arm 1, bottom diode}}
        RA2 {rppd ladder_res {ladder arm 1, bottom resistor}}
        RA3 {rppd ladder_res {ladder arm 2, top resistor}}
        QL3 {npn13G2 ladder {ladder arm 2, top diode}}
        QL4 {npn13G2 ladder {ladder arm 2, bottom diode}}
        RA4 {rppd ladder_res {ladder arm 2, bottom resistor}}
        CG1 {cap_cmim coupling_cap {gain stage coupling, p side}}
        CG2 {cap_cmim coupling_cap {gain stage coupling, n side}}
        RB1 {rppd gain_bias_res {gain stage base bias, p side}}
        RB2 {rppd gain_bias_res {gain stage base bias, n side}}
        QG1 {npn13G2 gain {gain stage, p side}}
        QG2 {npn13G2 gain {gain stage, n side}}
        RE {rppd gain_emitter_res {gain stage emitter degeneration}}
        CE {cap_cmim gain_emitter_cap {gain stage emitter bypass}}
        RG1 {rppd gain_load {gain stage load, p side}}
        RG2 {rppd gain_load {gain stage load, n side}}
        QO1 {npn13G2 output {output stage, p side}}
        QO2 {npn13G2 output {output stage, n side}}
        RO1 {rppd output_load {output load, p side}}
        RO2 {rppd output_load {output load, n side}}
    }

    # the window's devices as messages name them
    variable device_names {
        pair {Q1 Q2} cascode {Q3 Q4} follower {Q5 Q6}
        pair_tail {{pair tail device}} follower_tail {{follower tail devices}}
        bridge {QB1 QB2 QB3 QB4} ladder {QL1 QL2 QL3 QL4} gain {QG1 QG2} output {QO1 QO2}
    }
}

# Size step: the ring's tuning law, branch currents and transistor counts
proc gsizer::firstcut::ring_bias {target} {
    set currents [currents $target]
    set draw [lmap end {low high} {
        set tails [dict get $currents ends $end]
        expr {([dict get $tails itail] + 2.0 * [dict get $tails ifollow]) * 1e3}
    }]
    gsizer::util::say [format "first cut: pair tail %.2f %+.3f mA/V, followers %.2f %+.3f mA/V each, core %.2f to %.2f mA over vctrl; bridge %.2f mA, gain stage %.2f mA, output stage %.2f mA" \
        [expr {[dict get $currents itail0] * 1e3}] [expr {[dict get $currents itail1] * 1e3}] \
        [expr {[dict get $currents ifollow0] * 1e3}] [expr {[dict get $currents ifollow1] * 1e3}] \
        {*}$draw [expr {[dict get $currents ibridge] * 1e3}] [expr {[dict get $currents igain] * 1e3}] \
        [expr {[dict get $currents ioutput] * 1e3}]]
    dict create currents $currents counts [transistors $currents]
}

# Size step: the ring's passives, cascode bias and output path from the characterised units.
# Returns the design that the loop and window steps take, and the nominal operating point.
proc gsizer::firstcut::ring_devices {target bias kit} {
    variable swing_ratio
    set currents [dict get $bias currents]
    set counts [dict get $bias counts]
    foreach key {characterised index extrinsic} {
        set $key [dict get $kit $key]
    }
    set nominal [lindex [dict get $target temp_c] 1]
    set vcc [lindex [dict get $target vcc_v] 1]

    # output stage, which needs only the rppd unit
    foreach role {follower cascode bridge gain output} {
        set unit($role) [gsizer::core::unit $characterised $index $extrinsic $nominal $role]
    }
    set units [dict create \
        r_unit [dict get $characterised temps $nominal r_unit] \
        c_unit [dict get $characterised temps $nominal c_unit] \
        vt [gsizer::core::thermal_voltage $nominal] \
        vbe_follower [dict get $unit(follower) vbe] \
        vbe_output [dict get $unit(output) vbe] \
        vbe_bridge [dict get $unit(bridge) vbe] \
        gain $unit(gain)]
    set output [output_stage $target $currents $units]
    set counts [dict merge $counts [dict remove $output swing_mvppd aim_mvppd]]

    # core passives and cascode bias from the nominal temperature
    set counts [dict merge $counts [passives $target $currents $units]]
    set design [dict create currents $currents counts $counts vcasdrop 0.0]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    set cascode_bias [vcas [dict get $node load] [dict get $node tail] [dict get $unit(cascode) vbe]]
    dict set design vcasdrop [format %.2f [expr {$vcc - $cascode_bias}]]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    gsizer::util::say [format "first cut: pair %d units a side, cascode %d, follower %d, load %d rppd and %d MIM, follower base %d rppd and %d MIM, emitter %d MIM, collector %d rppd and %d MIM, vcas %.1f V with %d MIM" \
        [dict get $counts pair] [dict get $counts cascode] [dict get $counts follower] \
        [dict get $counts load] [dict get $counts load_cap] [dict get $counts base_res] \
        [dict get $counts base_cap] [dict get $counts emitter_cap] [dict get $counts collector_res] \
        [dict get $counts collector_cap] $cascode_bias [dict get $counts vcas_cap]]

    # gain stage, bridge and ladder
    set counts [dict merge $counts [gain_stage $target $currents $units]]
    dict set units v_ep [dict get $node emitter]
    set path [bridge $target $currents $units $counts]
    set counts [dict merge $counts [dict remove $path gain_input_c]]
    dict set design counts $counts
    gsizer::util::say [format "first cut: bridge %d unit diodes, top feed %d rppd from %.3f V at the follower emitters; ladder arms %d rppd; gain stage bias %d rppd, coupling %d MIM against %.1f fF; gain stage loads %d rppd, degeneration %d rppd, bypass %d MIM; output stage %d units a side, loads %d rppd, %.0f mVppd fully switched against %.0f" \
        [expr {4 * [dict get $counts bridge]}] [dict get $counts bridge_feed] [dict get $node emitter] \
        [dict get $counts ladder_res] [dict get $counts gain_bias_res] [dict get $counts coupling_cap] \
        [expr {[dict get $path gain_input_c] * 1e15}] [dict get $counts gain_load] \
        [dict get $counts gain_emitter_res] [dict get $counts gain_emitter_cap] [dict get $counts output] \
        [dict get $counts output_load] [dict get $output swing_mvppd] [dict get $output aim_mvppd]]
    if {[dict get $output swing_mvppd] < [dict get $output aim_mvppd]} {
        gsizer::util::say [format "first cut: warning: the output stage swings %.1f mVppd fully switched, under the sizer's aim of %.1f mVppd (%g times swing_mvppd)" \
            [dict get $output swing_mvppd] [dict get $output aim_mvppd] $swing_ratio]
    }

    dict create design $design node $node swing_switched_mvppd [dict get $output swing_mvppd]
}

# one window row's devices and corner, in words
proc gsizer::firstcut::describe {row} {
    variable device_names
    format "%s at %g V, %g C, vctrl %g V" [join [dict get $device_names [dict get $row device]] ", "] \
        [dict get $row vcc] [dict get $row temp] [dict get $row vctrl]
}

proc gsizer::firstcut::currents {target} {
    variable follower_divisor
    variable slope_divisor
    variable tail_step
    variable bridge_clamp

    set branches [dict get $target branch_ma]
    set total [gsizer::target::branch_total $target]
    foreach name {core bridge gain output} {
        set $name [expr {[dict get $branches $name] * 1e-3}]
    }

    # tuning law
    lassign [dict get $target vctrl_v] vctrl_low vctrl_high
    set ifollow0 [expr {$core / $follower_divisor}]
    set ifollow1 [expr {$ifollow0 / $slope_divisor}]
    set itail1 [expr {-$ifollow1}]
    set itail0 [expr {floor(($core - 2.0 * $ifollow0 - $ifollow1 * $vctrl_high) / $tail_step + 1e-9) * $tail_step}]
    set currents [dict create itail0 $itail0 itail1 $itail1 ifollow0 $ifollow0 ifollow1 $ifollow1]
    set middle [expr {($vctrl_low + $vctrl_high) / 2.0}]
    dict for {end vctrl} [dict create low $vctrl_low nominal $middle high $vctrl_high] {
        dict set currents ends $end [tails $currents $vctrl]
    }
    core_draw $currents $core

    # The bridge clamps the core's swing with its own current.
    if {$bridge > $ifollow0 / $bridge_clamp * (1 + 1e-9)} {
        error [format "infeasible target: the bridge takes %.3f mA, over %.4g mA (the follower's %.3f mA over %g)" \
            [expr {$bridge * 1e3}] [expr {$ifollow0 / $bridge_clamp * 1e3}] [expr {$ifollow0 * 1e3}] $bridge_clamp]
    }

    dict merge $currents [dict create \
        total_ma $total \
        itail [dict get $currents ends nominal itail] \
        ifollow [dict get $currents ends nominal ifollow] \
        ibridge $bridge igain $gain ioutput $output]
}

# pair tail and each follower's current at one control voltage
proc gsizer::firstcut::tails {currents vctrl} {
    dict create \
        vctrl $vctrl \
        itail [expr {[dict get $currents itail0] + [dict get $currents itail1] * $vctrl}] \
        ifollow [expr {[dict get $currents ifollow0] + [dict get $currents ifollow1] * $vctrl}]
}

# The core's own draw at every vctrl end must stay within its branch.
proc gsizer::firstcut::core_draw {currents core} {
    set most 0.0
    dict for {end tails} [dict get $currents ends] {
        set draw [expr {[dict get $tails itail] + 2.0 * [dict get $tails ifollow]}]
        if {$draw > $most} {
            set most $draw
            set worst [dict get $tails vctrl]
        }
    }
    if {$most > $core * (1 + 1e-9)} {
        error [format "infeasible target: the core draws %.4f mA at vctrl %g V, over its %g mA branch" \
            [expr {$most * 1e3}] $worst [expr {$core * 1e3}]]
    }
    return $most
}

proc gsizer::firstcut::transistors {currents} {
    variable pair_current
    variable peak_current
    variable output_emitter_current
    variable bridge_units
    set itail [tcl::mathfunc::max {*}[lmap {end tails} [dict get $currents ends] {dict get $tails itail}]]
    set ifollow [tcl::mathfunc::max {*}[lmap {end tails} [dict get $currents ends] {dict get $tails ifollow}]]
    dict create \
        pair [whole_up [expr {$itail / $pair_current}]] \
        cascode [whole_up [expr {$itail / $peak_current}]] \
        follower [whole_up [expr {$ifollow / $peak_current}]] \
        bridge $bridge_units ladder 1 gain 1 \
        output [whole_up [expr {[dict get $currents ioutput] / 2.0 / $output_emitter_current}]]
}

proc gsizer::firstcut::whole_up {value} {
    expr {int(ceil($value - 1e-9))}
}

# units: r_unit, c_unit, vt at the nominal temperature, and vbe of the follower at its current
proc gsizer::firstcut::passives {target currents units} {
    variable gain_aim
    variable load_pole
    variable base_pole
    variable emitter_pole
    variable follower_vce
    variable bypass_ratio
    variable collector_bypass_ratio

    set r [dict get $units r_unit]
    set c [dict get $units c_unit]
    set vt [dict get $units vt]
    set pi [expr {acos(-1)}]
    lassign [dict get $target fout_ghz] low high
    set core_high [expr {$high * 0.5e9}]
    set core_low [expr {$low * 0.5e9}]

    # Every core rule takes the currents at the middle of the vctrl range.
    set itail [dict get $currents itail]
    set ifollow [dict get $currents ifollow]

    # load from the gain aim, its capacitor from the load pole
    set load [whole_up [expr {$gain_aim * $vt / ($itail / 2.0) / $r}]]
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
    set collector_res [expr {max(1, [whole_up [expr {$drop / ($ifollow * $r)}]])}]

    # bypasses against the lowest core frequency
    set collector_c [expr {$collector_bypass_ratio / (2 * $pi * $core_low * $collector_res * $r)}]
    set collector_cap [whole_up [expr {$collector_c / $c}]]
    set bypass_c [expr {$bypass_ratio / (2 * $pi * $core_low * $load * $r)}]
    set vcas_cap [whole_up [expr {$bypass_c / $c}]]

    dict create load $load load_cap $load_cap base_res $base_res base_cap 1 \
        emitter_cap $emitter_cap collector_res $collector_res collector_cap $collector_cap \
        vcas_cap $vcas_cap
}

# Output stage: each side's collector resistor drops output_drop at half the tail. A fully
# switched stage into 50 ohm a side must reach the target's swing, and we aim for swing_ratio
# times that. Falling short of the aim is left to the caller to report.
proc gsizer::firstcut::output_stage {target currents units} {
    variable output_drop
    variable output_load
    variable swing_ratio
    set r [dict get $units r_unit]
    set ioutput [dict get $currents ioutput]

    set load [expr {int(floor($output_drop / ($ioutput / 2.0 * $r) + 1e-9))}]
    if {$load < 1} {
        error [format "infeasible target: the output stage's %.2f V drop is under one rppd segment at %.2f mA a side" \
            $output_drop [expr {$ioutput / 2.0 * 1e3}]]
    }
    set resistance [expr {$load * $r}]
    set swing [expr {2.0 * $ioutput * $resistance * $output_load / ($resistance + $output_load) * 1e3}]
    set row [dict get $target swing_mvppd]
    if {$swing < $row} {
        error [format "infeasible target: the output stage swings %.1f mVppd fully switched, under the target's swing_mvppd of %g" $swing $row]
    }
    set aim [expr {$swing_ratio * $row}]
    dict create output_load $load swing_mvppd $swing aim_mvppd $aim
}

# Gain stage: vbe_output is the output stage's vbe at its own current.
proc gsizer::firstcut::gain_stage {target currents units} {
    variable output_emitter
    variable dc_gain_max
    variable emitter_bypass_ratio
    set r [dict get $units r_unit]
    set c [dict get $units c_unit]
    set side [expr {[dict get $currents igain] / 2.0}]
    set vcc [lindex [dict get $target vcc_v] 1]
    set pi [expr {acos(-1)}]

    # loads set the gain stage's collectors, and so the output stage's emitters
    set room [expr {$vcc - $output_emitter - [dict get $units vbe_output]}]
    set load [expr {int(round($room / ($side * $r)))}]
    if {$load < 1} {
        error [format "infeasible target: the gain stage's loads need %.2f V, under half a segment" $room]
    }
    set degeneration [whole_up [expr {2.0 * $load / $dc_gain_max}]]

    # The bypass reactance is held to 0.8 re at the lowest doubled frequency. Each emitter sees
    # half of it, in quadrature with re, so the gain there falls by under 1 dB.
    set re [expr {[dict get $units vt] / $side}]
    set fout_low [expr {[lindex [dict get $target fout_ghz] 0] * 1e9}]
    set bypass_c [expr {1.0 / (2 * $pi * $fout_low * $emitter_bypass_ratio * $re)}]
    set bypass [whole_up [expr {$bypass_c / $c}]]

    dict create gain_load $load gain_emitter_res $degeneration gain_emitter_cap $bypass
}

# Bridge and ladder: v_ep is the follower emitter at rest, vbe_bridge a unit's vbe at a quarter
# of the bridge current, and gain the gain stage's characterised unit.
proc gsizer::firstcut::bridge {target currents units counts} {
    variable bridge_split
    variable ladder_ratio
    variable base_bias_ratio
    variable coupling_ratio
    variable input_coupling_reactance
    set r [dict get $units r_unit]
    set c [dict get $units c_unit]
    set ibridge [dict get $currents ibridge]
    set pi [expr {acos(-1)}]
    set vcc [lindex [dict get $target vcc_v] 1]

    # top feed holds bt one diode above the follower emitters
    set drop [expr {$vcc - [dict get $units v_ep] - [dict get $units vbe_bridge]}]
    set feed [expr {int(round($drop / ($ibridge * $r)))}]
    if {$feed < 1} {
        error [format "infeasible target: the bridge feed has %.2f V, under half a segment at %.3f mA" $drop [expr {$ibridge * 1e3}]]
    }

    # ladder arms and base bias against a diode's resistance at a quarter of the bridge current
    set diode [expr {[dict get $units vt] / ($ibridge / $bridge_split)}]
    set arm [whole_up [expr {$ladder_ratio * $diode / $r}]]
    set base [expr {max(1, int(round($base_bias_ratio * $diode / $r)))}]

    # The bridge inputs are AC-coupled from the follower emitters and biased from the ladder's
    # midpoint through the same resistance as the gain stage's bases. Each input then centres
    # itself on the bridge's own threshold, so the core's offset never reaches the rectifier.
    set core_low [expr {[lindex [dict get $target fout_ghz] 0] * 0.5e9}]
    set input_c [expr {1.0 / (2 * $pi * $core_low * $input_coupling_reactance)}]
    set input_coupling [expr {max(1, int(round($input_c / $c)))}]

    # CG and the gain device's input capacitance divide the bridge tone. The input takes the
    # Miller gain of the bypassed stage at low frequency, an upper bound at the doubled rate.
    set unit [dict get $units gain]
    set gain [expr {[dict get $unit gm] * [dict get $counts gain_load] * $r}]
    set cbe [expr {[dict get $unit cbe] + [dict get $unit cbex] + [dict get $unit cbeo]}]
    set cbc [expr {[dict get $unit cbc] + [dict get $unit cbcx] + [dict get $unit cbep] + [dict get $unit cbco]}]
    set input [expr {$cbe + $cbc * (1.0 + $gain)}]
    set coupling [whole_up [expr {$coupling_ratio * $input / $c}]]

    dict create bridge_feed $feed ladder_res $arm gain_bias_res $base coupling_cap $coupling \
        gain_input_c $input input_coupling_cap $input_coupling input_bias_res $base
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
