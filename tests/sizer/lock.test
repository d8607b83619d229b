source [file join [file dirname [file normalize [info script]]] common.tcl]

# VT at 27 C, worked out: 1.380649e-23 * 300.15 / 1.602176634e-19
set vt_27c 0.0258649258

# E for a drive of e = ratio * VT a side
proc core_amplitude {ratio} {
    expr {2.0 * $ratio * $::vt_27c}
}

# For e >> VT the bridge output is -2e|cos theta| with its corners rounded. The 2f line of
# |cos theta| is 4/(3 pi). Each corner is 2 VT ln(1 + exp(-2e|theta - pi/2|/VT)), of area
# pi^2 VT^2/(6e), where cos 2theta = -1, so the line loses pi VT^2/(3e) and
# Einj/E = 4/(3 pi) - pi VT^2/(6 e^2), which is 0.423104 at e = 20 VT.
test lock-injection-1 {Einj/E at e = 20 VT against the rounded square law} -body {
    set ratio [gsizer::lock::injection [core_amplitude 20] 27]
    set square_law [expr {4.0 / (3.0 * acos(-1)) - acos(-1) / (6.0 * 400.0)}]
    expr {abs($ratio / $square_law - 1.0) < 1e-4}
} -result 1

test lock-injection-2 {Einj/E at e = 20 VT is within 1% of 4/(3 pi), and under it} -body {
    set ratio [gsizer::lock::injection [core_amplitude 20] 27]
    set limit [expr {4.0 / (3.0 * acos(-1))}]
    list [expr {abs($ratio / $limit - 1.0) < 0.01}] [expr {$ratio < $limit}]
} -result {1 1}

# For e << VT, ln cosh x = x^2/2 and the 2f line of cos^2 is 1/2, so Einj = VT (e/VT)^2 / 2
# and Einj/E = e/(4 VT), 0.0125 at e = VT/20 (the next term takes 0.04% off).
test lock-injection-3 {Einj/E at e = VT/20 against e/(4 VT)} -body {
    set ratio [gsizer::lock::injection [core_amplitude 0.05] 27]
    expr {abs($ratio / 0.0125 - 1.0) < 0.01}
} -result 1

# At e = VT, from ln cosh x = x^2/2 - x^4/12 + x^6/45 - 17x^8/2520 + 31x^10/14175
# - 691x^12/935550 + 21844x^14/85135050 - 929569x^16/10216206000 with x = cos theta. The 2f
# line of cos^2k is C(2k, k-1)/2^(2k-1): 1/2, 1/2, 15/32, 7/16, 105/256, 99/256, 3003/8192,
# 715/2048. The terms are 0.25 - 0.041667 + 0.010417 - 0.002951 + 0.000897 - 0.000286
# + 0.000094 - 0.000032 = 0.216472, and the series alternates with the next term at +0.000011.
# Einj = 2 VT times that and E = 2 VT, so Einj/E lies within 0.000011 of 0.216472.
test lock-injection-4 {Einj/E at e = VT against the series of ln cosh} -body {
    set ratio [gsizer::lock::injection [core_amplitude 1] 27]
    expr {abs($ratio - 0.216472) < 1.1e-5}
} -result 1

# A second integral at e = 2 VT, where the series no longer converges: Simpson's rule on
# ln cosh(2 cos theta) cos 2theta over a quarter period, which holds the whole by symmetry.
test lock-injection-5 {Einj/E at e = 2 VT against Simpson's rule} -body {
    set ratio [gsizer::lock::injection [core_amplitude 2] 27]
    set pi [expr {acos(-1)}]
    set intervals 300
    set step [expr {$pi / 2.0 / $intervals}]
    set sum 0.0
    for {set k 0} {$k <= $intervals} {incr k} {
        set angle [expr {$k * $step}]
        set weight [expr {$k == 0 || $k == $intervals ? 1 : ($k % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * log(cosh(2.0 * cos($angle))) * cos(2.0 * $angle)}]
    }
    set line [expr {4.0 / $pi * $sum * $step / 3.0}]
    expr {abs($ratio / ($line / 2.0) - 1.0) < 1e-6}
} -result 1

test lock-injection-6 {Einj/E depends on E/VT alone, so it holds with E in proportion to kelvin} -body {
    set warm [gsizer::lock::injection [expr {0.1 * 358.15 / 300.15}] 85]
    set cold [gsizer::lock::injection [expr {0.1 * 233.15 / 300.15}] -40]
    set nominal [gsizer::lock::injection 0.1 27]
    list [expr {abs($warm / $nominal - 1.0) < 1e-9}] [expr {abs($cold / $nominal - 1.0) < 1e-9}] \
        [expr {[gsizer::lock::injection 0.1 85] < $nominal}]
} -result {1 1 1}

test lock-injection-7 {a missing, garbled, non-finite or non-positive amplitude fails} -body {
    lmap amplitude {{} abc 0 -0.1 NaN Inf 1e400} {
        catch {gsizer::lock::injection $amplitude 27}
    }
} -result {1 1 1 1 1 1 1}

test lock-injection-8 {a missing, garbled or non-finite temperature, or one at or under 0 K, fails} -body {
    lmap temperature {{} abc NaN Inf -273.15 -300} {
        catch {gsizer::lock::injection 0.1 $temperature}
    }
} -result {1 1 1 1 1 1}

test lock-injection-9 {the error names the input} -body {
    catch {gsizer::lock::injection 0.1 warm} message
    set message
} -result {lock: the temperature must be a number of degrees C above absolute zero, not 'warm'}

# Q = 1, so Einj/E of 1.98 and 2.02 give margins of 0.99 and 1.01
foreach {einj require verdict refuse} {
    1.98 0 {does not lock} 0
    1.98 1 {does not lock} 1
    2.02 0 locks 0
    2.02 1 locks 0
} {
    test lock-margin-$einj-$require "margin [expr {$einj / 2.0}] with require $require" -body {
        set result [gsizer::lock::verdict 1.0 $einj $require]
        list [format %.2f [dict get $result margin]] [dict get $result verdict] [dict get $result refuse]
    } -result [list [format %.2f [expr {$einj / 2.0}]] $verdict $refuse]
}

# The same limit from the model: Q is set so that the predicted Einj/E gives 0.99 and 1.01.
foreach {margin require verdict refuse} {
    0.99 0 {does not lock} 0
    0.99 1 {does not lock} 1
    1.01 0 locks 0
    1.01 1 locks 0
} {
    test lock-predicted-$margin-$require "predicted margin $margin with require $require" -body {
        set einj [gsizer::lock::injection [core_amplitude 20] 27]
        set result [gsizer::lock::verdict [expr {$einj / (2.0 * $margin)}] $einj $require]
        list [format %.4f [dict get $result margin]] [dict get $result verdict] [dict get $result refuse]
    } -result [list [format %.4f $margin] $verdict $refuse]
}

test lock-unknown-1 {an unknown Einj/E is no margin, and -require-lock refuses it} -body {
    set free [gsizer::lock::verdict 0.7 "" 0]
    set required [gsizer::lock::verdict 0.7 "" 1]
    list [dict get $free margin] [dict get $free verdict] [dict get $free refuse] [dict get $required refuse]
} -result {{} {not available} 0 1}

test lock-garbled-1 {a Q that is not a positive number fails} -body {
    list [catch {gsizer::lock::verdict 0 2.0}] [catch {gsizer::lock::verdict abc 2.0}] [catch {gsizer::lock::verdict NaN 2.0}]
} -result {1 1 1}

test lock-garbled-2 {a garbled Einj/E fails} -body {
    list [catch {gsizer::lock::verdict 1.0 two}] [catch {gsizer::lock::verdict 1.0 -1}]
} -result {1 1}

cleanupTests
