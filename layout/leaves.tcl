# Unit leaf cells (diodes, npn, resistor strings, MIM arrays) for layout/tile.tcl, drawn over the kit devices.
# MAG=layout/leaf DEVICES=build/devices magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leaves.tcl

proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# via area with both metals around it
set ::below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
set ::above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
proc V {via x1 y1 x2 y2} {
    set lo [dict get $::below $via]
    set hi [dict get $::above $via]
    set m 0.06
    R $lo [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    set m [expr {$via eq "via5" ? 0.36 : 0.06}]
    R $hi [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    R $via $x1 $y1 $x2 $y2
}
# stack of vias from metal n to metal k over one area
proc S {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {
        V via$n $x1 $y1 $x2 $y2
    }
}
proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}
proc pinlabel {text layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
}


gds readonly true
gds rescale false
foreach f [glob -directory $env(DEVICES) *.gds] { gds read $f }
set out $env(MAG)

proc diode {n} {
    load diode_$n
    set w [expr {6.7 + 1.85*($n-1)}]
    set x2 [expr {3.35 + 1.85*($n-1)}]
    place npn13g2_$n device 0 0
    place ptap1_unit tie 1.5 -4.14
    # base to collector
    R m1 -1.5 -1.26 -1.2 1.25
    R m1 -1.5 -1.26 -0.9 -1.02
    R m1 -1.5 1.02 -0.85 1.25
    # collector up to the cb rail
    R m1 -0.5 1.2 0.5 2.95
    R m2 -3.35 1.95 $x2 2.95
    V via1 -0.3 2.1 0.3 2.8
    R m2 -3.35 -0.6 $x2 0.6
    pinlabel cb m2 -3.35 1.95 $x2 2.95
    pinlabel e m2 -3.35 -0.6 $x2 0.6
    save $::out/diode_$n
}

# unit npn; the gain stage's keeps its collector rail short, over its own track only
proc npn {name {c1 -3.35} {c2 3.35} {b2 3.35}} {
    load $name
    place npn13g2_1 device 0 0
    place ptap1_unit tie 1.5 -4.14
    R m1 -0.5 1.2 0.5 2.95
    V via1 -0.3 2.1 0.3 2.8
    R m2 $c1 1.85 $c2 3.05
    R m1 -0.5 -2.9 0.5 -1.1
    V via1 -0.3 -2.75 0.3 -2.05
    R m2 -3.35 -2.9 $b2 -1.9
    R m2 -3.35 -0.8 3.35 0.8
    pinlabel c m2 $c1 1.85 $c2 3.05
    pinlabel b m2 -3.35 -2.9 $b2 -1.9
    pinlabel e m2 -3.35 -0.8 3.35 0.8
    save $::out/$name
}

# resistor string: n unit segments, cols per row, serpentine upward
proc res {name n cols {wide 0}} {
    load $name
    set pitchx 2.0
    set pitchy 2.22
    set cells {}
    for {set i 0} {$i < $n} {incr i} {
        set r [expr {$i / $cols}]
        set k [expr {$i % $cols}]
        set c [expr {$r % 2 ? $cols - 1 - $k : $k}]
        lappend cells [list [expr {$c*$pitchx}] [expr {$r*$pitchy}] $r]
        place rppd_unit seg_$i [expr {$c*$pitchx}] [expr {$r*$pitchy}]
    }
    set used B
    set half [expr {$wide ? 0.5 : -0.02}]
    for {set i 0} {$i < $n-1} {incr i} {
        lassign [lindex $cells $i] x y r
        lassign [lindex $cells $i+1] x2 y2 r2
        if {$r2 == $r} {
            set side [expr {$used eq "B" ? "T" : "B"}]
            set ya [expr {$side eq "B" ? -0.43 : 1.13}]
            R m1 [expr {min($x,$x2)+0.02}] [expr {$y+$ya}] [expr {max($x,$x2)+0.98}] [expr {$y+$ya+0.3}]
            set used $side
        } else {
            if {$used ne "B"} { error "string $name: segment $i cannot turn up" }
            R m1 [expr {$x-$half}] [expr {$y+1.13}] [expr {$x+1+$half}] [expr {$y2-0.13}]
            set used B
        }
    }
    # ends
    lassign [lindex $cells 0] x y
    endpin a $x $y B $wide
    lassign [lindex $cells end] x y
    endpin b $x $y [expr {$used eq "B" ? "T" : "B"}] $wide
    save $::out/$name
}
proc endpin {label x y side wide} {
    set h [expr {$wide ? 0.5 : -0.02}]
    set d [expr {$wide ? 0.75 : 0.35}]
    if {$side eq "B"} {
        R m1 [expr {$x-$h}] [expr {$y-0.6-$d}] [expr {$x+1+$h}] [expr {$y-0.13}]
        set y1 [expr {$y-0.5-$d}]; set y2 [expr {$y-0.5}]
    } else {
        R m1 [expr {$x-$h}] [expr {$y+1.13}] [expr {$x+1+$h}] [expr {$y+1.6+$d}]
        set y1 [expr {$y+1.5}]; set y2 [expr {$y+1.5+$d}]
    }
    set x1 [expr {$x + ($wide ? -0.4 : 0.15)}]
    set x2 [expr {$x + ($wide ? 1.4 : 0.85)}]
    V via1 $x1 $y1 $x2 $y2
    pinlabel $label m2 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
}

# MIM array: n units in rows of cols, plates joined. Top pins are TopMetal1 tabs dropped to Metal4
# above (t) or below (b) a column, bottom pins Metal5 tabs below a column (B) or Metal4 strips in
# column gaps, and side pins more strips on the bottom plate (gap -1 is the left edge). Strips run
# from height from to the top row.
proc caps {name n cols tabs gaps {sides {}} {from 0}} {
    load $name
    set rows [expr {($n + $cols - 1) / $cols}]
    for {set i 0} {$i < $n} {incr i} {
        set r [expr {$i / $cols}]
        set c [expr {$i % $cols}]
        place cmim_unit unit_$i [expr {5.8*$c}] [expr {5.8*$r}]
    }
    set xr [expr {5.8*($cols-1)}]
    set yr [expr {5.8*($rows-1)}]
    R m5 -0.6 -0.6 [expr {$xr+4.6}] [expr {$yr+4.6}]
    R m6 0.11 0.11 [expr {$xr+3.89}] [expr {$yr+3.89}]
    foreach {side c} $tabs {
        if {$side eq "B"} {
            set x1 [expr {5.8*$c+1.0}]; set x2 [expr {5.8*$c+3.5}]
            set ya -3.2; set yb -1.2
            R m5 $x1 $ya $x2 -0.6
            S 4 5 [expr {$x1+0.3}] [expr {$ya+0.3}] [expr {$x2-0.3}] [expr {$yb-0.3}]
            R m4 $x1 $ya $x2 $yb
            pinlabel bottom m4 $x1 $ya $x2 $yb
            continue
        }
        set x1 [expr {5.8*$c+0.5}]; set x2 [expr {5.8*$c+3.0}]
        if {$side eq "t"} {
            set ya [expr {$yr+5.2}]; set yb [expr {$yr+7.2}]
            R m6 $x1 [expr {$yr+3.5}] $x2 $yb
        } else {
            set ya -3.2; set yb -1.2
            R m6 $x1 $ya $x2 0.5
        }
        R m5 $x1 $ya $x2 $yb
        S 4 6 [expr {$x1+0.5}] [expr {$ya+0.35}] [expr {$x2-0.5}] [expr {$yb-0.35}]
        R m4 $x1 $ya $x2 $yb
        pinlabel top m4 $x1 $ya $x2 $yb
    }
    foreach label {bottom side} list [list $gaps $sides] {
        foreach c $list {
            set x1 [expr {5.8*$c+4.5}]; set x2 [expr {5.8*$c+5.3}]
            V via4 $x1 $from $x2 [expr {$yr+4.0}]
            pinlabel $label m4 [expr {$x1-0.06}] [expr {$from-0.06}] [expr {$x2+0.06}] [expr {$yr+4.06}]
        }
    }
    save $::out/$name
}

foreach n {1 2 3 4} { diode $n }
npn npn_unit
npn npn_gain -1.6 0.5 0.5
res res_3 3 1 1
res res_5 5 1 1
res res_6 6 6
res res_10 10 5
res res_10_column 10 1 1
res res_16 16 9
res res_20 20 5
caps cap_16 16 8 {t 6 t 7} {1}
# The gain stage's couplings reach their bottom plate at the inner edge beside the gain pair, and at
# the outer edge for the base bias, both over the upper rows only to keep the strips short.
caps cap_24 24 6 {b 5} {5} {-1} 12.0
caps cap_23 23 6 {b 2 B 3} {}
quit -noprompt
