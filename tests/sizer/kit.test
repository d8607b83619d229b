# gsizer::kit, the characterisation run on the real ngspice and kit
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join $::root build runs kit tests]

# "within" or the two values, so that a failure shows them
proc within {value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return within
    }
    format "%.4g against %.4g" $value $expected
}

# one run at tt shared by the tests below, made on first use so that a failed run fails each test
proc tt_run {} {
    variable kit_tt
    if {![info exists kit_tt]} {
        set points {
            {temp 27 ic 0.25e-3 vce 1}
            {temp 27 ic 1e-3 vce 1}
            {temp -40 ic 1e-3 vce 1}
            {temp 85 ic 1e-3 vce 1}
        }
        set kit_tt [gsizer::kit::characterise tt $points [file join $::scratch tt]]
    }
    return $kit_tt
}

proc point {index name} {
    dict get [tt_run] points $index $name
}

# models and extrinsic resistances

test kit-models {each corner names its three libraries} -body {
    lmap corner {tt slow_hot fast_cold} {gsizer::kit::models $corner}
} -result [list \
    ".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ" \
    ".lib cornerHBT.lib hbt_wcs\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs" \
    ".lib cornerHBT.lib hbt_bcs\n.lib cornerRES.lib res_bcs\n.lib cornerCAP.lib cap_bcs"]

test kit-models-unknown {an unknown corner fails} -body {
    gsizer::kit::models slow_cold
} -returnCodes error -result "unknown corner slow_cold (tt, slow_hot or fast_cold)"

test kit-extrinsic {resistances of the unit npn13G2 at each corner} -body {
    lmap corner {tt slow_hot fast_cold} {
        dict map {name value} [dict filter [gsizer::kit::extrinsic $corner] key r*] {format %.2f $value}
    }
} -result {{rbx 25.86 re 28.52 rcx 52.00} {rbx 28.97 re 36.22 rcx 62.92} {rbx 22.76 re 20.82 rcx 41.08}}

test kit-overlaps {overlap capacitances of the unit npn13G2 from its card} -body {
    set parts [gsizer::kit::extrinsic tt]
    list [format %.3g [expr {8.0e-16 * 0.25 ** 0.975}]] [dict get $parts cbeo] \
        [format %.3g [expr {2.36e-15 * 0.25}]] [dict get $parts cbco]
} -result {2.07e-16 2.07e-16 5.9e-16 5.9e-16}

test kit-extrinsic-unknown {an unknown corner fails} -body {
    gsizer::kit::extrinsic nokit
} -returnCodes error -result "unknown corner nokit (tt, slow_hot or fast_cold)"

# passive units

test kit-r-unit {r_unit at 27 C within 3% of 328 ohm} -body {
    within [dict get [tt_run] temps 27 r_unit] 328 0.03
} -result within

test kit-c-unit {c_unit at 27 C within 3% of 24.6 fF} -body {
    within [dict get [tt_run] temps 27 c_unit] 24.6e-15 0.03
} -result within

# The rppd card gives the sheet tc1 = +170 ppm/K but the heads tc1rc = -950 ppm/K, and the
# heads win, so a unit falls by about 1 ohm from 27 to 85 C.
test kit-r-unit-temperature {r_unit is lower at 85 C than at 27 C} -body {
    set hot [dict get [tt_run] temps 85 r_unit]
    set room [dict get [tt_run] temps 27 r_unit]
    expr {$hot < $room ? "lower" : "$hot ohm at 85 C against $room ohm at 27 C"}
} -result lower

# npn13G2

# The unit npn13G2 has ikf = 2.25 mA, so high injection takes about a quarter off the ideal
# ic/(nf VT) at 1 mA. With qb = (1 + s)/2, s = sqrt(1 + 4 x/ikf) and ic = x/qb, the hand figure is
# gm = ic/(nf VT) (1 - ic/(ikf s)); self-heating takes a few percent more.
test kit-gm {gm at 1 mA and 27 C within 5% of the hand figure with high injection} -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set ikf 2.25e-3
    set ratio [expr {1e-3 / $ikf}]
    set low 0.0
    set high 10.0
    for {set step 0} {$step < 60} {incr step} {
        set y [expr {($low + $high) / 2.0}]
        if {2.0 * $y / (1.0 + sqrt(1.0 + 4.0 * $y)) < $ratio} { set low $y } else { set high $y }
    }
    set s [expr {sqrt(1.0 + 4.0 * $y)}]
    within [point 1 gm] [expr {1e-3 / (1.018 * $thermal) * (1.0 - $ratio / $s)}] 0.05
} -result within

# VBIC's saturation current goes as (T/Tnom)^xis exp(-ea (1 - T/Tnom)/VT), to the power 1/nf, so at
# a fixed current vbe(T) = (T/Tnom) vbe0 + ea (1 - T/Tnom) - xis VT ln(T/Tnom), with ea = 1.056 V,
# xis = 2.3 and an intrinsic vbe0 of 0.848 V at 1 mA. That gives 0.111 V from -40 to 85 C.
test kit-vbe-temperature {vbe at 1 mA falls from -40 to 85 C within 20% of the hand figure} -body {
    set nominal 300.15
    set intrinsic 0.848
    foreach celsius {-40 85} {
        set kelvin [expr {$celsius + 273.15}]
        set ratio [expr {$kelvin / $nominal}]
        set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
        set hand($celsius) [expr {$ratio * $intrinsic + 1.056 * (1 - $ratio) - 2.3 * $thermal * log($ratio)}]
    }
    within [expr {[point 2 vbe] - [point 3 vbe]}] [expr {$hand(-40) - $hand(85)}] 0.2
} -result within

test kit-point-fields {each point holds its inputs and every figure} -body {
    dict keys [dict get [tt_run] points 0]
} -result {temp ic vce vbe ib gm go gpi gmu gx cbe cbex cbc cbcx cbep cbcp}

test kit-order {two points give the same values in both orders} -body {
    set points {
        {temp 27 ic 0.25e-3 vce 0.8}
        {temp 27 ic 1.5e-3 vce 1.5}
        {temp 85 ic 0.5e-3 vce 1.2}
    }
    set forward [gsizer::kit::characterise tt $points [file join $::scratch forward]]
    set reverse [gsizer::kit::characterise tt [lreverse $points] [file join $::scratch reverse]]
    set differ {}
    foreach k {0 1 2} {
        dict for {name value} [dict get $forward points $k] {
            set other [dict get $reverse points [expr {2 - $k}] $name]
            if {abs($value - $other) > 1e-4 * max(abs($value), abs($other)) + 1e-30} {
                lappend differ $k $name $value $other
            }
        }
    }
    list $differ [expr {[dict get $forward points 0 vbe] != [dict get $forward points 1 vbe]}]
} -result {{} 1}

# bad inputs

proc characterise_point {point} {
    gsizer::kit::characterise tt [list $point] [file join $::scratch bad]
}

test kit-no-points {an empty list fails} -body {
    gsizer::kit::characterise tt {} [file join $::scratch bad]
} -returnCodes error -result "characterise: no points"

test kit-ic-text {a non-numeric ic fails} -body {
    characterise_point {temp 27 ic 1mA vce 1}
} -returnCodes error -result "characterise: point {temp 27 ic 1mA vce 1} has no numeric ic"

test kit-ic-negative {a negative ic fails} -body {
    characterise_point {temp 27 ic -1e-9 vce 1}
} -returnCodes error -result "characterise: ic -1e-9 is not positive"

test kit-ic-zero {a zero ic fails} -body {
    characterise_point {temp 27 ic 0 vce 1}
} -returnCodes error -result "characterise: ic 0 is not positive"

test kit-missing-key {a point without vce fails} -body {
    characterise_point {temp 27 ic 1e-3}
} -returnCodes error -result "characterise: point {temp 27 ic 1e-3} has no numeric vce"

test kit-vce-low {vce just under 0.3 V fails} -body {
    characterise_point {temp 27 ic 1e-3 vce 0.299}
} -returnCodes error -result "characterise: vce 0.299 is outside 0.3 to 2.0 V"

test kit-vce-high {vce just over 2.0 V fails} -body {
    characterise_point {temp 27 ic 1e-3 vce 2.001}
} -returnCodes error -result "characterise: vce 2.001 is outside 0.3 to 2.0 V"

test kit-temp-low {a temperature just under -55 C fails} -body {
    characterise_point {temp -55.1 ic 1e-3 vce 1}
} -returnCodes error -result "characterise: temperature -55.1 is outside -55 to 150 C"

test kit-temp-high {a temperature just over 150 C fails} -body {
    characterise_point {temp 150.1 ic 1e-3 vce 1}
} -returnCodes error -result "characterise: temperature 150.1 is outside -55 to 150 C"

test kit-limits {points on the limits pass the checks} -body {
    gsizer::kit::check_points {{temp -55 ic 1e-9 vce 0.3} {temp 150 ic 1e-3 vce 2.0}}
} -result {}

test kit-corner-unknown {characterise at an unknown corner fails} -body {
    gsizer::kit::characterise slow_cold {{temp 27 ic 1e-3 vce 1}} [file join $::scratch bad]
} -returnCodes error -result "unknown corner slow_cold (tt, slow_hot or fast_cold)"

test kit-missing-figure {a log without the figures fails} -body {
    set folder [file join $::scratch missing-figure bin]
    file delete -force [file dirname $folder]
    file mkdir $folder
    file link -symbolic [file join $folder ngspice] [file join $::root tests cases fake-ngspice-figures]
    set path $::env(PATH)
    set ::env(PATH) $folder:$path
    try {
        gsizer::kit::characterise tt {{temp 27 ic 1e-3 vce 1}} [file join $::scratch missing-figure run]
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -match glob -result "characterise in */missing-figure/*: figure r_unit is missing from the log"

cleanupTests
