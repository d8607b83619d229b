source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $::root tests cases targets]
set default [gsizer::target::load [file join $::root targets sil_vco_ring.tcl]]

proc case {name} {
    gsizer::target::load [file join $::cases $name.tcl]
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc milli {currents keys} {
    lmap key $keys {format %.4g [expr {[dict get $currents $key] * 1e3}]}
}

# one rule constant changed for the length of a script
proc retuned {name value script} {
    set saved [set gsizer::firstcut::$name]
    set gsizer::firstcut::$name $value
    set code [catch {uplevel 1 $script} result]
    set gsizer::firstcut::$name $saved
    return -code $code $result
}

proc constant {name} {
    set gsizer::firstcut::$name
}

proc branch {target name value} {
    dict replace $target branch_ma [dict replace [dict get $target branch_ma] $name $value]
}

# unit values from the kit's typical models at 27 C
set units {
    r_unit 327.04 c_unit 24.64e-15 vt 0.025865 vbe_follower 0.874 vbe_output 0.8665
    vbe_bridge 0.7513 v_ep 1.636
    gain {gm 0.02994 cbe 9.113e-15 cbex 0 cbeo 2.07e-16 cbc 4.05e-16 cbcx 0 cbep 9.26e-16 cbco 5.9e-16}
}

# currents

test firstcut-currents-1 {the default branches give the tuning law and the branch currents} -body {
    milli [gsizer::firstcut::currents $default] {itail0 itail1 ifollow0 ifollow1 itail ifollow ibridge igain ioutput}
} -result {2.5 -0.1 0.9 0.1 2.44 0.96 0.14 2 3.3}

test firstcut-currents-2 {branches just past the limit are infeasible} -body {
    failure {gsizer::firstcut::currents [case branches_past_limit]}
} -result {infeasible target: the branches need 11.0 mA, over the 10.95 mA limit}

test firstcut-currents-3 {branches exactly at the limit are feasible} -body {
    dict get [gsizer::firstcut::currents [case branches_at_limit]] total_ma
} -result 11.0

test firstcut-currents-4 {a 40 GHz output from 5 mA is infeasible} -body {
    failure {gsizer::firstcut::currents [case output_40ghz_from_5ma]}
} -result {infeasible target: the branches need 11.0 mA, over the 5 mA limit}

test firstcut-currents-5 {a branch that is missing or not a number fails} -body {
    list [failure {gsizer::firstcut::currents [dict replace $default branch_ma {core 4.5 bridge 0.1 gain 2.1 bias 1.0}]}] \
        [string match {*branch_ma must be numeric, not 'two'} [failure {case garbled_branch}]]
} -result {{key "output" not known in dictionary} 1}

test firstcut-law-1 {the law follows its constants: followers a share of the core, the pair gives back their slope and rounds down} -body {
    set core 4.5e-3
    set currents [gsizer::firstcut::currents $default]
    set ifollow0 [expr {$core / [constant follower_divisor]}]
    set ifollow1 [expr {$ifollow0 / [constant slope_divisor]}]
    set step [constant tail_step]
    set itail0 [dict get $currents itail0]
    set room [expr {$core - 2.0 * $ifollow0 - $ifollow1 * 1.2}]
    list [expr {abs([dict get $currents ifollow0] - $ifollow0) < 1e-12}] \
        [expr {abs([dict get $currents ifollow1] - $ifollow1) < 1e-12}] \
        [expr {[dict get $currents itail1] == -[dict get $currents ifollow1]}] \
        [expr {abs($itail0 / $step - round($itail0 / $step)) < 1e-6}] \
        [expr {$itail0 <= $room + 1e-12}] [expr {$itail0 + $step > $room + 1e-12}]
} -result {1 1 1 1 1 1}

test firstcut-law-2 {a retuned follower divisor moves the law} -body {
    retuned follower_divisor 4.0 {
        milli [gsizer::firstcut::currents $default] {ifollow0 ifollow1 itail0}
    }
} -result {1.125 0.125 2.1}

test firstcut-law-3 {the middle of the vctrl range gives the open-loop bench's currents} -body {
    set currents [gsizer::firstcut::currents [dict replace $default vctrl_v {0.4 1.2}]]
    milli [dict get $currents ends nominal] {itail ifollow}
} -result {2.42 0.98}

# core draw at the vctrl ends

# Rounding the pair tail down keeps every rising law within its branch, so only a falling one
# (here a negative slope divisor) can still reach the check through currents.
test firstcut-core-1 {a falling law that draws past its branch at vctrl 0 V is infeasible} -body {
    retuned slope_divisor -9.0 {
        failure {gsizer::firstcut::currents $default}
    }
} -result {infeasible target: the core draws 4.6000 mA at vctrl 0 V, over its 4.5 mA branch}

test firstcut-core-2 {a pair tail that rounds down keeps the core within its branch} -body {
    set currents [gsizer::firstcut::currents [branch $default core 4.65]]
    milli $currents itail0
} -result 2.6

test firstcut-core-3 {the greater draw of the two vctrl ends is checked, in either order} -body {
    set rising {ends {low {vctrl 0 itail 2.0e-3 ifollow 1.0e-3} high {vctrl 1.2 itail 2.6e-3 ifollow 1.0e-3}}}
    set falling {ends {low {vctrl 0 itail 2.6e-3 ifollow 1.0e-3} high {vctrl 1.2 itail 2.0e-3 ifollow 1.0e-3}}}
    list [failure {gsizer::firstcut::core_draw $rising 4.55e-3}] [failure {gsizer::firstcut::core_draw $falling 4.55e-3}] \
        [format %.4g [gsizer::firstcut::core_draw $rising 4.6e-3]]
} -result {{infeasible target: the core draws 4.6000 mA at vctrl 1.2 V, over its 4.55 mA branch} {infeasible target: the core draws 4.6000 mA at vctrl 0 V, over its 4.55 mA branch} 0.0046}

test firstcut-core-4 {a core whose draw lands exactly on its branch keeps the whole step, and 10 uA less drops it} -body {
    set at [gsizer::firstcut::currents [case core_at_branch]]
    set under [gsizer::firstcut::currents [branch [case core_at_branch] core 7.49]]
    lmap currents [list $at $under] {
        set tails [dict get $currents ends high]
        list [milli $currents itail0] [format %.4f [expr {([dict get $tails itail] + 2.0 * [dict get $tails ifollow]) * 1e3}]]
    }
} -result {{4.3 7.5000} {4.2 7.3957}}

test firstcut-core-5 {no core from 1 to 10 mA draws past its branch at either vctrl end} -body {
    set target [branch [dict replace $default current_limit_ma 20] bridge 0.05]
    set over {}
    for {set step 100} {$step <= 1000} {incr step} {
        set core [expr {$step / 100.0}]
        set currents [gsizer::firstcut::currents [branch $target core $core]]
        dict for {end tails} [dict get $currents ends] {
            if {[dict get $tails itail] + 2.0 * [dict get $tails ifollow] > $core * 1e-3 * (1 + 1e-9)} {
                lappend over $core
            }
        }
    }
    return $over
} -result {}

# bridge current

test firstcut-bridge-1 {a bridge just past a quarter of the follower is infeasible} -body {
    failure {gsizer::firstcut::currents [case bridge_past_follower]}
} -result {infeasible target: the bridge takes 0.226 mA, over 0.225 mA (the follower's 0.900 mA over 4)}

test firstcut-bridge-2 {a bridge of exactly a quarter of the follower is feasible} -body {
    milli [gsizer::firstcut::currents [branch $default bridge 0.225]] ibridge
} -result 0.225

test firstcut-clamp-1 {a retuned clamp moves the bridge limit} -body {
    retuned bridge_clamp 2.0 {
        milli [gsizer::firstcut::currents [case bridge_past_follower]] ibridge
    }
} -result 0.226

# transistors

test firstcut-transistors-1 {the default currents take four pair units a side, two a bridge diode, one of each other device and two output units} -body {
    gsizer::firstcut::transistors [gsizer::firstcut::currents $default]
} -result {pair 4 cascode 1 follower 1 bridge 2 ladder 1 gain 1 output 2}

test firstcut-transistors-2 {the largest current over the vctrl ends sizes the core, in either order, and a unit just past adds one} -body {
    set one {ioutput 4.0e-3 ends {low {itail 2.51e-3 ifollow 1.0e-3} high {itail 2.0e-3 ifollow 2.51e-3}}}
    set two {ioutput 4.01e-3 ends {low {itail 2.0e-3 ifollow 2.51e-3} high {itail 2.51e-3 ifollow 1.0e-3}}}
    lmap currents [list $one $two] {
        dict filter [gsizer::firstcut::transistors $currents] key pair cascode follower output
    }
} -result {{pair 5 cascode 2 follower 2 output 2} {pair 5 cascode 2 follower 2 output 3}}

test firstcut-transistors-3 {currents without the vctrl ends fail} -body {
    catch {gsizer::firstcut::transistors {itail 2e-3 ifollow 1e-3 ioutput 3.3e-3}}
} -result 1

test firstcut-transistors-4 {a retuned bridge_units sets the bridge count and nothing else} -body {
    set currents [gsizer::firstcut::currents $default]
    set counts [gsizer::firstcut::transistors $currents]
    lmap count {1 3} {
        retuned bridge_units $count {
            set retuned [gsizer::firstcut::transistors $currents]
            list [dict get $retuned bridge] [expr {[dict remove $retuned bridge] eq [dict remove $counts bridge]}]
        }
    }
} -result {{1 1} {3 1}}

# core passives

test firstcut-passives-1 {the hand equations give the drawn core} -body {
    gsizer::firstcut::passives $default [gsizer::firstcut::currents $default] $units
} -result {load 2 load_cap 2 base_res 4 base_cap 1 emitter_cap 10 collector_res 2 collector_cap 4 vcas_cap 8}

test firstcut-passives-2 {a load pole that needs under half a MIM unit is infeasible} -body {
    set target [dict replace $default fout_ghz {36 100}]
    string match {infeasible target: the load capacitor needs *, under half a unit*} \
        [failure {gsizer::firstcut::passives $target [gsizer::firstcut::currents $target] $units}]
} -result 1

test firstcut-passives-3 {the collector bypass is the fewest units whose reactance at the lowest core frequency is at most RC over its ratio} -body {
    set pi [expr {acos(-1)}]
    set counts [gsizer::firstcut::passives $default [gsizer::firstcut::currents $default] $units]
    set limit [expr {[dict get $counts collector_res] * 327.04 / [constant collector_bypass_ratio]}]
    lmap count [list [dict get $counts collector_cap] [expr {[dict get $counts collector_cap] - 1}]] {
        expr {1.0 / (2 * $pi * 7e9 * $count * 24.64e-15) <= $limit}
    }
} -result {1 0}

test firstcut-passives-4 {a retuned collector bypass ratio moves the count} -body {
    retuned collector_bypass_ratio 5.0 {
        dict get [gsizer::firstcut::passives $default [gsizer::firstcut::currents $default] $units] collector_cap
    }
} -result 8

# output stage

test firstcut-output-1 {the default output stage: three segments a side, 314 mVppd fully switched against a 300 mVppd aim} -body {
    set output [gsizer::firstcut::output_stage $default [gsizer::firstcut::currents $default] $units]
    list [dict get $output output_load] [format %.1f [dict get $output swing_mvppd]] [format %.1f [dict get $output aim_mvppd]]
} -result {3 314.0 300.0}

test firstcut-output-2 {a swing aim just past the output stage's reach is no refusal, so the caller can warn} -body {
    set past [case swing_past_output]
    set output [gsizer::firstcut::output_stage $past [gsizer::firstcut::currents $past] $units]
    list [dict get $output output_load] [format %.1f [dict get $output swing_mvppd]] [format %.1f [dict get $output aim_mvppd]]
} -result {3 314.0 315.0}

test firstcut-output-5 {a swing_mvppd row just past the fully switched swing is refused, and just under it is not} -body {
    set past [case swing_past_row]
    set under [dict replace $past swing_mvppd 313]
    list [failure {gsizer::firstcut::output_stage $past [gsizer::firstcut::currents $past] $units}] \
        [dict get [gsizer::firstcut::output_stage $under [gsizer::firstcut::currents $under] $units] output_load]
} -result {{infeasible target: the output stage swings 314.0 mVppd fully switched, under the target's swing_mvppd of 315} 3}

test firstcut-output-3 {the output load is the most segments whose drop at half the tail stays within output_drop} -body {
    set currents [gsizer::firstcut::currents $default]
    set count [dict get [gsizer::firstcut::output_stage $default $currents $units] output_load]
    set drop [constant output_drop]
    lmap segments [list $count [expr {$count + 1}]] {
        expr {$segments * 327.04 * 3.3e-3 / 2.0 <= $drop}
    }
} -result {1 0}

test firstcut-output-4 {a drop under one segment fails} -body {
    retuned output_drop 0.5 {
        failure {gsizer::firstcut::output_stage $default [gsizer::firstcut::currents $default] $units}
    }
} -result {infeasible target: the output stage's 0.50 V drop is under one rppd segment at 1.65 mA a side}

# ring steps

test firstcut-ring-1 {the ring's bias step prints its currents and returns them with the counts} -body {
    set bias [gsizer::firstcut::ring_bias $default]
    list [milli [dict get $bias currents] {itail ifollow}] [dict get $bias counts]
} -output "first cut: pair tail 2.50 -0.100 mA/V, followers 0.90 +0.100 mA/V each, core 4.30 to 4.42 mA over vctrl; bridge 0.14 mA, gain stage 2.00 mA, output stage 3.30 mA\n" \
  -result {{2.44 0.96} {pair 4 cascode 1 follower 1 bridge 2 ladder 1 gain 1 output 2}}

test firstcut-roles-1 {every device of the ring takes a count of the first cut} -body {
    set counts {pair cascode follower bridge ladder gain output load load_cap base_res base_cap emitter_cap
        collector_res collector_cap vcas_cap input_coupling_cap input_bias_res bridge_feed ladder_res
        coupling_cap gain_bias_res gain_emitter_res gain_emitter_cap gain_load output_load}
    set missing {}
    dict for {name role} $gsizer::firstcut::roles {
        if {[lindex $role 1] ni $counts} { lappend missing $name }
    }
    list [dict size $gsizer::firstcut::roles] $missing
} -result {52 {}}

test firstcut-describe-1 {a window row names its devices and corner} -body {
    gsizer::firstcut::describe {device follower_tail vcc 3.465 temp 85 vctrl 1.2}
} -result {follower tail devices at 3.465 V, 85 C, vctrl 1.2 V}

# gain stage

test firstcut-gain-1 {the default gain stage} -body {
    gsizer::firstcut::gain_stage $default [gsizer::firstcut::currents $default] $units
} -result {gain_load 5 gain_emitter_res 6 gain_emitter_cap 23}

test firstcut-gain-2 {the gain stage follows its rules: loads to the output emitters, DC gain, bypass against re} -body {
    set pi [expr {acos(-1)}]
    set counts [gsizer::firstcut::gain_stage $default [gsizer::firstcut::currents $default] $units]
    dict with counts {}
    set side [expr {[dict get $default branch_ma gain] * 1e-3 / 2.0}]
    set room [expr {3.3 - [constant output_emitter] - 0.8665}]
    set re [expr {0.025865 / $side}]
    set limit [expr {[constant emitter_bypass_ratio] * $re}]
    list [expr {abs($gain_load * 327.04 * $side - $room) <= 327.04 * $side / 2.0}] \
        [expr {2.0 * $gain_load / $gain_emitter_res <= [constant dc_gain_max]}] \
        [expr {2.0 * $gain_load / ($gain_emitter_res - 1) <= [constant dc_gain_max]}] \
        [expr {1.0 / (2 * $pi * 14e9 * $gain_emitter_cap * 24.64e-15) <= $limit}] \
        [expr {1.0 / (2 * $pi * 14e9 * ($gain_emitter_cap - 1) * 24.64e-15) <= $limit}]
} -result {1 1 0 1 0}

test firstcut-gain-3 {a retuned DC gain limit moves the degeneration} -body {
    retuned dc_gain_max 2.0 {
        dict get [gsizer::firstcut::gain_stage $default [gsizer::firstcut::currents $default] $units] gain_emitter_res
    }
} -result 5

test firstcut-gain-4 {units without the output stage's vbe fail} -body {
    catch {gsizer::firstcut::gain_stage $default [gsizer::firstcut::currents $default] [dict remove $units vbe_output]}
} -result 1

# bridge and ladder

proc bridge_counts {target {units {}}} {
    if {$units eq ""} {
        set units $::units
    }
    set currents [gsizer::firstcut::currents $target]
    set counts [gsizer::firstcut::gain_stage $target $currents $units]
    dict merge $counts [gsizer::firstcut::bridge $target $currents $units $counts]
}

test firstcut-bridge-3 {the default bridge and ladder} -body {
    dict filter [bridge_counts $default] key bridge_feed ladder_res gain_bias_res coupling_cap input_coupling_cap input_bias_res
} -result {bridge_feed 20 ladder_res 16 gain_bias_res 10 coupling_cap 24 input_coupling_cap 16 input_bias_res 10}

test firstcut-bridge-4 {the top feed holds bt one diode above the follower emitters, to half a segment} -body {
    set feed [dict get [bridge_counts $default] bridge_feed]
    set ibridge [expr {[dict get $default branch_ma bridge] * 1e-3}]
    expr {abs($feed * 327.04 * $ibridge - (3.3 - 1.636 - 0.7513)) <= 327.04 * $ibridge / 2.0}
} -result 1

test firstcut-bridge-5 {the ladder arms are the fewest segments of ladder_ratio diode resistances, and the base bias the nearest to its ratio} -body {
    set counts [bridge_counts $default]
    set diode [expr {0.025865 / ([dict get $default branch_ma bridge] * 1e-3 / [constant bridge_split])}]
    set arm [dict get $counts ladder_res]
    set base [dict get $counts gain_bias_res]
    list [expr {$arm * 327.04 >= [constant ladder_ratio] * $diode}] \
        [expr {($arm - 1) * 327.04 >= [constant ladder_ratio] * $diode}] \
        [expr {abs($base * 327.04 - [constant base_bias_ratio] * $diode) <= 327.04 / 2.0}]
} -result {1 0 1}

test firstcut-bridge-6 {the coupling is the fewest units of at least coupling_ratio input capacitances} -body {
    set counts [bridge_counts $default]
    set input [dict get $counts gain_input_c]
    set coupling [dict get $counts coupling_cap]
    list [format %.1f [expr {$input * 1e15}]] \
        [expr {$coupling * 24.64e-15 >= [constant coupling_ratio] * $input}] \
        [expr {($coupling - 1) * 24.64e-15 >= [constant coupling_ratio] * $input}]
} -result {105.3 1 0}

test firstcut-bridge-7 {a retuned ladder ratio moves the arms} -body {
    retuned ladder_ratio 5.0 {
        dict get [bridge_counts $default] ladder_res
    }
} -result 12

test firstcut-bridge-8 {units without the gain device, or with a garbled one, fail} -body {
    list [catch {bridge_counts $default [dict remove $units gain]}] \
        [catch {bridge_counts $default [dict replace $units gain [dict replace [dict get $units gain] cbe x]]}]
} -result {1 1}

test firstcut-input-1 {the input coupling is the nearest whole units to its reactance at the lowest core frequency} -body {
    set pi [expr {acos(-1)}]
    set count [dict get [bridge_counts $default] input_coupling_cap]
    set wanted [expr {1.0 / (2 * $pi * 7e9 * [constant input_coupling_reactance])}]
    list $count [expr {abs($count * 24.64e-15 - $wanted) <= 24.64e-15 / 2.0}]
} -result {16 1}

test firstcut-input-2 {a retuned coupling reactance moves the count, and under half a unit still takes one} -body {
    lmap reactance {28.5 114.0 600.0 1800.0 1900.0} {
        retuned input_coupling_reactance $reactance {
            dict get [bridge_counts $default] input_coupling_cap
        }
    }
} -result {32 8 2 1 1}

test firstcut-input-3 {the input bias always takes the gain stage base bias count} -body {
    lmap ratio {4.4 2.2 8.8} {
        retuned base_bias_ratio $ratio {
            dict filter [bridge_counts $default] key gain_bias_res input_bias_res
        }
    }
} -result {{gain_bias_res 10 input_bias_res 10} {gain_bias_res 5 input_bias_res 5} {gain_bias_res 20 input_bias_res 20}}

test firstcut-input-4 {units with a missing or garbled MIM unit fail} -body {
    list [catch {bridge_counts $default [dict remove $units c_unit]}] \
        [catch {bridge_counts $default [dict replace $units c_unit x]}]
} -result {1 1}

# helpers

test firstcut-whole-1 {half a unit rounds up to one, just under half fails} -body {
    list [gsizer::firstcut::whole_units 0.51 1.0 x] [catch {gsizer::firstcut::whole_units 0.49 1.0 x}]
} -result {1 1}

test firstcut-vcas-1 {the cascode bias splits the room and rounds to 0.1 V} -body {
    list [gsizer::firstcut::vcas 2.636 0.941 0.88] [gsizer::firstcut::vcas 2.636 0.941 0.80]
} -result {2.7 2.6}

cleanupTests
