source [file join [file dirname [file normalize [info script]]] common.tcl]

set default [gsizer::target::load [file join $::root targets sil_vco.tcl]]

# unit values from the kit's typical model parameters, as in the design notes
set units {r_unit 328.4 c_unit 24.6e-15 vt 0.025852 vbe_follower 0.876}

test firstcut-currents-1 {the default branches give the drawn core's currents} -body {
    set currents [gsizer::firstcut::currents $default]
    lmap key {itail ifollow ifollow_low ifollow_high} {format %.4g [dict get $currents $key]}
} -result {0.002 0.001 0.0007 0.001429}

test firstcut-currents-2 {branches just past the limit are infeasible} -body {
    set target [gsizer::target::load [file join $::root tests cases targets branches_past_limit.tcl]]
    catch {gsizer::firstcut::currents $target} message
    set message
} -result {infeasible target: the branches need 11.0 mA, over the 10.95 mA limit}

test firstcut-currents-3 {branches exactly at the limit are feasible} -body {
    set target [gsizer::target::load [file join $::root tests cases targets branches_at_limit.tcl]]
    dict get [gsizer::firstcut::currents $target] total_ma
} -result 11.0

test firstcut-currents-4 {a 40 GHz output from 5 mA is infeasible} -body {
    set target [gsizer::target::load [file join $::root tests cases targets output_40ghz_from_5ma.tcl]]
    catch {gsizer::firstcut::currents $target} message
    set message
} -result {infeasible target: the branches need 11.0 mA, over the 5 mA limit}

test firstcut-transistors-1 {a 2 mA tail takes four pair units a side, one cascode and one follower} -body {
    gsizer::firstcut::transistors {itail 2e-3 ifollow 1e-3 ifollow_high 1.43e-3}
} -result {pair 4 cascode 1 follower 1}

test firstcut-transistors-2 {a tail just past 2 mA takes a fifth pair unit, and a follower past 2.5 mA a second unit} -body {
    gsizer::firstcut::transistors {itail 2.01e-3 ifollow 1.8e-3 ifollow_high 2.51e-3}
} -result {pair 5 cascode 1 follower 2}

test firstcut-passives-1 {the hand equations give the drawn core} -body {
    set currents [gsizer::firstcut::currents $default]
    gsizer::firstcut::passives $default $currents $units
} -result {load 2 load_cap 2 base_res 3 base_cap 1 emitter_cap 6 collector_res 1 vcas_cap 8}

test firstcut-passives-2 {a load pole that needs under half a MIM unit is infeasible} -body {
    set target [dict replace $default fout_ghz {36 100}]
    set currents [gsizer::firstcut::currents $target]
    catch {gsizer::firstcut::passives $target $currents $units} message
    string match {infeasible target: the load capacitor needs *, under half a unit*} $message
} -result 1

test firstcut-whole-1 {half a unit rounds up to one, just under half fails} -body {
    list [gsizer::firstcut::whole_units 0.51 1.0 x] [catch {gsizer::firstcut::whole_units 0.49 1.0 x}]
} -result {1 1}

test firstcut-vcas-1 {the cascode bias splits the room and rounds to 0.1 V} -body {
    list [gsizer::firstcut::vcas 2.636 0.941 0.88] [gsizer::firstcut::vcas 2.636 0.941 0.80]
} -result {2.7 2.6}

cleanupTests
