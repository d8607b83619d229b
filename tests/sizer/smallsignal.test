source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::smallsignal::test {
    namespace import ::gsizer::smallsignal::*
    variable pi [expr {acos(-1)}]

    # "ok" when value is within a relative tolerance of expected
    proc near {value expected tolerance} {
        if {abs($value - $expected) <= $tolerance * abs($expected)} {
            return ok
        }
        return "got $value, expected $expected"
    }

    # "ok" when a figure in dB is within tolerance dB of expected
    proc nearDb {value expected tolerance} {
        if {abs($value - $expected) <= $tolerance} {
            return ok
        }
        return "got $value dB, expected $expected dB"
    }

    # error message of a script, which must be one line
    proc failure {script} {
        if {![catch {uplevel 1 $script} message]} {
            return "no error"
        }
        if {[string first \n $message] >= 0} {
            return "more than one line: $message"
        }
        return $message
    }

    # Ring of buffered RC poles, each stage a VCCS into R||C. Every stage
    # inverts, and flip turns the first stage around.
    proc ring {poles gain {flip 0}} {
        variable pi
        set resistance 1000.0
        set gm [expr {pow($gain, 1.0 / [llength $poles]) / $resistance}]
        set elements {}
        set previous n0
        foreach pole $poles {
            set node n[expr {[llength $elements] / 3 + 1}]
            if {$flip && $previous eq "n0"} {
                lappend elements [list VCCS 0 $node $previous 0 $gm]
            } else {
                lappend elements [list VCCS $node 0 $previous 0 $gm]
            }
            lappend elements [list R $node 0 $resistance]
            lappend elements [list C $node 0 [expr {1 / (2 * $pi * $pole * $resistance)}]]
            set previous $node
        }
        return $elements
    }

    # f180, gain180_db and Q of buffered poles, from the pole formulas
    proc hand {poles gain} {
        variable pi
        set lower 0.0
        set upper 1e15
        for {set i 0} {$i < 200} {incr i} {
            set middle [expr {($lower + $upper) / 2}]
            set lag 0.0
            foreach pole $poles {
                set lag [expr {$lag + atan($middle / $pole)}]
            }
            if {$lag < $pi} {
                set lower $middle
            } else {
                set upper $middle
            }
        }
        set f180 [expr {($lower + $upper) / 2}]
        set magnitude $gain
        set slope 0.0
        foreach pole $poles {
            set x [expr {$f180 / $pole}]
            set magnitude [expr {$magnitude / sqrt(1 + $x * $x)}]
            set slope [expr {$slope + (1 / $pole) / (1 + $x * $x)}]
        }
        return [list $f180 [expr {20 * log10($magnitude)}] [expr {$f180 / 2 * $slope}]]
    }

    proc figures {poles gain} {
        set result [loop_figures [ring $poles $gain] n0 n[llength $poles]]
        if {![dict get $result found]} {
            return "no crossing: $result"
        }
        lassign [hand $poles $gain] f180 gain180 q
        return [list \
            [near [dict get $result f180] $f180 1e-8] \
            [nearDb [dict get $result gain180_db] $gain180 1e-6] \
            [near [dict get $result q] $q 1e-6] \
            [nearDb [dict get $result gain_db] [expr {20 * log10($gain / [handLoss $poles 1e8])}] 1e-9]]
    }

    # magnitude lost in buffered poles at f
    proc handLoss {poles f} {
        set product 1.0
        foreach pole $poles {
            set product [expr {$product * sqrt(1 + ($f / $pole) ** 2)}]
        }
        return $product
    }

    # element list as a dict of "kind nodes" to value
    proc byNodes {elements} {
        set result {}
        foreach element $elements {
            dict set result [lrange $element 0 end-1] [lindex $element end]
        }
        return $result
    }

    # collector current into c per volt at b, c grounded through 1 ohm
    proc transconductance {params} {
        set elements [hbt q b c 0 $params]
        lappend elements {R c 0 1.0}
        lassign [transfer $elements b c 1e6] re im
        return [expr {-$re}]
    }

    variable unit {gm 0.04 go 1e-5 gpi 4e-4 gmu 1e-8 gx 0.1
        cbe 20e-15 cbex 2e-15 cbc 5e-15 cbcx 3e-15 cbep 1e-15 cbcp 4e-15
        rbx 10 re 5 rcx 2}

    # three equal poles
    test equal-poles {three poles at 5 GHz, gain 16} -body {
        set result [loop_figures [ring {5e9 5e9 5e9} 16] n0 n3]
        list [dict get $result found] \
            [near [dict get $result f180] [expr {sqrt(3) * 5e9}] 1e-8] \
            [nearDb [dict get $result gain180_db] [expr {20 * log10(2)}] 1e-6] \
            [near [dict get $result q] [expr {3 * sqrt(3) / 8}] 1e-6]
    } -result {1 ok ok ok}

    test equal-poles-fmax {fmax just below and just above f180} -body {
        set elements [ring {5e9 5e9 5e9} 16]
        list [loop_figures $elements n0 n3 1e8 8.6e9] \
            [dict get [loop_figures $elements n0 n3 1e8 8.7e9] found]
    } -match glob -result {{found 0 gain_db *} 1}

    # unequal poles, both orders
    test unequal-poles-rising {poles 3, 5, 12 GHz} -body {
        figures {3e9 5e9 12e9} 16
    } -result {ok ok ok ok}

    test unequal-poles-falling {poles 12, 5, 3 GHz} -body {
        figures {12e9 5e9 3e9} 16
    } -result {ok ok ok ok}

    test unequal-poles-orders {both orders give the same figures} -body {
        set rising [loop_figures [ring {3e9 5e9 12e9} 16] n0 n3]
        set falling [loop_figures [ring {12e9 5e9 3e9} 16] n0 n3]
        lmap key {gain_db f180 gain180_db q} {
            near [dict get $falling $key] [dict get $rising $key] 1e-9
        }
    } -result {ok ok ok ok}

    # two poles in band
    test two-poles {third pole at 1e15 Hz never reaches 180 degrees} -body {
        set poles {5e9 5e9 1e15}
        set result [loop_figures [ring $poles 16] n0 n3]
        list [lsort [dict keys $result]] [dict get $result found] \
            [nearDb [dict get $result gain_db] [expr {20 * log10(16 / [handLoss $poles 1e8])}] 1e-9]
    } -result {{found gain_db} 0 ok}

    # A loop that does not invert is an error, never a crossing near fmin.
    test non-inverting {sign flipped} -body {
        failure {loop_figures [ring {5e9 5e9 5e9} 16 1] n0 n3}
    } -result {loop does not invert at 100000000.0 Hz: phase of minus the loop is 176.6 degrees}

    # Two buffered high-pass sections ahead of the poles start the lag at
    # +89 or +91 degrees; they make up for the poles' 3.4 degrees at 100 MHz.
    # Each buffer is a 1 milliohm source, so the 1 kohm section hardly loads it.
    proc leading {lead} {
        variable pi
        set sections [expr {$lead + 3 * atan(1e8 / 5e9) * 180 / $pi}]
        set corner [expr {1e8 / tan((90 - $sections / 2) * $pi / 180)}]
        set capacitance [expr {1 / (2 * $pi * $corner * 1000)}]
        set elements [ring {5e9 5e9 5e9} 16]
        foreach {source buffer pass} {n3 m1 h1 h1 m2 h2} {
            lappend elements [list VCCS 0 $buffer $source 0 1e3] [list R $buffer 0 1e-3] \
                [list C $buffer $pass $capacitance] [list R $pass 0 1000]
        }
        catch {loop_figures $elements n0 h2} result
        return $result
    }

    test lead-limit {lag starting 1 degree either side of 90} -body {
        list [dict exists [leading 89] gain_db] [leading 91]
    } -match glob -result {1 {loop does not invert at * phase of minus the loop is 91.0 degrees}}

    # Two gm-C biquads (Q 1000 at 20 GHz) behind a flat inverting stage turn
    # the phase by 360 degrees inside one grid step. Each biquad is
    # 1/(1 + s/(Q w0) + (s/w0)^2), so f180 = 20 GHz, the gain there is 16 Q^2
    # and the loop's Q is 2 Q.
    test sharp-resonance {crossing inside one grid step} -body {
        set g 1e-3
        set capacitance [expr {$g / (2 * $pi * 20e9)}]
        set elements {{VCCS s 0 n0 0 16e-3} {R s 0 1000}}
        foreach {source first second} {s a1 b1 b1 a2 b2} {
            lappend elements [list VCCS 0 $first $source 0 $g] [list VCCS $first 0 $second 0 $g] \
                [list R $first 0 [expr {1000 / $g}]] [list C $first 0 $capacitance] \
                [list VCCS 0 $second $first 0 $g] [list C $second 0 $capacitance]
        }
        set result [loop_figures $elements n0 b2]
        list [dict get $result found] [near [dict get $result f180] 20e9 1e-8] \
            [nearDb [dict get $result gain180_db] [expr {20 * log10(16e6)}] 1e-6] \
            [near [dict get $result q] 2000 1e-4]
    } -result {1 ok ok ok}

    # transfer
    test rc-divider {RC divider at its pole} -body {
        set resistance 1000.0
        set capacitance 1e-12
        set f [expr {1 / (2 * $pi * $resistance * $capacitance)}]
        lassign [transfer [list [list R in out $resistance] [list C out 0 $capacitance]] in out $f] re im
        list [expr {abs(hypot($re, $im) - sqrt(0.5)) < 1e-9}] [expr {abs(atan2($im, $re) * 180 / $pi + 45) < 1e-9}]
    } -result {1 1}

    test vccs-sense {gm*v(c+,c-) leaves out+ into the source} -body {
        lmap source {{VCCS out 0 in 0 2e-3} {VCCS 0 out in 0 2e-3} {VCCS out 0 0 in 2e-3}} {
            lassign [transfer [list $source {R out 0 500}] in out 1e6] re im
            format %.12f $re
        }
    } -result {-1.000000000000 1.000000000000 1.000000000000}

    test capacitive-divider {node with no conductance needs pivoting} -body {
        lassign [transfer {{C in out 1e-12} {C out 0 3e-12}} in out 1e9] re im
        list [near $re 0.25 1e-12] [expr {abs($im) < 1e-12}]
    } -result {ok 1}

    test node-ratio {ratio of two nodes} -body {
        near [node_ratio [ring {5e9 5e9 5e9} 16] n0 n3 n2 5e9] [expr {sqrt(2) / pow(16, 1 / 3.0)}] 1e-9
    } -result ok

    # hbt
    test hbt-topology {elements and nodes of one unit} -body {
        set got [byNodes [hbt q b c e $unit]]
        set expected {
            {R b q.bx} 10 {R e q.ei} 5 {R c q.ci} 2
            {G q.bx q.bi} 0.1 {G q.bi q.ei} 4e-4 {C q.bi q.ei} 20e-15 {C q.bx q.ei} 2e-15
            {G q.bi q.ci} 1e-8 {C q.bi q.ci} 5e-15 {C q.bx q.ci} 3e-15
            {C q.bx c} 1e-15 {C c 0} 4e-15
            {VCCS q.ci q.ei q.bi q.ei} 0.04 {G q.ci q.ei} 1e-5
        }
        list [expr {[lsort [dict keys $got]] eq [lsort [dict keys $expected]]}] \
            [lsort -unique [lmap {key value} $expected {near [dict get $got $key] $value 1e-12}]]
    } -result {1 ok}

    test hbt-gm {no extrinsic resistance and a huge gx: i_c/v_b is gm} -body {
        near [transconductance [dict replace $unit rbx 0 re 0 rcx 0 gx 1e3]] 0.04 0.01
    } -result ok

    test hbt-degenerated {base and emitter resistance} -body {
        # gm / (1 + gpi (rbx + 1/gx) + re (gm + gpi))
        near [transconductance $unit] [expr {0.04 / (1 + 4e-4 * (10 + 10) + 5 * (0.04 + 4e-4))}] 0.01
    } -result ok

    test hbt-units {four units equal four instances} -body {
        set source {{R in b 50} {R c 0 100} {R e 0 10} {C c 0 20e-15}}
        set grouped [concat $source [hbt q b c e $unit 4]]
        set separate $source
        foreach name {q1 q2 q3 q4} {
            set separate [concat $separate [hbt $name b c e $unit]]
        }
        set result {}
        foreach node {c e b} {
            lassign [transfer $grouped in $node 10e9] re1 im1
            lassign [transfer $separate in $node 10e9] re2 im2
            lappend result [expr {hypot($re1 - $re2, $im1 - $im2) <= 1e-9 * hypot($re2, $im2)}]
        }
        set result
    } -result {1 1 1}

    # bad inputs
    test bad-kind {unknown element kind} -body {
        failure {transfer {{L in out 1e-9} {R out 0 50}} in out 1e9}
    } -match glob -result {unknown element kind "L" in *}

    test bad-negative-r {negative resistance} -body {
        failure {transfer {{R in out -50} {R out 0 50}} in out 1e9}
    } -match glob -result {resistance must be positive in *}

    test bad-zero-r {zero resistance} -body {
        failure {transfer {{R in out 0} {R out 0 50}} in out 1e9}
    } -match glob -result {resistance must be positive in *}

    test bad-negative-c {negative capacitance} -body {
        failure {transfer {{R in out 50} {C out 0 -1e-15}} in out 1e9}
    } -match glob -result {capacitance must not be negative in *}

    test bad-value {non-numeric value} -body {
        failure {transfer {{R in out 50} {C out 0 1fF}} in out 1e9}
    } -result {non-numeric value "1fF" in {C out 0 1fF}}

    test bad-fields {wrong number of fields} -body {
        list [failure {transfer {{R in out} {R out 0 50}} in out 1e9}] \
            [failure {transfer {{VCCS out 0 in 1e-3} {R out 0 50}} in out 1e9}]
    } -match glob -result {{element {R in out} needs two nodes and a value} {element * needs four nodes and a gm}}

    test bad-out {output node absent} -body {
        failure {transfer {{R in out 50} {R out 0 50}} in nowhere 1e9}
    } -result {output node "nowhere" appears in no element}

    test bad-in {input node absent} -body {
        failure {transfer {{R in out 50} {R out 0 50}} nowhere out 1e9}
    } -result {input node "nowhere" appears in no element}

    test bad-singular {floating parts} -body {
        list [failure {transfer {{R in out 50} {R out 0 50} {C x y 1e-12}} in out 1e9}] \
            [failure {transfer {{R in out 50} {VCCS x 0 in 0 1e-3}} in out 1e9}] \
            [failure {transfer {{C in out 1e-12} {C out 0 1e-12}} in out 0}] \
            [failure {transfer {{R in out 0.5} {R out 0 0.5} {G out 0 -4}} in out 1e9}]
    } -result {{singular system: node "x" floats at 1000000000.0 Hz} {singular system: node "x" floats at 1000000000.0 Hz} {singular system: node "out" floats at 0.0 Hz} {singular system}}

    test bad-hbt-key {missing hbt key} -body {
        failure {hbt q b c e [dict remove $unit cbcp]}
    } -result {hbt q: missing parameter cbcp}

    test bad-hbt-value {non-numeric and negative hbt values} -body {
        list [failure {hbt q b c e [dict replace $unit gm fast]}] \
            [failure {hbt q b c e [dict replace $unit re -1]}] \
            [failure {hbt q b c e $unit 0}]
    } -result {{hbt q: parameter gm is not a non-negative number: "fast"} {hbt q: parameter re is not a non-negative number: "-1"} {units must be a positive integer, got "0"}}

    test bad-range {fmin above fmax} -body {
        failure {loop_figures [ring {5e9 5e9 5e9} 16] n0 n3 1e10 1e9}
    } -result {need 0 < fmin < fmax, got 10000000000.0 and 1000000000.0}
}

cleanupTests
