source [file join [file dirname [file normalize [info script]]] common.tcl]

test core-describing-1 {the describing function of tanh is 1 for a small signal and 4/(pi x) for a large one} -body {
    set small [gsizer::core::describing 1e-4]
    set large [gsizer::core::describing 200.0]
    list [expr {abs($small - 1.0) < 1e-6}] [expr {abs($large * acos(-1) * 200.0 / 4.0 - 1.0) < 0.01}]
} -result {1 1}

test core-amplitude-1 {the ring amplitude meets the loop gain it was solved for} -body {
    set vt 0.025852
    set amplitude [gsizer::core::ring_amplitude 2.16 $vt]
    format %.4f [expr {[gsizer::core::describing [expr {$amplitude / (2.0 * $vt)}]] * 2.16}]
} -result 1.0000

test core-amplitude-2 {a loop gain of 1 or less gives no ring} -body {
    list [gsizer::core::ring_amplitude 1.0 0.025] [gsizer::core::ring_amplitude 0.5 0.025]
} -result {0.0 0.0}

test core-amplitude-3 {more loop gain swings more} -body {
    expr {[gsizer::core::ring_amplitude 4.0 0.025] > [gsizer::core::ring_amplitude 2.0 0.025]}
} -result 1

test core-vt-1 {the thermal voltage at 27 C is 25.865 mV} -body {
    expr {abs([gsizer::core::thermal_voltage 27] - 0.025865) < 1e-6}
} -result 1

proc row {device high low} {
    dict create device $device vcc 3.3 temp 27 vctrl 0 dc 1.0 low $low high $high ok [expr {$low >= 0.4 && $high <= 1.5}]
}

test core-summary-1 {the worst rows are picked in either order} -body {
    set a [row follower 1.45 1.1]
    set b [row cascode 1.2 0.6]
    set one [gsizer::core::window_summary [list $a $b]]
    set two [gsizer::core::window_summary [list $b $a]]
    list [dict get $one high device] [dict get $one low device] [dict get $two high device] [dict get $two low device]
} -result {follower cascode follower cascode}

test core-summary-2 {rows just past either end of the window are listed} -body {
    set rows [list [row follower 1.501 1.0] [row pair 1.0 0.399] [row cascode 1.5 0.4]]
    lmap row [dict get [gsizer::core::window_summary $rows] failed] {dict get $row device}
} -result {follower pair}

test core-tails-1 {a tail node's range is its lowest and highest level, in either order} -body {
    list [gsizer::core::tail_range {0.95 0.85 0.90}] [gsizer::core::tail_range {0.85 0.95 0.90}]
} -result {{0.85 0.95} {0.85 0.95}}

test core-tails-2 {a tail node without levels fails} -body {
    catch {gsizer::core::tail_range {}}
} -result 1

test core-path-1 {diode-connected devices sit at their vbe, the gain and output devices between their collectors and tails} -body {
    set path {bt 2.4 btail 0.9 bm 1.65 vbe_bridge 0.75 gain_tail 0.77 gain_collector 1.58
        output_tail 0.71 output_collector 1.68}
    dict map {device level} [gsizer::core::path_vce $path] {format %.2f $level}
} -result {bridge 0.75 ladder 0.75 gain 0.81 output 0.97}

test core-path-2 {a path point without its output stage fails} -body {
    catch {gsizer::core::path_vce {bt 2.4 btail 0.9 bm 1.65 vbe_bridge 0.75 gain_tail 0.77 gain_collector 1.58}}
} -result 1

set hbt {gm 0.03 go 3e-6 gpi 6e-5 gmu 1e-12 gx 0.02 cbe 9e-15 cbex 0 cbc 4e-16 cbcx 0 cbep 9e-16 cbcp 1.2e-15
    rbx 25.9 re 28.5 rcx 52.0}
set counts {pair 4 cascode 1 follower 1 load 2 load_cap 2 base_res 4 base_cap 1 collector_res 2
    collector_cap 4 emitter_cap 10}

test core-elements-1 {the follower collector bypass sits across its resistor} -body {
    set units [dict create r_unit 327.0 c_unit 24.6e-15 pair $hbt cascode $hbt follower $hbt]
    set elements [gsizer::core::elements $counts $units]
    list [expr {[list R fcp 0 [expr {2 * 327.0}]] in $elements}] [expr {[list C fcp 0 [expr {4 * 24.6e-15}]] in $elements}]
} -result {1 1}

test core-elements-2 {counts without the collector bypass fail} -body {
    set units [dict create r_unit 327.0 c_unit 24.6e-15 pair $hbt cascode $hbt follower $hbt]
    catch {gsizer::core::elements [dict remove $counts collector_cap] $units}
} -result 1

# doubled output band over vctrl

set band_target {fout_ghz {14 20} vctrl_v {0 1.2}}

test core-band-1 {a band that reaches both edges of fout_ghz misses neither, and prints one line} -body {
    gsizer::core::band $band_target {low 6.950 high 10.100} tt
} -output "prediction: doubled output 13.90 to 20.20 GHz at tt over vctrl, against the target's 14 to 20 GHz\n" \
  -result {low_ghz 13.900 high_ghz 20.200 misses {}}

test core-band-2 {each end short of its edge is named with its shortfall} -body {
    gsizer::core::band $band_target {low 9.293 high 9.468} slow_hot
} -output "prediction: doubled output 18.59 to 18.94 GHz at slow_hot over vctrl, against the target's 14 to 20 GHz
prediction: warning: the low end misses fout_ghz by 4.59 GHz
prediction: warning: the high end misses fout_ghz by 1.06 GHz\n" -result {low_ghz 18.586 high_ghz 18.936 misses {low high}}

test core-band-3 {an end exactly on its edge is no miss, and a falling law is read low to high} -body {
    dict get [gsizer::core::band $band_target {low 10.000 high 7.000} tt] misses
} -output "*" -match glob -result {}

test core-band-4 {a band above the target's misses only its low end} -body {
    dict get [gsizer::core::band $band_target {low 7.500 high 10.500} tt] misses
} -output "*low end misses fout_ghz by 1.00 GHz\n" -match glob -result low

test core-band-5 {an end with no 180-degree point is refused, naming its vctrl} -body {
    catch {gsizer::core::band $band_target {low 9.293 high none} tt} message
    set message
} -result {infeasible target: the first cut has no 180-degree point below 200 GHz at vctrl 1.2 V}

cleanupTests
