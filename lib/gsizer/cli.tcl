# gradient-sizer commands
package require cmdline

namespace eval gsizer::cli {
    variable commands {
        size  "first cut and lock analysis of a target, written to a sizes file"
        views "netlists and benches from a sizes file, with no simulation"
        start "each transient's start of sign-off's runs, on re-orderings of their netlists"
        figures "named figures of sign-off's run logs, every one required at every point"
        help  "this list"
    }
    variable options {
        size {
            {target.arg targets/sil_vco.tcl "target file"}
            {sizes.arg sizes/sil_vco.tcl "sizes file to write"}
            {runs.arg build/runs/size "folder for the sizer's own ngspice runs"}
            {corner.arg tt "process corner of the characterisation"}
            {require-lock "exit non-zero unless the lock margin is known and at least 1"}
        }
        views {
            {sizes.arg sizes/sil_vco.tcl "sizes file to read"}
            {out.arg build/views "folder for the netlists and benches"}
        }
        figures {
            {runs.arg "" "folder of one bench's runs in sign-off's spec folder"}
            {points.arg "" "run folders under it, one a corner or point"}
            {names.arg "" "figures that each run log must hold"}
        }
        start {
            {runs.arg "" "sign-off's run folders, each with run.sp and cells.spice"}
            {orders.arg 5 "re-orderings of each netlist"}
            {seed.arg 20261223 "seed of the re-orderings"}
            {stop.arg 2n "where each transient stops"}
            {jobs.arg 1 "ngspice runs at a time"}
            {out.arg build/start "folder for the start runs"}
        }
    }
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
    variable device_names {
        pair {Q1 Q2} cascode {Q3 Q4} follower {Q5 Q6}
        pair_tail {{pair tail device}} follower_tail {{follower tail devices}}
        bridge {QB1 QB2 QB3 QB4} ladder {QL1 QL2 QL3 QL4} gain {QG1 QG2} output {QO1 QO2}
    }
}

proc gsizer::cli::main {arguments} {
    set command [lindex $arguments 0]
    if {[catch {run $command [lrange $arguments 1 end]} message options]} {
        puts stderr "gradient-sizer: [lindex [split $message \n] 0]"
        return 1
    }
    return 0
}

proc gsizer::cli::run {command arguments} {
    variable commands
    switch -- $command {
        size    { size $arguments }
        views   { views $arguments }
        start   { start $arguments }
        figures { figures $arguments }
        help - -help - "" { usage }
        default { error "no command '$command'; try gradient-sizer -help" }
    }
}

proc gsizer::cli::usage {} {
    variable commands
    variable options
    puts "usage: gradient-sizer COMMAND ?options?"
    dict for {name about} $commands {
        puts [format "  %-6s %s" $name $about]
        if {[dict exists $options $name]} {
            foreach option [dict get $options $name] {
                if {[llength $option] == 3} {
                    lassign $option key default about
                    set about "$about ($default)"
                } else {
                    lassign $option key about
                }
                puts [format "           -%-14s %s" [string map {.arg ""} $key] $about]
            }
        }
    }
}

proc gsizer::cli::parse {command arguments} {
    variable options
    set spec [dict get $options $command]
    if {[catch {cmdline::getoptions arguments $spec "gradient-sizer $command"} parsed]} {
        error [lindex [split $parsed \n] 0]
    }
    if {[llength $arguments] > 0} {
        error "$command takes no argument '[lindex $arguments 0]'"
    }
    return $parsed
}

proc gsizer::cli::views {arguments} {
    set parsed [parse views $arguments]
    foreach path [gsizer::views::write [dict get $parsed sizes] [dict get $parsed out]] {
        gsizer::util::say "views: wrote $path"
    }
}

proc gsizer::cli::figures {arguments} {
    set parsed [parse figures $arguments]
    foreach key {runs points names} {
        if {[llength [dict get $parsed $key]] == 0} {
            error "figures needs -$key"
        }
    }
    set missing 0
    foreach point [dict get $parsed points] {
        set path [file join [dict get $parsed runs] $point run.log]
        if {[catch {gsizer::util::slurp $path} log]} {
            gsizer::util::say "$point: no run log at $path"
            incr missing [llength [dict get $parsed names]]
            continue
        }
        set found {}
        foreach name [dict get $parsed names] {
            if {[catch {gsizer::ngspice::figures $log $name} figure]} {
                gsizer::util::say "$point: $figure"
                incr missing
            } else {
                lappend found "$name=[dict get $figure $name]"
            }
        }
        if {[llength $found] > 0} {
            gsizer::util::say "$point: [join $found]"
        }
    }
    if {$missing > 0} {
        error "$missing figure[expr {$missing == 1 ? "" : "s"}] missing or not numbers"
    }
}

proc gsizer::cli::start {arguments} {
    set parsed [parse start $arguments]
    set folders [dict get $parsed runs]
    if {[llength $folders] == 0} {
        error "start needs -runs"
    }
    set out [dict get $parsed out]
    file delete -force $out
    lassign [gsizer::start::run $folders [dict get $parsed orders] [dict get $parsed seed] $out \
        [dict get $parsed stop] [dict get $parsed jobs]] lines failed
    foreach line $lines {
        gsizer::util::say $line
    }
    if {$failed > 0} {
        error "$failed start[expr {$failed == 1 ? "" : "s"}] did not reach [dict get $parsed stop]"
    }
}

proc gsizer::cli::size {arguments} {
    variable roles
    variable device_names
    set parsed [parse size $arguments]
    set target_path [dict get $parsed target]
    set corner [dict get $parsed corner]

    # target and currents
    set target [gsizer::target::load $target_path]
    lassign [dict get $target fout_ghz] fout_low fout_high
    set currents [gsizer::firstcut::currents $target]
    gsizer::util::say [format "target: %s, output %g to %g GHz, core %g to %g GHz, branches %.1f of %g mA" \
        $target_path $fout_low $fout_high [expr {$fout_low / 2.0}] [expr {$fout_high / 2.0}] \
        [dict get $currents total_ma] [dict get $target current_limit_ma]]
    set draw [lmap end {low high} {
        set tails [dict get $currents ends $end]
        expr {([dict get $tails itail] + 2.0 * [dict get $tails ifollow]) * 1e3}
    }]
    gsizer::util::say [format "first cut: pair tail %.2f %+.3f mA/V, followers %.2f %+.3f mA/V each, core %.2f to %.2f mA over vctrl; bridge %.2f mA, gain stage %.2f mA, output stage %.2f mA" \
        [expr {[dict get $currents itail0] * 1e3}] [expr {[dict get $currents itail1] * 1e3}] \
        [expr {[dict get $currents ifollow0] * 1e3}] [expr {[dict get $currents ifollow1] * 1e3}] \
        {*}$draw [expr {[dict get $currents ibridge] * 1e3}] [expr {[dict get $currents igain] * 1e3}] \
        [expr {[dict get $currents ioutput] * 1e3}]]
    set counts [gsizer::firstcut::transistors $currents]

    # unit devices
    lassign [gsizer::core::points $target $currents $counts] points index
    set folder [file join [dict get $parsed runs] kit]
    gsizer::util::say "kit: characterising [llength $points] unit-device points at $corner in $folder"
    set characterised [gsizer::kit::characterise $corner $points $folder]
    set extrinsic [gsizer::kit::extrinsic $corner]

    # output stage, which needs only the rppd unit
    set nominal [lindex [dict get $target temp_c] 1]
    set vcc [lindex [dict get $target vcc_v] 1]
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
    set output [gsizer::firstcut::output_stage $target $currents $units]
    set counts [dict merge $counts [dict remove $output swing_mvppd aim_mvppd]]

    # core passives and cascode bias from the nominal temperature
    set counts [dict merge $counts [gsizer::firstcut::passives $target $currents $units]]
    set design [dict create currents $currents counts $counts vcasdrop 0.0]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    set vbe_cascode [dict get $unit(cascode) vbe]
    set vcas [gsizer::firstcut::vcas [dict get $node load] [dict get $node tail] $vbe_cascode]
    dict set design vcasdrop [format %.2f [expr {$vcc - $vcas}]]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    gsizer::util::say [format "first cut: pair %d units a side, cascode %d, follower %d, load %d rppd and %d MIM, follower base %d rppd and %d MIM, emitter %d MIM, collector %d rppd and %d MIM, vcas %.1f V with %d MIM" \
        [dict get $counts pair] [dict get $counts cascode] [dict get $counts follower] \
        [dict get $counts load] [dict get $counts load_cap] [dict get $counts base_res] \
        [dict get $counts base_cap] [dict get $counts emitter_cap] [dict get $counts collector_res] \
        [dict get $counts collector_cap] $vcas [dict get $counts vcas_cap]]

    # gain stage, bridge and ladder
    set counts [dict merge $counts [gsizer::firstcut::gain_stage $target $currents $units]]
    dict set units v_ep [dict get $node emitter]
    set bridge [gsizer::firstcut::bridge $target $currents $units $counts]
    set counts [dict merge $counts [dict remove $bridge gain_input_c]]
    dict set design counts $counts
    gsizer::util::say [format "first cut: bridge %d unit diodes, top feed %d rppd from %.3f V at the follower emitters; ladder arms %d rppd; gain stage bias %d rppd, coupling %d MIM against %.1f fF; gain stage loads %d rppd, degeneration %d rppd, bypass %d MIM; output stage %d units a side, loads %d rppd, %.0f mVppd fully switched against %.0f" \
        [expr {4 * [dict get $counts bridge]}] [dict get $counts bridge_feed] [dict get $node emitter] \
        [dict get $counts ladder_res] [dict get $counts gain_bias_res] [dict get $counts coupling_cap] \
        [expr {[dict get $bridge gain_input_c] * 1e15}] [dict get $counts gain_load] \
        [dict get $counts gain_emitter_res] [dict get $counts gain_emitter_cap] [dict get $counts output] \
        [dict get $counts output_load] [dict get $output swing_mvppd] [dict get $output aim_mvppd]]

    # analysis at the nominal point and the vctrl ends
    set figures [gsizer::core::loop $design $characterised $index $extrinsic $nominal nominal]
    if {![dict get $figures found]} {
        error "infeasible target: the first cut has no 180-degree point below 200 GHz"
    }
    set f180 [expr {[dict get $figures f180] / 1e9}]
    set core_high [expr {$fout_high / 2.0}]
    if {$f180 < 0.8 * $core_high || $f180 > 1.25 * $core_high} {
        error [format "infeasible target: the first cut's 180-degree point is %.2f GHz, against %g GHz" $f180 $core_high]
    }
    set nominal_vce [gsizer::core::vce $node {pair_tail 0 follower_tail 0}]
    set follower_peak [expr {[dict get $nominal_vce follower] + [dict get $figures ac follower]}]
    set ends {}
    foreach end {low high} {
        set figures_end [gsizer::core::loop $design $characterised $index $extrinsic $nominal $end]
        dict set ends $end [expr {[dict get $figures_end found] ? [format %.3f [expr {[dict get $figures_end f180] / 1e9}]] : "none"}]
    }
    gsizer::util::say [format "analysis: open loop %.1f dB, 180 degrees at %.2f GHz with %.1f dB, Q %.3f, ring swing %.0f mVppd; 180 degrees at %s and %s GHz at the vctrl ends" \
        [dict get $figures gain_db] $f180 [dict get $figures gain180_db] [dict get $figures q] \
        [dict get $figures swing_mvppd] [dict get $ends low] [dict get $ends high]]

    # VCE window and tail nodes
    lassign [gsizer::core::window $target $design $characterised $index $extrinsic] drops rows tails
    set summary [gsizer::core::window_summary $rows]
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
        $devices $corners [dict get $high high] [describe $high] [dict get $low low] [describe $low]]
    foreach row [dict get $summary failed] {
        gsizer::util::say [format "window: %s leaves its window: %.3f to %.3f V" [describe $row] [dict get $row low] [dict get $row high]]
    }

    # lock
    # E is the f0 line of ep - en, twice the describing function's amplitude at one emitter
    # (half of swing_core_mvppd), taken at the nominal temperature. A ring whose loop gain at
    # 180 degrees is under 1 has no amplitude, so its Einj/E is left unknown.
    set core_amplitude [expr {2.0 * [dict get $figures emitter_amplitude]}]
    if {$core_amplitude > 0.0} {
        set einj [gsizer::lock::injection $core_amplitude $nominal]
    } else {
        set einj ""
    }
    set lock [gsizer::lock::verdict [dict get $figures q] $einj [dict get $parsed require-lock]]
    if {$einj eq ""} {
        gsizer::util::say [format "lock: Q %.3f, Einj/E not available (the ring has no amplitude), margin not available" \
            [dict get $figures q]]
    } else {
        gsizer::util::say [format "lock: Q %.3f, Einj/E %.3f, margin %.3f, %s" \
            [dict get $figures q] $einj [dict get $lock margin] [dict get $lock verdict]]
    }

    # sizes
    set bias [dict create \
        itail [gsizer::sizes::milli [dict get $currents itail]] \
        ifollow [gsizer::sizes::milli [dict get $currents ifollow]]]
    foreach key {itail0 itail1 ifollow0 ifollow1 ibridge igain ioutput} {
        dict set bias $key [gsizer::sizes::milli [dict get $currents $key]]
    }
    dict set bias vcasdrop [dict get $design vcasdrop]
    dict set bias degeneration_pair_tail [format %.2f [dict get $drops pair_tail]]
    dict set bias degeneration_follower_tail [format %.2f [dict get $drops follower_tail]]
    set predicted [dict create \
        gain_db [format %.2f [dict get $figures gain_db]] \
        f180_ghz [format %.3f $f180] \
        gain180_db [format %.2f [dict get $figures gain180_db]] \
        q [format %.3f [dict get $figures q]] \
        swing_core_mvppd [format %.0f [dict get $figures swing_mvppd]] \
        swing_switched_mvppd [format %.0f [dict get $output swing_mvppd]] \
        f180_vctrl_low_ghz [dict get $ends low] \
        f180_vctrl_high_ghz [dict get $ends high] \
        vce_pair_v [format %.3f [dict get $nominal_vce pair]] \
        vce_cascode_v [format %.3f [dict get $nominal_vce cascode]] \
        vce_follower_v [format %.3f [dict get $nominal_vce follower]] \
        vce_follower_peak_v [format %.3f $follower_peak] \
        vce_peak_v [format %.3f [dict get $high high]] \
        vce_peak_at [describe $high] \
        window_misses [llength [dict get $summary failed]]]
    dict for {tail range} $tails {
        dict set predicted tail_v_$tail [lmap level $range {format %.2f $level}]
    }
    if {$einj eq ""} {
        dict set predicted einj_ratio "not available"
        dict set predicted lock_margin "not available"
    } else {
        dict set predicted einj_ratio [format %.3f $einj]
        dict set predicted lock_margin [format %.3f [dict get $lock margin]]
    }
    dict set predicted lock_verdict [dict get $lock verdict]
    set sizes [dict create \
        unit {npn13G2 {Nx 1 le 0.9u we 0.07u} rppd {w 1u l 1u} cap_cmim {w 4u l 4u}} \
        bias $bias device {} predicted $predicted]
    dict for {name role} $roles {
        lassign $role cell count about
        dict set sizes device $name [dict create cell $cell units [dict get $counts $count] role $about]
    }
    set sizes_path [dict get $parsed sizes]
    if {[gsizer::sizes::write $sizes_path "sil_vco sizes, written by gradient-sizer from $target_path at [commit]" $sizes]} {
        gsizer::util::say "sizes: wrote $sizes_path"
    } else {
        gsizer::util::say "sizes: $sizes_path holds these sizes already, left as it is"
    }

    if {[dict get $lock refuse]} {
        if {[dict get $lock margin] eq ""} {
            error "lock margin not available, refused by -require-lock"
        }
        error [format "lock margin %.3f is under 1, refused by -require-lock" [dict get $lock margin]]
    }
}

proc gsizer::cli::describe {row} {
    variable device_names
    format "%s at %g V, %g C, vctrl %g V" [join [dict get $device_names [dict get $row device]] ", "] \
        [dict get $row vcc] [dict get $row temp] [dict get $row vctrl]
}

proc gsizer::cli::commit {} {
    if {[catch {exec git rev-parse --short HEAD 2>/dev/null} hash]} {
        return "no commit (not a git checkout)"
    }
    if {![catch {exec git status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
        return "commit $hash with uncommitted changes"
    }
    return "commit $hash"
}
