# Small-signal nodal solver and open-loop figures of the core

namespace eval gsizer::smallsignal {
    namespace export transfer hbt loop_figures node_ratio
    variable pointsPerDecade 50
    variable maximumCondition 1e13
}

proc gsizer::smallsignal::Value {element text} {
    if {![string is double -strict $text] || abs($text) > 1.7976931348623157e308} {
        error "non-numeric value \"$text\" in {$element}"
    }
    return [expr {double($text)}]
}

# Element list to nodal matrices (conductance and capacitance) over every node
# but ground and the input. The input is held at 1 V, so its column moves to
# the right-hand side.
proc gsizer::smallsignal::Compile {elements in out} {
    set stamps {}
    set seen [dict create 0 1]
    set links {}
    set controls {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            R - C - G {
                if {[llength $element] != 4} {
                    error "element {$element} needs two nodes and a value"
                }
                lassign $element kind plus minus text
                set value [Value $element $text]
                if {$kind eq "R" && $value <= 0} {
                    error "resistance must be positive in {$element}"
                }
                if {$kind eq "C" && $value < 0} {
                    error "capacitance must not be negative in {$element}"
                }
                set matrix [expr {$kind eq "C" ? "C" : "G"}]
                set value [expr {$kind eq "R" ? 1.0 / $value : $value}]
                foreach {row column sign} [list $plus $plus 1 $minus $minus 1 $plus $minus -1 $minus $plus -1] {
                    lappend stamps $matrix $row $column [expr {$sign * $value}]
                }
                if {$value != 0} {
                    lappend links $matrix $plus $minus
                }
                set nodes [list $plus $minus]
            }
            VCCS {
                # gm*v(c+,c-) leaves node out+ into the source and enters node out- (SPICE G sense)
                if {[llength $element] != 6} {
                    error "element {$element} needs four nodes and a gm"
                }
                lassign $element kind plus minus controlPlus controlMinus text
                set gm [Value $element $text]
                foreach {row column sign} [list $plus $controlPlus 1 $plus $controlMinus -1 $minus $controlPlus -1 $minus $controlMinus 1] {
                    lappend stamps G $row $column [expr {$sign * $gm}]
                }
                if {$gm != 0} {
                    lappend controls $controlPlus $controlMinus
                }
                set nodes [list $plus $minus $controlPlus $controlMinus]
            }
            default {
                error "unknown element kind \"$kind\" in {$element}"
            }
        }
        foreach node $nodes {
            if {$node eq ""} {
                error "empty node name in {$element}"
            }
            dict set seen $node 1
        }
    }

    if {$in eq "0"} {
        error "input node must not be ground"
    }
    if {![dict exists $seen $in]} {
        error "input node \"$in\" appears in no element"
    }
    if {$out ne "0" && ![dict exists $seen $out]} {
        error "output node \"$out\" appears in no element"
    }

    # unknowns and their rows
    set index [dict create]
    foreach node [dict keys $seen] {
        if {$node ne "0" && $node ne $in} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]
    set zeros [lrepeat $size 0.0]
    set conductance [lrepeat $size $zeros]
    set capacitance [lrepeat $size $zeros]
    set inputConductance $zeros
    set inputCapacitance $zeros
    foreach {matrix row column value} $stamps {
        if {![dict exists $index $row] || $column eq "0"} {
            continue
        }
        set i [dict get $index $row]
        if {$column eq $in} {
            set name [expr {$matrix eq "G" ? "inputConductance" : "inputCapacitance"}]
            lset $name $i [expr {[lindex [set $name] $i] + $value}]
        } else {
            set name [expr {$matrix eq "G" ? "conductance" : "capacitance"}]
            set j [dict get $index $column]
            lset $name $i $j [expr {[lindex [set $name] $i $j] + $value}]
        }
    }
    return [dict create in $in index $index conductance $conductance \
        capacitance $capacitance inputConductance $inputConductance \
        inputCapacitance $inputCapacitance \
        floatingAtDc [Floating [dict keys $seen] $in $links $controls {G}] \
        floating [Floating [dict keys $seen] $in $links $controls {G C}]]
}

# A group of nodes joined by R, G or C, touching neither ground nor the input
# and not sensed by any VCCS across its edge, adds a zero mode (all its nodes
# moving together), so the system is singular. Returns one such node or "".
proc gsizer::smallsignal::Floating {nodes in links controls kinds} {
    set parent [dict create]
    foreach node $nodes {
        dict set parent $node $node
    }
    foreach {matrix plus minus} $links {
        if {$matrix in $kinds} {
            dict set parent [Root $parent $plus] [Root $parent $minus]
        }
    }
    set held [dict create [Root $parent 0] 1 [Root $parent $in] 1]
    foreach {plus minus} $controls {
        if {[Root $parent $plus] ne [Root $parent $minus]} {
            dict set held [Root $parent $plus] 1
            dict set held [Root $parent $minus] 1
        }
    }
    foreach node $nodes {
        if {![dict exists $held [Root $parent $node]]} {
            return $node
        }
    }
    return ""
}

proc gsizer::smallsignal::Root {parent node} {
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Plain elimination has no pivoting but is three times faster, so it goes
# first and partial pivoting takes over when its answer does not hold up.
proc gsizer::smallsignal::LinearSolve {matrix rhs} {
    package require math::linearalgebra
    if {![catch {math::linearalgebra::solveGauss $matrix $rhs} solution]
            && [Sound $matrix $rhs $solution]} {
        return $solution
    }
    if {![catch {math::linearalgebra::solvePGauss $matrix $rhs} solution]
            && [Sound $matrix $rhs $solution]} {
        return $solution
    }
    error "singular system"
}

# finite, small residual, condition number not provably above the limit
proc gsizer::smallsignal::Sound {matrix rhs solution} {
    variable maximumCondition
    foreach value $solution {
        if {!(abs($value) <= 1.7976931348623157e308)} {
            return 0
        }
    }
    set matrixNorm [tcl::mathfunc::max 0.0 {*}[lmap row $matrix {math::linearalgebra::norm_one $row}]]
    set solutionNorm [math::linearalgebra::norm_max $solution]
    set rhsNorm [math::linearalgebra::norm_max $rhs]
    set residual [math::linearalgebra::sub [math::linearalgebra::matmul $matrix $solution] $rhs]
    if {[math::linearalgebra::norm_max $residual] > 1e-10 * ($matrixNorm * $solutionNorm + $rhsNorm)} {
        return 0
    }
    return [expr {$matrixNorm * $solutionNorm <= $maximumCondition * $rhsNorm}]
}

# complex node voltages as a dict node -> {re im}
proc gsizer::smallsignal::Voltages {circuit f} {
    set floating [dict get $circuit [expr {$f > 0 ? "floating" : "floatingAtDc"}]]
    if {$floating ne ""} {
        error "singular system: node \"$floating\" floats at $f Hz"
    }
    set omega [expr {2 * acos(-1) * $f}]
    set matrix {}
    foreach conductanceRow [dict get $circuit conductance] capacitanceRow [dict get $circuit capacitance] {
        lappend matrix [concat $conductanceRow [lmap c $capacitanceRow {expr {-$omega * $c}}]]
    }
    foreach conductanceRow [dict get $circuit conductance] capacitanceRow [dict get $circuit capacitance] {
        lappend matrix [concat [lmap c $capacitanceRow {expr {$omega * $c}}] $conductanceRow]
    }
    set rhs [concat [lmap g [dict get $circuit inputConductance] {expr {-$g}}] \
        [lmap c [dict get $circuit inputCapacitance] {expr {-$omega * $c}}]]

    set voltages [dict create 0 {0.0 0.0} [dict get $circuit in] {1.0 0.0}]
    if {[llength $rhs] > 0} {
        set solution [LinearSolve $matrix $rhs]
        set size [dict size [dict get $circuit index]]
        dict for {node i} [dict get $circuit index] {
            dict set voltages $node [list [lindex $solution $i] [lindex $solution [expr {$i + $size}]]]
        }
    }
    return $voltages
}

proc gsizer::smallsignal::Frequency {text what} {
    if {![string is double -strict $text] || !($text >= 0 && $text < 1e300)} {
        error "$what must be a non-negative number, got \"$text\""
    }
    return [expr {double($text)}]
}

proc gsizer::smallsignal::transfer {elements in out f} {
    set f [Frequency $f frequency]
    return [dict get [Voltages [Compile $elements $in $out] $f] $out]
}

proc gsizer::smallsignal::node_ratio {elements in out node f} {
    set f [Frequency $f frequency]
    set circuit [Compile $elements $in $out]
    if {$node ne "0" && $node ne $in && ![dict exists $circuit index $node]} {
        error "node \"$node\" appears in no element"
    }
    set voltages [Voltages $circuit $f]
    set denominator [Magnitude [dict get $voltages $out]]
    if {$denominator == 0} {
        error "output voltage is zero at $f Hz"
    }
    return [expr {[Magnitude [dict get $voltages $node]] / $denominator}]
}

proc gsizer::smallsignal::Magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

# One npn13G2 unit, or units in parallel, as seen by ngspice's VBIC.
# A zero extrinsic resistance joins its internal node to the terminal,
# because the solver takes no zero resistor.
proc gsizer::smallsignal::hbt {name b c e params {units 1}} {
    if {![string is integer -strict $units] || $units < 1} {
        error "units must be a positive integer, got \"$units\""
    }
    foreach key {gm go gpi gmu gx cbe cbex cbc cbcx cbep cbcp rbx re rcx} {
        if {![dict exists $params $key]} {
            error "hbt $name: missing parameter $key"
        }
        # Self-heating can make the output conductance go slightly negative.
        set text [dict get $params $key]
        set low [expr {$key eq "go" ? -1e300 : 0}]
        if {![string is double -strict $text] || !($text >= $low && $text < 1e300)} {
            error "hbt $name: parameter $key is not a non-negative number: \"$text\""
        }
        set $key [expr {double($text)}]
    }
    # overlap capacitances, constant in the model card and absent from the operating point
    foreach key {cbeo cbco} {
        set $key [expr {[dict exists $params $key] ? double([dict get $params $key]) : 0.0}]
        if {[set $key] < 0} {
            error "hbt $name: parameter $key is negative"
        }
    }
    if {$gx == 0} {
        error "hbt $name: parameter gx is zero, which leaves the internal base open"
    }

    # internal nodes
    foreach {node terminal resistance} [list bx $b $rbx ei $e $re ci $c $rcx] {
        set $node [expr {$resistance > 0 ? "$name.$node" : $terminal}]
    }
    set bi $name.bi

    set elements {}
    foreach {terminal node resistance} [list $b $bx $rbx $e $ei $re $c $ci $rcx] {
        if {$resistance > 0} {
            lappend elements [list R $terminal $node [expr {$resistance / $units}]]
        }
    }
    foreach {kind plus minus value} [list \
            G $bx $bi $gx \
            G $bi $ei $gpi  C $bi $ei $cbe  C $bx $ei $cbex \
            G $bi $ci $gmu  C $bi $ci $cbc  C $bx $ci $cbcx \
            C $bx $c $cbep  C $c 0 $cbcp \
            G $ci $ei $go] {
        lappend elements [list $kind $plus $minus [expr {$value * $units}]]
    }
    foreach {plus minus value} [list $b $e $cbeo $b $c $cbco] {
        if {$value > 0} {
            lappend elements [list C $plus $minus [expr {$value * $units}]]
        }
    }
    lappend elements [list VCCS $ci $ei $bi $ei [expr {$gm * $units}]]
    return $elements
}

proc gsizer::smallsignal::Wrap {angle} {
    set turn [expr {2 * acos(-1)}]
    return [expr {$angle - $turn * round($angle / $turn)}]
}

# loop gain in dB and the principal phase of minus the loop
proc gsizer::smallsignal::Loop {circuit out f} {
    lassign [dict get [Voltages $circuit $f] $out] re im
    if {$re == 0 && $im == 0} {
        error "loop gain is zero at $f Hz"
    }
    return [list [expr {20 * log10(hypot($re, $im))}] [expr {atan2(-$im, -$re)}]]
}

proc gsizer::smallsignal::Angle {circuit out f} {
    return [lindex [Loop $circuit $out $f] 1]
}

# The loop must invert at fmin. A loop whose lag of minus the loop starts
# more than 90 degrees off zero is an error, not a result, so a wrong-sign
# netlist can never be read as a crossing near fmin.
proc gsizer::smallsignal::loop_figures {elements in out {fmin 1e8} {fmax 2e11}} {
    variable pointsPerDecade
    set fmin [Frequency $fmin fmin]
    set fmax [Frequency $fmax fmax]
    if {!($fmin > 0 && $fmax > $fmin)} {
        error "need 0 < fmin < fmax, got $fmin and $fmax"
    }
    set circuit [Compile $elements $in $out]
    set pi [expr {acos(-1)}]

    lassign [Loop $circuit $out $fmin] gainDb start
    if {abs($start) >= $pi / 2} {
        error "loop does not invert at $fmin Hz: phase of minus the loop is [format %.1f [expr {$start * 180 / $pi}]] degrees"
    }

    # Scan the log grid. A step is halved while the phase moves by more than
    # 45 degrees or the gain by more than 6 dB, because a sharp resonance can
    # turn the phase by a full circle between two grid points and still look
    # like a small step once wrapped.
    set count [expr {int(ceil(log10($fmax / $fmin) * $pointsPerDecade))}]
    set lower $fmin
    set lowerLag $start
    set lowerGain $gainDb
    set bracket {}
    for {set k 1} {$k <= $count && $bracket eq ""} {incr k} {
        set target [expr {$k == $count ? $fmax : $fmin * 10 ** (double($k) / $pointsPerDecade)}]
        while {$lower < $target} {
            set upper $target
            for {set depth 0} {1} {incr depth} {
                lassign [Loop $circuit $out $upper] upperGain angle
                set step [Wrap [expr {$angle - $lowerLag}]]
                if {(abs($step) <= $pi / 4 && abs($upperGain - $lowerGain) <= 6) || $depth == 12} {
                    break
                }
                set upper [expr {sqrt($lower * $upper)}]
            }
            set upperLag [expr {$lowerLag + $step}]
            if {$upperLag <= -$pi} {
                set bracket [list $lower $lowerLag $upper $upperLag]
                break
            }
            set lower $upper
            set lowerLag $upperLag
            set lowerGain $upperGain
        }
    }
    if {$bracket eq ""} {
        return [dict create found 0 gain_db $gainDb]
    }

    # bisect to 1e-6, then interpolate inside the last bracket
    lassign $bracket lower lowerLag upper upperLag
    while {$upper - $lower > 1e-6 * $lower} {
        set middle [expr {sqrt($lower * $upper)}]
        set middleLag [expr {$lowerLag + [Wrap [expr {[Angle $circuit $out $middle] - $lowerLag}]]}]
        if {$middleLag <= -$pi} {
            set upper $middle
            set upperLag $middleLag
        } else {
            set lower $middle
            set lowerLag $middleLag
        }
    }
    set f180 [expr {$lower + ($upper - $lower) * (-$pi - $lowerLag) / ($upperLag - $lowerLag)}]

    # Q from a centred difference of the phase, step 1e-6 of f180
    lassign [Loop $circuit $out $f180] gain180Db center
    set delta [expr {1e-6 * $f180}]
    set above [Wrap [expr {[Angle $circuit $out [expr {$f180 + $delta}]] - $center}]]
    set below [Wrap [expr {[Angle $circuit $out [expr {$f180 - $delta}]] - $center}]]
    set q [expr {$f180 / 2 * abs(($above - $below) / (2 * $delta))}]

    return [dict create found 1 gain_db $gainDb f180 $f180 gain180_db $gain180Db q $q]
}
