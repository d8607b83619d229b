# Emitter-coupled multivibrator core: first cut, tuning law fitted per corner, window and sizes
namespace eval gsizer::multivibrator {
    # first cut
    variable mim_ff_per_um2   1.5
    variable timing_side_um   4.75
    variable fixed_delay      26e-12
    variable vbe_clamp        0.85
    variable vbe_cold         0.95
    variable vce_aim          1.40
    variable swing_top        0.35
    variable follower_current 1.0e-3
    variable unit_current     0.75e-3
    variable clamp_strings    3
    variable feed_bypass      8
    variable vtcdrop          1.6
    variable band_margin      0.07
    variable corner_spread    1.2

    # The timing and follower tails' planned reference: supply-independent, with a share that
    # follows absolute temperature, over an rppd resistor whose sheet moves with the corner.
    variable sheet {tt 260.0 slow_hot 286.0 fast_cold 234.0}
    variable corner_temps {tt 27 slow_hot 85 fast_cold -40}

    # lumped wiring of the loop until it is drawn (fF), and the shield's factor on core nodes
    # routed on Metal3 and above
    variable wiring_core {xcore.lp 10 xcore.ln 10 xcore.tp 5 xcore.tn 5 xcore.lc 7 xcore.kp 3 xcore.kn 3}
    variable wiring_timing {xcore.e1 10 xcore.e2 10}
    variable shield_factor 1.5
    variable wiring_path {
        ep 66 en 66 btail 36 bt 35 gtailp 29 gtailn 34 gip 30 gin 30 bm 30 xp 29 xn 29
        otail 8 gcp 5.2 gcn 5.2 outp 4.7 outn 4.7
    }

    variable roles {
        Q1  {npn13G2 pair {emitter-coupled pair, p side}}
        Q2  {npn13G2 pair {emitter-coupled pair, n side}}
        QT1 {npn13G2 cascode {timing tail cascode, p side}}
        QT2 {npn13G2 cascode {timing tail cascode, n side}}
        CT  {cap_cmim timing {timing capacitor}}
        RK  {rppd feed {common load feed}}
        CK  {cap_cmim feed_cap {common load feed bypass}}
        RL1 {rppd load_upper {load above the follower tap, p side}}
        RL2 {rppd load_upper {load above the follower tap, n side}}
        RM1 {rppd load_lower {load below the follower tap, p side}}
        RM2 {rppd load_lower {load below the follower tap, n side}}
        QD1 {npn13G2 clamp {clamp diode, p side}}
        QD2 {npn13G2 clamp {clamp diode, n side}}
        RD1 {rppd clamp_res {clamp resistor, p side}}
        RD2 {rppd clamp_res {clamp resistor, n side}}
        Q5  {npn13G2 follower {output follower, p side}}
        Q6  {npn13G2 follower {output follower, n side}}
    }
    variable path_devices {
        CX1 CX2 RX1 RX2 QB1 QB2 QB3 QB4 RT RA1 QL1 QL2 RA2 RA3 QL3 QL4 RA4
        CG1 CG2 RB1 RB2 QG1 QG2 RE CE RG1 RG2 QO1 QO2 RO1 RO2
    }
    variable corners {tt slow_hot fast_cold}
}

proc gsizer::multivibrator::size {parsed target} {
    set target_path [dict get $parsed target]
    set runs [dict get $parsed runs]

    # today's output path, from the ring's first cut of the same target
    set bias [gsizer::firstcut::ring_bias $target]
    set kit [gsizer::kit::ring_units $target $bias [dict get $parsed corner] [file join $runs kit]]
    set ring [gsizer::firstcut::ring_devices $target $bias $kit]

    set cut [first_cut $target $kit $ring]
    # The second fit is taken at the currents that the first one chose, so the ends need no extrapolation.
    foreach pass {1 2} {
        set law [fit $target $cut [file join $runs fit$pass]]
        set cut [dict merge $cut [dict get $law bias]]
    }
    set window [window $target $cut [file join $runs window]]
    set table [currents $target $cut]
    write [dict get $parsed sizes] $target_path $cut $law $window $table
}

# Hand equations. The pair switches fully, so the off device's emitter reaches one VBE under its
# base's low level, and its VCE peaks at the swing plus VBE. The clamp from vcc holds the load
# node one VBE under vcc, and the common feed lowers the loads' top by its drop, so the swing is
# the clamp's VBE less that drop: it shrinks as the timing current grows.
proc gsizer::multivibrator::first_cut {target kit ring} {
    variable mim_ff_per_um2
    variable timing_side_um
    variable fixed_delay
    variable vbe_clamp
    variable vbe_cold
    variable vce_aim
    variable swing_top
    variable follower_current
    variable unit_current
    variable clamp_strings
    variable feed_bypass
    variable vtcdrop
    variable band_margin
    variable corner_spread

    set nominal [lindex [dict get $target temp_c] 1]
    set r_unit [dict get $kit characterised temps $nominal r_unit]
    lassign [dict get $target fout_ghz] fout_low fout_high
    set swing_max [expr {$vce_aim - $vbe_cold}]
    if {$swing_top > $swing_max} {
        gsizer::util::say [format "first cut: warning: a %.2f V swing at the top takes the pair past %.2f V" $swing_top $vce_aim]
    }

    # timing capacitor and the top current from the textbook law with a fixed delay
    set timing_c [expr {$mim_ff_per_um2 * $timing_side_um * $timing_side_um * 1e-15}]
    set period_top [expr {2.0 / ($fout_high * (1.0 + $band_margin) * 1e9)}]
    if {$period_top <= 2.0 * $fixed_delay} {
        error [format "infeasible target: a %.1f GHz top leaves a core period of %.1f ps, under twice the %.0f ps device delay" \
            $fout_high [expr {$period_top * 1e12}] [expr {$fixed_delay * 1e12}]]
    }
    set top [expr {4.0 * $timing_c * $swing_top / ($period_top - $fixed_delay)}]
    set low [expr {$top * $fout_low * (1.0 - $band_margin) / ($fout_high * (1.0 + $band_margin)) / $corner_spread}]

    # common feed drop at the top, and loads that would pull past the clamp even at the bottom
    set feed_current [expr {2.0 * $top + 2.0 * $follower_current}]
    set feed_r [expr {($vbe_clamp - $swing_top) / $feed_current}]
    set feed [expr {max(1, int(round($r_unit / $feed_r)))}]
    set load_r [expr {$vbe_clamp / (2.0 * $low)}]
    set half [expr {max(1, int(ceil($load_r / (2.0 * $r_unit))))}]
    set pair [expr {max(1, int(ceil(2.0 * $top / $unit_current)))}]

    set counts [dict create pair $pair cascode $pair timing 1 feed $feed feed_cap $feed_bypass \
        load_upper $half load_lower $half clamp 1 clamp_res $clamp_strings follower 1]
    gsizer::util::say [format "first cut: timing capacitor %.1f fF (%.2f um square), top %.2f mA, bottom %.2f mA a timing tail by the textbook law and the corner spread; swing %.2f V at the top, at most %.2f V" \
        [expr {$timing_c * 1e15}] $timing_side_um [expr {$top * 1e3}] [expr {$low * 1e3}] $swing_top $swing_max]
    gsizer::util::say [format "first cut: pair %d units a side, common feed %d rppd in parallel (%.0f ohm wanted), loads %d + %d rppd a side, clamp %d diode and %d rppd in parallel, followers %.1f mA, cascode bias vcc - %.1f V" \
        $pair $feed $feed_r $half $half 1 $clamp_strings [expr {$follower_current * 1e3}] $vtcdrop]

    set currents [dict get $ring design currents]
    dict create counts $counts ring_counts [dict get $ring design counts] \
        bias [dict create itime0 [gsizer::sizes::milli $low] \
            itime1 [gsizer::sizes::milli [expr {($top - $low) / [span $target]}]] \
            ifollow [gsizer::sizes::milli $follower_current] \
            ibridge [gsizer::sizes::milli [dict get $currents ibridge]] \
            igain [gsizer::sizes::milli [dict get $currents igain]] \
            ioutput [gsizer::sizes::milli [dict get $currents ioutput]] \
            vtcdrop [format %.2f $vtcdrop]] \
        timing_side $timing_side_um
}

proc gsizer::multivibrator::span {target} {
    lassign [dict get $target vctrl_v] low high
    expr {$high - $low}
}

# The sizes of a cut, for the netlists of the sizer's own runs and for the sizes file
proc gsizer::multivibrator::sizes {cut} {
    variable roles
    variable path_devices
    variable wiring_core
    variable wiring_timing
    variable wiring_path
    variable shield_factor
    set sizes [dict create core multivibrator \
        unit {npn13G2 {Nx 1 le 0.9u we 0.07u} rppd {w 1u l 1u} cap_cmim {w 4u l 4u}} \
        bias [dict get $cut bias] device {} predicted {} wiring {}]
    set counts [dict get $cut counts]
    dict for {name role} $roles {
        lassign $role cell count about
        set entry [dict create cell $cell units [dict get $counts $count] role $about]
        if {$count in {feed clamp_res}} {
            dict set entry units 1
            dict set entry strings [dict get $counts $count]
        }
        if {$count eq "timing"} {
            set side [dict get $cut timing_side]u
            dict set entry unit [dict create w $side l $side]
        }
        dict set sizes device $name $entry
    }
    foreach name $path_devices {
        lassign [dict get $gsizer::firstcut::roles $name] cell count about
        dict set sizes device $name [dict create cell $cell units [dict get $cut ring_counts $count] role $about]
    }
    foreach {net femto} $wiring_core {
        dict set sizes wiring $net [format %gf [expr {$femto * $shield_factor}]]
    }
    foreach {net femto} [concat $wiring_timing $wiring_path] {
        dict set sizes wiring $net [format %gf $femto]
    }
    return $sizes
}

# One run of the loop at a fixed timing current, with the tune bench's nets
proc gsizer::multivibrator::deck {sizes corner vcc itime} {
    variable corner_temps
    set bias [dict get $sizes bias]
    set text "* sil_loop at one timing current\n[gsizer::kit::models $corner]\n"
    append text [gsizer::views::netlist $sizes sizer sil_core] [gsizer::views::netlist $sizes sizer sil_loop]
    append text ".temp [dict get $corner_temps $corner]\n"
    append text "Vcc vcc 0 $vcc\nVtc vtc 0 [expr {$vcc - [dict get $bias vtcdrop]}]\n"
    append text "X1 vcc 0 vtc cp cn cn cp tailp tailn ep en btail gtailp gtailn otail outp outn sil_loop\n"
    append text "Itimep tailp 0 $itime\nItimen tailn 0 $itime\n"
    append text "Ifollowp ep 0 [dict get $bias ifollow]\nIfollown en 0 [dict get $bias ifollow]\n"
    append text "Ibridge btail 0 [dict get $bias ibridge]\n"
    append text "Igainp gtailp 0 [expr {[string trimright [dict get $bias igain] m] / 2.0}]m\n"
    append text "Igainn gtailn 0 [expr {[string trimright [dict get $bias igain] m] / 2.0}]m\n"
    append text "Ioutput otail 0 [dict get $bias ioutput]\n"
    append text "Cblockp outp loadp 100p\nCblockn outn loadn 100p\nRloadp loadp 0 50\nRloadn loadn 0 50\n"
    append text "Ikick 0 cp pulse(0 0.3m 10p 10p 10p 30p 1)\n"
    dict for {net farads} [dict get $sizes wiring] {
        append text "Cwire_[string map {. _} $net] [gsizer::views::tune_net $net] 0 $farads\n"
    }
    append text ".control\nset num_threads=1\noption klu\ntran 1p 4n 0 1p\n"
    append text "let core = v(cp)-v(cn)\n"
    append text "meas tran first when core=0 rise=1 from=1.5n\nmeas tran last when core=0 rise=9 from=1.5n\n"
    append text "let fout_ghz = 16/(last-first)/1e9\necho \"fout_ghz = \$&fout_ghz\"\n"
    set index 0
    foreach pair [probes $sizes] {
        lassign $pair collector emitter
        append text "let vce$index = v($collector)-v($emitter)\n"
        append text "meas tran vce${index}_high max vce$index from=1.5n\nmeas tran vce${index}_low min vce$index from=1.5n\n"
        append text "echo \"vce${index}_high = \$&vce${index}_high\"\necho \"vce${index}_low = \$&vce${index}_low\"\n"
        incr index
    }
    foreach {tail net} [tail_nets] {
        append text "meas tran ${tail}_high max v($net) from=1.5n\nmeas tran ${tail}_low min v($net) from=1.5n\n"
        append text "echo \"${tail}_high = \$&${tail}_high\"\necho \"${tail}_low = \$&${tail}_low\"\n"
    }
    append text ".endc\n.end\n"
}

# the collector of each bench tail
proc gsizer::multivibrator::tail_nets {} {
    list timing [gsizer::views::tune_net xcore.e1] follower ep bridge btail gain gtailp output otail
}

# Collector and emitter nets of every HBT, as the tune bench names them, each pair once
proc gsizer::multivibrator::probes {sizes} {
    set pairs {}
    foreach {cell prefix} {sil_core xcore. sil_loop ""} {
        dict for {name pins} [dict get $gsizer::views::cells $cell topology] {
            if {[dict get $sizes device $name cell] ne "npn13G2"} {
                continue
            }
            lassign $pins collector - emitter
            set pair [list [gsizer::views::tune_net $prefix$collector] [gsizer::views::tune_net $prefix$emitter] $name]
            if {[lrange $pair 0 1] ni [lmap known $pairs {lrange $known 0 1}]} {
                lappend pairs $pair
            }
        }
    }
    return $pairs
}

proc gsizer::multivibrator::simulate {sizes points folder} {
    set runs {}
    foreach point $points {
        lassign $point corner vcc itime
        set dir [file join $folder [format "%s_%s_%s" $corner $vcc $itime]]
        lappend runs [list [deck $sizes $corner $vcc $itime] $dir]
    }
    set results {}
    foreach result [gsizer::ngspice::run_all $runs [gsizer::util::cores]] point $points {
        if {[dict exists $result failure]} {
            error [dict get $result failure]
        }
        set log [dict get $result log]
        set names [list fout_ghz]
        foreach {tail net} [tail_nets] {
            lappend names ${tail}_high ${tail}_low
        }
        set count [llength [probes $sizes]]
        for {set index 0} {$index < $count} {incr index} {
            lappend names vce${index}_high vce${index}_low
        }
        if {[catch {gsizer::ngspice::figures $log $names} figures]} {
            lassign $point corner vcc itime
            error "the loop does not oscillate at $corner, $vcc V and $itime a timing tail ($figures)"
        }
        lappend results $figures
    }
    return $results
}

# Size step: the period law T = a / I + b fitted to two runs at each corner, and the timing
# currents that put the doubled band's ends beyond the target's by band_margin at every corner
proc gsizer::multivibrator::fit {target cut folder} {
    variable corners
    variable band_margin
    set sizes [sizes $cut]
    set vcc [lindex [dict get $target vcc_v] 1]
    set low [expr {[string trimright [dict get $cut bias itime0] m] * 1e-3}]
    set top [expr {$low + [string trimright [dict get $cut bias itime1] m] * 1e-3 * [span $target]}]
    set points {}
    foreach corner $corners {
        foreach itime [list $low $top] {
            lappend points [list $corner $vcc [format %.4g $itime]]
        }
    }
    gsizer::util::say "fit: [llength $points] runs of the loop in $folder"
    set results [simulate $sizes $points $folder]

    lassign [dict get $target fout_ghz] fout_low fout_high
    set period_low [expr {2.0 / ($fout_low * (1.0 - $band_margin) * 1e9)}]
    set period_high [expr {2.0 / ($fout_high * (1.0 + $band_margin) * 1e9)}]
    set laws {}
    set bottom ""
    set ceiling ""
    foreach corner $corners {
        lassign [lrange $results 0 1] one two
        set results [lrange $results 2 end]
        set t1 [expr {2.0 / ([dict get $one fout_ghz] * 1e9)}]
        set t2 [expr {2.0 / ([dict get $two fout_ghz] * 1e9)}]
        set a [expr {($t1 - $t2) / (1.0 / $low - 1.0 / $top)}]
        set b [expr {$t1 - $a / $low}]
        if {$a <= 0} {
            error "the loop's period does not fall as its timing current rises at $corner"
        }
        dict set laws $corner [list $a $b]
        if {$period_low <= $b || $period_high <= $b} {
            error [format "infeasible target: the band's ends need core periods under the %.1f ps the loop takes at any current at %s" [expr {$b * 1e12}] $corner]
        }
        set need_low [expr {$a / ($period_low - $b)}]
        set need_high [expr {$a / ($period_high - $b)}]
        set bottom [expr {$bottom eq "" ? $need_low : min($bottom, $need_low)}]
        set ceiling [expr {$ceiling eq "" ? $need_high : max($ceiling, $need_high)}]
        gsizer::util::say [format "fit: %s: period %.1f ps mA / I %+.1f ps (%.2f and %.2f GHz doubled at %.3f and %.3f mA)" \
            $corner [expr {$a * 1e15}] [expr {$b * 1e12}] [dict get $one fout_ghz] [dict get $two fout_ghz] \
            [expr {$low * 1e3}] [expr {$top * 1e3}]]
    }
    set bottom [expr {floor($bottom * 1e5) / 1e5}]
    set ceiling [expr {ceil($ceiling * 1e5) / 1e5}]

    # the band that the law predicts at each corner
    set band {}
    set misses {}
    foreach corner $corners {
        lassign [dict get $laws $corner] a b
        set f_bottom [expr {2.0 / ($a / $bottom + $b) / 1e9}]
        set f_top [expr {2.0 / ($a / $ceiling + $b) / 1e9}]
        dict set band $corner [list [format %.2f $f_bottom] [format %.2f $f_top]]
        set missed {}
        if {$f_bottom > $fout_low} {
            lappend missed low
        }
        if {$f_top < $fout_high} {
            lappend missed high
        }
        gsizer::util::say [format "prediction: %s: doubled output %.2f to %.2f GHz over vctrl, against the target's %g to %g GHz" \
            $corner $f_bottom $f_top $fout_low $fout_high]
        foreach end $missed {
            gsizer::util::say "prediction: warning: the $end end misses fout_ghz at $corner"
        }
        lappend misses {*}$missed
    }
    set core_top [expr {2.0 * $ceiling + 2.0 * [string trimright [dict get $cut bias ifollow] m] * 1e-3}]
    set budget [expr {[dict get $target branch_ma core] * 1e-3}]
    if {$core_top > $budget} {
        error [format "infeasible target: the core draws %.2f mA at the top of the band, over its %g mA branch" \
            [expr {$core_top * 1e3}] [expr {$budget * 1e3}]]
    }
    gsizer::util::say [format "fit: timing tails %.3f to %.3f mA each over vctrl, core %.2f mA at the top" \
        [expr {$bottom * 1e3}] [expr {$ceiling * 1e3}] [expr {$core_top * 1e3}]]
    dict create laws $laws band $band misses [lsort -unique $misses] \
        bias [dict create bias [dict merge [dict get $cut bias] [dict create \
            itime0 [gsizer::sizes::milli $bottom] \
            itime1 [gsizer::sizes::milli [expr {($ceiling - $bottom) / [span $target]}]]]]]
}

# Size step: every HBT's VCE and the band at each corner, both supply ends and both vctrl ends
proc gsizer::multivibrator::window {target cut folder} {
    variable corners
    set sizes [sizes $cut]
    set bias [dict get $cut bias]
    set low [expr {[string trimright [dict get $bias itime0] m] * 1e-3}]
    set top [expr {$low + [string trimright [dict get $bias itime1] m] * 1e-3 * [span $target]}]
    lassign [dict get $target vcc_v] vcc_low - vcc_high
    set points {}
    foreach corner $corners {
        foreach vcc [list $vcc_low $vcc_high] {
            foreach itime [list $low $top] {
                lappend points [list $corner $vcc [format %.4g $itime]]
            }
        }
    }
    gsizer::util::say "window: [llength $points] runs of the loop in $folder"
    set results [simulate $sizes $points $folder]

    set pairs [probes $sizes]
    set peak {-1 {}}
    set rows {}
    set fout {}
    foreach point $points result $results {
        lassign $point corner vcc itime
        dict lappend fout $corner [dict get $result fout_ghz]
        set index 0
        foreach pair $pairs {
            set high [dict get $result vce${index}_high]
            set name [lindex $pair 2]
            if {![dict exists $rows $name]} {
                dict set rows $name [list $high [dict get $result vce${index}_low]]
            }
            lassign [dict get $rows $name] row_high row_low
            dict set rows $name [list [expr {max($row_high, $high)}] [expr {min($row_low, [dict get $result vce${index}_low])}]]
            if {$high > [lindex $peak 0]} {
                set peak [list $high "$name at $corner, $vcc V, $itime A a timing tail"]
            }
            incr index
        }
    }
    set tails {}
    foreach result $results {
        foreach {tail net} [tail_nets] {
            set high [dict get $result ${tail}_high]
            set low [dict get $result ${tail}_low]
            if {[dict exists $tails $tail]} {
                lassign [dict get $tails $tail] old_low old_high
                set low [expr {min($low, $old_low)}]
                set high [expr {max($high, $old_high)}]
            }
            dict set tails $tail [list $low $high]
        }
    }
    # A tail fits the 0.4 to 1.5 V window over a fixed degeneration or cascode only if its
    # collector moves by less than 1.1 V.
    dict for {tail range} $tails {
        lassign $range low high
        set verdict [expr {$high - $low <= 1.1 ? "fits" : "does not fit"}]
        gsizer::util::say [format "window: %s tail's collector %.2f to %.2f V, %s a 1.1 V span" $tail $low $high $verdict]
    }
    set limit [dict get $target vce_max_v]
    set aim $gsizer::multivibrator::vce_aim
    dict for {name range} $rows {
        lassign $range high low
        if {$high > $aim} {
            gsizer::util::say [format "window: warning: %s reaches %.3f V, over the %.2f V aim%s" $name $high $aim \
                [expr {$high > $limit ? " and the target's $limit V" : ""}]]
        }
    }
    foreach corner $corners {
        set values [dict get $fout $corner]
        gsizer::util::say [format "window: %s: doubled output %.2f to %.2f GHz over both supply ends" $corner \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    gsizer::util::say [format "window: %d HBT pairs at %d points; highest VCE %.3f V (%s)" \
        [llength $pairs] [llength $points] {*}$peak]
    dict create rows $rows peak $peak fout $fout tails $tails
}

# Size step: every branch's current at the top of vctrl at each corner, for a supply-independent
# reference whose share proportional to absolute temperature makes slow_hot equal fast_cold
proc gsizer::multivibrator::currents {target cut} {
    variable sheet
    variable corner_temps
    set hot [expr {[dict get $corner_temps slow_hot] + 273.15}]
    set cold [expr {[dict get $corner_temps fast_cold] + 273.15}]
    set room [expr {[dict get $corner_temps tt] + 273.15}]
    set ratio [expr {[dict get $sheet slow_hot] / [dict get $sheet fast_cold]}]
    # (1 - s + s hot/room) = ratio (1 - s + s cold/room)
    set share [expr {($ratio - 1.0) / (($hot - $room) / $room - $ratio * ($cold - $room) / $room)}]
    set bias [dict get $cut bias]
    set top [expr {([string trimright [dict get $bias itime0] m] + [string trimright [dict get $bias itime1] m] * [span $target]) * 1e-3}]
    set branches [dict create \
        timing [expr {2.0 * $top}] \
        follower [expr {2.0 * [string trimright [dict get $bias ifollow] m] * 1e-3}] \
        bridge [expr {[string trimright [dict get $bias ibridge] m] * 1e-3}] \
        gain [expr {[string trimright [dict get $bias igain] m] * 1e-3}] \
        output [expr {[string trimright [dict get $bias ioutput] m] * 1e-3}]]
    set table {}
    foreach corner {tt slow_hot fast_cold} {
        set kelvin [expr {[dict get $corner_temps $corner] + 273.15}]
        set scale [expr {(1.0 - $share + $share * $kelvin / $room) * [dict get $sheet tt] / [dict get $sheet $corner]}]
        set total 0.0
        set row {}
        dict for {branch current} $branches {
            dict set row $branch [format %.3f [expr {$current * $scale * 1e3}]]
            set total [expr {$total + $current * $scale}]
        }
        dict set row total [format %.3f [expr {$total * 1e3}]]
        dict set table $corner $row
        gsizer::util::say [format "currents: %s at vctrl 1.2 V, the same at 3.135 and 3.465 V: %s mA" $corner \
            [join [lmap {branch value} $row {string cat $branch " " $value}] ", "]]
    }
    gsizer::util::say [format "currents: the reference's share proportional to absolute temperature is %.3f" $share]
    dict create share $share table $table
}

# Size step: the multivibrator's sizes file
proc gsizer::multivibrator::write {path target_path cut law window table} {
    set sizes [sizes $cut]
    set predicted [dict create]
    dict for {corner range} [dict get $law laws] {
        lassign $range a b
        dict set predicted law_$corner [list [format %.2f [expr {$a * 1e15}]] [format %.2f [expr {$b * 1e12}]]]
    }
    dict for {corner range} [dict get $law band] {
        dict set predicted band_${corner}_ghz $range
    }
    dict set predicted band_misses [dict get $law misses]
    dict set predicted vce_peak_v [format %.3f [lindex [dict get $window peak] 0]]
    dict set predicted vce_peak_at [lindex [dict get $window peak] 1]
    dict for {name range} [dict get $window rows] {
        dict set predicted vce_$name [lmap value [lreverse $range] {format %.3f $value}]
    }
    dict for {tail range} [dict get $window tails] {
        dict set predicted tail_v_$tail [lmap value $range {format %.2f $value}]
    }
    dict set predicted reference_ptat_share [format %.3f [dict get $table share]]
    dict for {corner row} [dict get $table table] {
        dict set predicted currents_${corner}_ma $row
    }
    dict set sizes predicted $predicted
    gsizer::sizes::save $path $target_path $sizes
}
