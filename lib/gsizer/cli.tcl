# gradient-sizer commands
package require cmdline

namespace eval gsizer::cli {
    variable commands {
        size  "first cut and lock analysis of a target, written to a sizes file"
        views "netlists and benches from a sizes file, with no simulation"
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
        CB1 {cap_cmim emitter_cap {follower emitter capacitor, p side}}
        CB2 {cap_cmim emitter_cap {follower emitter capacitor, n side}}
        CV {cap_cmim vcas_cap {cascode bias bypass}}
    }
    variable device_names {
        pair {Q1 Q2} cascode {Q3 Q4} follower {Q5 Q6}
        pair_tail {{pair tail device}} follower_tail {{follower tail devices}}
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
    gsizer::util::say [format "first cut: tail %.2f mA, followers %.2f mA each (%.2f to %.2f mA over vctrl)" \
        [expr {[dict get $currents itail] * 1e3}] [expr {[dict get $currents ifollow] * 1e3}] \
        [expr {[dict get $currents ifollow_low] * 1e3}] [expr {[dict get $currents ifollow_high] * 1e3}]]
    set counts [gsizer::firstcut::transistors $currents]

    # unit devices
    lassign [gsizer::core::points $target $currents $counts] points index
    set folder [file join [dict get $parsed runs] kit]
    gsizer::util::say "kit: characterising [llength $points] unit-device points at $corner in $folder"
    set characterised [gsizer::kit::characterise $corner $points $folder]
    set extrinsic [gsizer::kit::extrinsic $corner]

    # passives from the nominal temperature
    set nominal [lindex [dict get $target temp_c] 1]
    set vcc [lindex [dict get $target vcc_v] 1]
    set follower [gsizer::core::unit $characterised $index $extrinsic $nominal follower]
    set units [dict create \
        r_unit [dict get $characterised temps $nominal r_unit] \
        c_unit [dict get $characterised temps $nominal c_unit] \
        vt [gsizer::core::thermal_voltage $nominal] \
        vbe_follower [dict get $follower vbe]]
    set counts [dict merge $counts [gsizer::firstcut::passives $target $currents $units]]
    set design [dict create currents $currents counts $counts vcasdrop 0.0]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    set vbe_cascode [dict get [gsizer::core::unit $characterised $index $extrinsic $nominal cascode] vbe]
    set vcas [gsizer::firstcut::vcas [dict get $node load] [dict get $node tail] $vbe_cascode]
    dict set design vcasdrop [format %.2f [expr {$vcc - $vcas}]]
    set node [gsizer::core::operating_point $design $characterised $index $extrinsic $vcc $nominal nominal]
    gsizer::util::say [format "first cut: pair %d units a side, cascode %d, follower %d, load %d rppd and %d MIM, follower base %d rppd and %d MIM, emitter %d MIM, collector %d rppd, vcas %.1f V with %d MIM" \
        [dict get $counts pair] [dict get $counts cascode] [dict get $counts follower] \
        [dict get $counts load] [dict get $counts load_cap] [dict get $counts base_res] \
        [dict get $counts base_cap] [dict get $counts emitter_cap] [dict get $counts collector_res] \
        $vcas [dict get $counts vcas_cap]]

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

    # VCE window
    lassign [gsizer::core::window $target $design $characterised $index $extrinsic] drops rows
    set summary [gsizer::core::window_summary $rows]
    gsizer::util::say [format "window: tail degeneration %.2f V at the pair tail and %.2f V at the follower tails" \
        [dict get $drops pair_tail] [dict get $drops follower_tail]]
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
    set lock [gsizer::lock::verdict [dict get $figures q] "" [dict get $parsed require-lock]]
    gsizer::util::say "lock: Q [format %.3f [dict get $figures q]], Einj/E not available until the bridge exists, margin [dict get $lock verdict]"

    # sizes
    set sizes [dict create \
        unit {npn13G2 {Nx 1 le 0.9u we 0.07u} rppd {w 1u l 1u} cap_cmim {w 4u l 4u}} \
        bias [dict create \
            itail [gsizer::sizes::milli [dict get $currents itail]] \
            ifollow [gsizer::sizes::milli [dict get $currents ifollow]] \
            ifollow_low [gsizer::sizes::milli [dict get $currents ifollow_low]] \
            ifollow_high [gsizer::sizes::milli [dict get $currents ifollow_high]] \
            vcasdrop [dict get $design vcasdrop] \
            degeneration_pair_tail [format %.2f [dict get $drops pair_tail]] \
            degeneration_follower_tail [format %.2f [dict get $drops follower_tail]]] \
        device {} \
        predicted [dict create \
            gain_db [format %.2f [dict get $figures gain_db]] \
            f180_ghz [format %.3f $f180] \
            gain180_db [format %.2f [dict get $figures gain180_db]] \
            q [format %.3f [dict get $figures q]] \
            swing_core_mvppd [format %.0f [dict get $figures swing_mvppd]] \
            f180_vctrl_low_ghz [dict get $ends low] \
            f180_vctrl_high_ghz [dict get $ends high] \
            vce_pair_v [format %.3f [dict get $nominal_vce pair]] \
            vce_cascode_v [format %.3f [dict get $nominal_vce cascode]] \
            vce_follower_v [format %.3f [dict get $nominal_vce follower]] \
            vce_follower_peak_v [format %.3f $follower_peak] \
            vce_peak_v [format %.3f [dict get $high high]] \
            vce_peak_at [describe $high] \
            window_misses [llength [dict get $summary failed]] \
            einj_ratio "not available" \
            lock_margin "not available"]]
    dict for {name role} $roles {
        lassign $role cell count about
        dict set sizes device $name [dict create cell $cell units [dict get $counts $count] role $about]
    }
    set sizes_path [dict get $parsed sizes]
    gsizer::sizes::write $sizes_path "sil_vco sizes, written by gradient-sizer from $target_path at [commit]" $sizes
    gsizer::util::say "sizes: wrote $sizes_path"

    if {[dict get $lock refuse]} {
        error "lock margin [dict get $lock verdict], refused by -require-lock"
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
