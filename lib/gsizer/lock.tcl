# Adler's condition: the core locks when Einj/E exceeds 2Q
namespace eval gsizer::lock {
    # 512 points hold the 2f line within 1e-6 of a far finer sum up to e = 150 VT (3.9 V a side
    # at 27 C), well past any swing the core can make.
    variable points 512
}

# Einj/E of the bridge driven by a core amplitude E (the f0 line of ep - en, in volts). Each
# side of the bridge swings e = E/2, and with its top and bottom currents held constant
# bt - btail = const - 2 VT ln(2 cosh(e cos(theta)/VT)). Einj is the 2f line of that.
# The coupling capacitor's divider, the diodes' capacitance and the bridge's loads are left out.
proc gsizer::lock::injection {amplitude temperature} {
    if {![gsizer::util::finite $amplitude] || $amplitude <= 0} {
        error "lock: the core amplitude must be a positive number of volts, not '$amplitude'"
    }
    if {![gsizer::util::finite $temperature] || [gsizer::core::kelvin $temperature] <= 0} {
        error "lock: the temperature must be a number of degrees C above absolute zero, not '$temperature'"
    }
    variable points
    set vt [gsizer::core::thermal_voltage $temperature]
    set drive [expr {$amplitude / 2.0 / $vt}]

    # 2f line over one period
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * $k / $points}]
        set sum [expr {$sum + [log_cosh [expr {$drive * cos($angle)}]] * cos(2.0 * $angle)}]
    }
    set line [expr {2.0 * $vt * abs(2.0 * $sum / $points)}]
    expr {$line / $amplitude}
}

# ln cosh x, kept finite past x = 710 where cosh overflows, and exact near 0 where cosh rounds to 1
proc gsizer::lock::log_cosh {x} {
    set x [expr {abs($x)}]
    if {$x < 1e-4} {
        return [expr {$x * $x / 2.0}]
    }
    expr {$x + log(1.0 + exp(-2.0 * $x)) - log(2.0)}
}

# einj is "" when there is no ring amplitude to drive the bridge; an undecided margin never
# counts as a lock.
proc gsizer::lock::verdict {q einj {require 0}} {
    if {![gsizer::util::finite $q] || $q <= 0} {
        error "lock: Q must be a positive number, not '$q'"
    }
    if {$einj eq ""} {
        return [dict create margin "" verdict "not available" refuse [expr {$require ? 1 : 0}]]
    }
    if {![gsizer::util::finite $einj] || $einj < 0} {
        error "lock: Einj/E must be a number of at least 0, not '$einj'"
    }
    set margin [expr {$einj / (2.0 * $q)}]
    set locks [expr {$margin >= 1.0}]
    dict create margin $margin \
        verdict [expr {$locks ? "locks" : "does not lock"}] \
        refuse [expr {$require && !$locks}]
}

# Size step: Einj/E, the margin and the verdict of the ring at the nominal temperature.
# E is the f0 line of ep - en, twice the describing function's amplitude at one emitter (half
# of swing_core_mvppd). A ring whose loop gain at 180 degrees is under 1 has no amplitude, so
# its Einj/E is left unknown.
proc gsizer::lock::ring_lock {target loop require} {
    set figures [dict get $loop figures]
    set nominal [lindex [dict get $target temp_c] 1]
    set core_amplitude [expr {2.0 * [dict get $figures emitter_amplitude]}]
    if {$core_amplitude > 0.0} {
        set einj [injection $core_amplitude $nominal]
    } else {
        set einj ""
    }
    set lock [verdict [dict get $figures q] $einj $require]
    if {$einj eq ""} {
        gsizer::util::say [format "lock: Q %.3f, Einj/E not available (the ring has no amplitude), margin not available" \
            [dict get $figures q]]
    } else {
        gsizer::util::say [format "lock: Q %.3f, Einj/E %.3f, margin %.3f, %s" \
            [dict get $figures q] $einj [dict get $lock margin] [dict get $lock verdict]]
    }
    dict set lock einj $einj
    return $lock
}

# -require-lock refuses only after the sizes are written, so a refused run still leaves them.
proc gsizer::lock::require {lock} {
    if {![dict get $lock refuse]} {
        return
    }
    if {[dict get $lock margin] eq ""} {
        error "lock margin not available, refused by -require-lock"
    }
    error [format "lock margin %.3f is under 1, refused by -require-lock" [dict get $lock margin]]
}
