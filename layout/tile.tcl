# SIZES=sizes/sil_vco_ring.tcl MAG=layout/leaf DEVICES=build/devices GDS=build/views/sil_loop_ring.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tile.tcl

proc fail {message} {
    global env
    if {[info exists env(GDS)] && $env(GDS) ne ""} {
        file delete -force $env(GDS)
    }
    puts stderr "tile: $message"
    exit 1
}

foreach key {SIZES MAG DEVICES GDS} {
    if {![info exists env($key)] || $env($key) eq ""} {
        fail "$key is not set"
    }
}
file delete -force $env(GDS)

# sizes
if {![file isfile $env(SIZES)]} {
    fail "no sizes file $env(SIZES)"
}
set text {}
foreach line [split [read [open $env(SIZES)]] \n] {
    if {![string match {#*} [string trim $line]]} {
        append text $line \n
    }
}
if {[catch {dict size $text}] || ![dict exists $text device] || ![dict exists $text unit npn13G2]} {
    fail "sizes file $env(SIZES) is garbled or lacks its unit or device section"
}
set sizes $text

proc units {name} {
    global sizes env
    if {![dict exists $sizes device $name units]} {
        fail "sizes file $env(SIZES) has no entry for device $name"
    }
    return [dict get $sizes device $name units]
}
proc nx {name} {
    global sizes
    set unit [dict get $sizes unit npn13G2]
    if {[dict exists $sizes device $name unit]} {
        set unit [dict merge $unit [dict get $sizes device $name unit]]
    }
    return [dict get $unit Nx]
}

# leaf cells: labels are pins, in um
proc leaf {name} {
    global env leaves
    if {[info exists leaves($name)]} {
        return $leaves($name)
    }
    set path [file join $env(MAG) $name.mag]
    if {![file isfile $path]} {
        fail "no leaf cell $path"
    }
    set scale 0.01
    set pins {}
    set count {}
    foreach line [split [read [open $path]] \n] {
        switch -glob -- $line {
            "magscale *" {
                set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
            }
            "use *" {
                dict incr count [lindex $line 1]
            }
            "rlabel *" {
                lassign $line - layer x1 y1 x2 y2 - label
                lappend pins $label [list [string map {metal m} $layer] {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
            }
        }
    }
    set leaves($name) [dict create pins $pins count $count]
    return $leaves($name)
}

# A leaf that stands for a whole device must hold exactly its units.
proc holds {name leafname unit} {
    set want [units $name]
    set have 0
    if {[dict exists [leaf $leafname] count $unit]} {
        set have [dict get [leaf $leafname] count $unit]
    }
    if {$have != $want} {
        fail "device $name: leaf $leafname holds $have units of $unit, the sizes file asks for $want"
    }
}

# drawing, in um
proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
set below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
set above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
proc V {via x1 y1 x2 y2} {
    global below above
    R [dict get $below $via] [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    R [dict get $above $via] [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    R $via $x1 $y1 $x2 $y2
}
set order {vcc vss vcas tail inp inn ep en btail gtailp gtailn otail outp outn}
proc label_port {name layer x1 y1 x2 y2} {
    global order
    R $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# placement: flip 1 mirrors a cell about its own vertical axis, 2 turns it by 180 degrees and 3
# mirrors it about its horizontal axis
set pins {}
set placed 0
proc place {leafname name x y flip nets} {
    global pins placed
    set orient [lindex {{} h 180 v} $flip]
    if {$orient eq ""} {
        getcell $leafname child 0 0 parent [um $x] [um $y]
    } else {
        getcell $leafname $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    incr placed
    foreach {pin net} $nets {
        set found 0
        foreach {label shape} [dict get [leaf $leafname] pins] {
            if {$label ne $pin} {
                continue
            }
            lassign $shape layer x1 y1 x2 y2
            if {$flip == 1 || $flip == 2} {
                lassign [list [expr {$x - $x2}] [expr {$x - $x1}]] x1 x2
            } else {
                lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] x1 x2
            }
            if {$flip >= 2} {
                lassign [list [expr {$y - $y2}] [expr {$y - $y1}]] y1 y2
            } else {
                lassign [list [expr {$y + $y1}] [expr {$y + $y2}]] y1 y2
            }
            lappend pins [list $net $layer $x1 $y1 $x2 $y2 $name]
            set found 1
        }
        if {!$found} {
            fail "leaf $leafname has no pin $pin"
        }
    }
}

# vertical Metal4 tracks, one a net and side
# The halves mirror exactly and vcc runs on the axis. btail has a track a side past the bridge, so
# that it sees xp and xn alike, and above the bridge bt runs left of vcc and btail (btail/u) right
# of it at the same distance, so that whatever vcc carries reaches both alike. A net's tracks are
# named net/suffix.
set tracks {
    vcc {0 3.0} bt {-2.9 0.9} btail {-4.3 0.9} btail/n {4.3 0.9} btail/u {2.9 0.9}
    xp {-5.9 1.2} xn {5.9 1.2} bm {-14.0 1.0} bm/n {14.0 1.0}
    lt1 {-16.2 1.0} lt2 {16.2 1.0} lb1 {-17.8 1.0} lb2 {17.8 1.0}
    gip {-8.46 0.9} gin {8.46 0.9} gtailp {-2.9 1.6} gtailn {2.9 1.6}
    gip/o {-43.26 0.9} gin/o {43.26 0.9}
    gcp {-5.5 1.0} gcn {5.5 1.0} outp {-22.0 1.2} outn {22.0 1.2}
}
set wide {vcc 1.2 outp 1.2 outn 1.2 gcp 1.2 gcn 1.2 gtailp 1.6 gtailn 1.6 xp 1.2 xn 1.2}

# unit devices and leaves
set needed {CX1 CX2 RX1 RX2 QB1 QB2 QB3 QB4 RT RA1 QL1 QL2 RA2 RA3 QL3 QL4 RA4
    CG1 CG2 RB1 RB2 QG1 QG2 RE CE RG1 RG2 QO1 QO2 RO1 RO2}
foreach name $needed {
    units $name
}
foreach name {QB1 QB2 QB3 QB4 QL1 QL2 QL3 QL4} {
    set n [nx $name]
    if {![file isfile [file join $env(MAG) diode_$n.mag]] || ![file isfile [file join $env(DEVICES) npn13g2_$n.gds]]} {
        fail "device $name: no leaf diode_$n or device npn13g2_$n for Nx $n"
    }
}
foreach name {QG1 QG2 QO1 QO2} {
    if {[nx $name] != 1} {
        fail "device $name: no leaf for Nx [nx $name]"
    }
}
foreach {name unit} {CX1 cap CX2 cap CG1 cap CG2 cap CE cap RX1 res RX2 res RT res RA1 res RA2 res RA3 res
        RA4 res RB1 res RB2 res RE res RG1 res RG2 res RO1 res RO2 res} {
    set leafname(${name}) ${unit}_[units $name]
    if {$name in {RB1 RB2}} {
        append leafname($name) _column
    }
    holds $name $leafname($name) [dict get {cap cmim_unit res rppd_unit} $unit]
}
foreach {p n} {RX1 RX2 RA1 RA3 RA2 RA4 RB1 RB2 RG1 RG2 RO1 RO2 CX1 CX2 CG1 CG2 QB1 QB2 QB3 QB4 QL1 QL3 QL2 QL4} {
    if {[units $p] != [units $n]} {
        fail "devices $p and $n differ in units ([units $p] and [units $n]), so the halves cannot mirror"
    }
}

set units [lsort [glob -nocomplain -directory $env(DEVICES) *.gds]]
if {[llength $units] == 0} {
    fail "no device GDS in $env(DEVICES)"
}
gds readonly true
gds rescale false
foreach path $units {
    gds read $path
}
addpath $env(MAG)
if {![file isfile [file join $env(MAG) sil_core_ring.mag]] || ![file isfile [file join $env(MAG) core_half.mag]]} {
    fail "no leaf cell sil_core_ring or core_half in $env(MAG)"
}
load sil_loop_ring -silent
if {[cellname list self] ne "sil_loop_ring"} {
    fail "could not open sil_loop_ring"
}

# core
getcell sil_core_ring child 0 0 parent 0um 0um
identify core

# coupling capacitors over the core; ep comes up on Metal4 from the core's Metal3
# Their Metal5 bottom plates are over 10 um wide and face each other over 11 um on the axis, so
# they must keep 0.6 um apart there (Mn.f), not the 0.21 um of narrow lines.
place $leafname(CX1) coupling_p -45.5 19.14 0 {bottom ep top xp}
place $leafname(CX2) coupling_n 45.5 19.14 1 {bottom en top xn}
foreach side {-1 1} {
    set x [expr {34.7 * $side}]
    V via3 [expr {$x-0.8}] 3.2 [expr {$x+0.8}] 4.4
    R m4 [expr {$x-0.9}] 3.0 [expr {$x+0.9}] 19.6
}

# bridge: top row QB1 QB2 (bt, xp/xn), bottom row QB3 QB4 (xp/xn, btail)
# QB2's collectors reach bt through the cb rails joined on the axis, so only QB1's go to the track.
set yb 35.81
set yt [expr {$yb + 8.6}]
set outer 0
foreach {name row flip nets} [list QB1 $yt 0 {cb bt e xp} QB3 $yb 0 {cb xp e btail} QB2 $yt 1 {cb - e xn} QB4 $yb 1 {cb xn e btail/n}] {
    set n [nx $name]
    set width [expr {6.7 + 1.85 * ($n - 1)}]
    for {set i 0} {$i < [units $name]} {incr i} {
        if {$flip} {
            place diode_$n [string tolower $name]_$i [expr {0.4 + $width * ($i + 1) - 3.35}] $row 1 $nets
        } else {
            place diode_$n [string tolower $name]_$i [expr {-0.4 - $width * ($i + 1) + 3.35}] $row 0 $nets
        }
    }
    set outer [expr {max($outer, 0.4 + $width * [units $name])}]
}
R m2 -0.5 [expr {$yt+1.95}] 0.5 [expr {$yt+2.95}]
R m2 -0.5 [expr {$yb-0.6}] 0.5 [expr {$yb+0.6}]

# ladder diodes beside the bridge, the bias resistors to xp and xn beyond them
set nl [nx QL1]
set lwidth [expr {6.7 + 1.85 * ($nl - 1)}]
set x [expr {$outer + 1.2 + $lwidth - 3.35}]
for {set i 0} {$i < [units QL1]} {incr i} {
    place diode_$nl ql1_$i [expr {-$x - $lwidth * $i}] $yt 0 {cb lt1 e bm}
    place diode_$nl ql2_$i [expr {-$x - $lwidth * $i}] $yb 0 {cb bm e lb1}
    place diode_$nl ql3_$i [expr {$x + $lwidth * $i}] $yt 1 {cb lt2 e bm/n}
    place diode_$nl ql4_$i [expr {$x + $lwidth * $i}] $yb 1 {cb bm/n e lb2}
}
set x [expr {$outer + 1.2 + $lwidth * [units QL1] + 1.5}]
place $leafname(RX1) bias_p [expr {-$x}] [expr {$yb + 1.95}] 1 {a bm b xp}
place $leafname(RX2) bias_n $x [expr {$yb + 1.95}] 0 {a bm/n b xn}

# bm joins across the axis under the bridge, away from bt
set y [expr {$yb - 2.6}]
R m3 -14.5 $y 14.5 [expr {$y + 0.9}]
V via3 -14.4 [expr {$y+0.15}] -13.6 [expr {$y+0.75}]
V via3 13.6 [expr {$y+0.15}] 14.4 [expr {$y+0.75}]
set pinsjoin [list [list bm m3 -14.5 $y -13.5 [expr {$y+0.9}] join] [list bm/n m3 13.5 $y 14.5 [expr {$y+0.9}] join]]

# btail steps in to btail/u over the bridge, and the left track runs as far for the mirror
set y [expr {$yt + 3.5}]
R m3 2.45 [expr {$y - 0.4}] 4.75 [expr {$y + 0.4}]
V via3 2.6 [expr {$y-0.28}] 3.2 [expr {$y+0.28}]
V via3 4.0 [expr {$y-0.28}] 4.6 [expr {$y+0.28}]
foreach net {btail btail/n btail/u} {
    lappend pinsjoin [list $net m3 0 [expr {$y - 0.4}] 0 [expr {$y + 0.4}] join]
}
set jog [list btail 2.45 [expr {$y - 0.4}] 4.75 [expr {$y + 0.4}]]

# ladder resistors over the bridge with RT between them, no f-rate net above this
set y [expr {$yt + 7.0}]
place $leafname(RA1) ladder_top_p -9.5 $y 1 {a bt b lt1}
place $leafname(RA3) ladder_top_n 9.5 $y 0 {a bt b lt2}
place $leafname(RT) feed -4.5 [expr {$y + 2.465}] 0 {a vcc b bt}
set y [expr {$y + 7.0}]
place $leafname(RA2) ladder_bottom_p -9.5 $y 1 {a btail/u b lb1}
place $leafname(RA4) ladder_bottom_n 9.5 $y 0 {a btail/u b lb2}

# gain stage coupling with its bottom plates at the inner edges and the gain stage between them
set ycg [expr {$y + 6.0}]
place $leafname(CG1) coupling_gain_p -42.36 $ycg 0 {top bt bottom gip side gip/o}
place $leafname(CG2) coupling_gain_n 42.36 $ycg 1 {top btail/u bottom gin side gin/o}
place $leafname(RB1) base_p -45.3 [expr {$ycg + 0.6}] 0 {a bm b gip/o}
place $leafname(RB2) base_n 45.3 [expr {$ycg + 0.6}] 1 {a bm/n b gin/o}
place $leafname(RE) degeneration -5.5 [expr {$ycg + 3.0}] 0 {a gtailp b gtailn}
set y [expr {$ycg + 19.0}]
for {set i 0} {$i < [units QG1]} {incr i} {
    place npn_gain gain_p_$i [expr {-4.5 - 6.7 * $i}] $y 0 {c gcp b gip e gtailp}
    place npn_gain gain_n_$i [expr {4.5 + 6.7 * $i}] $y 1 {c gcn b gin e gtailn}
}

# output stage with its loads outside, the gain stage's loads between it and the axis
set y [expr {$ycg + 28.5}]
set uo [units QO1]
for {set i 0} {$i < $uo} {incr i} {
    place npn_unit output_p_$i [expr {-10.35 - 6.7 * $i}] $y 0 {c outp b gcp}
    place npn_unit output_n_$i [expr {10.35 + 6.7 * $i}] $y 1 {c outn b gcn}
}
# otail joins the emitter rails across the axis on Metal2
label_port otail m2 -7.0 [expr {$y-0.8}] 7.0 [expr {$y+0.8}]
set x [expr {-10.35 - 6.7 * ($uo - 1) - 3.35}]
place $leafname(RO1) output_load_p [expr {$x - 5.1}] [expr {$y + 5.09}] 2 {a vcc b outp}
place $leafname(RO2) output_load_n [expr {5.1 - $x}] [expr {$y + 5.09}] 3 {a vcc b outn}
place $leafname(RG1) load_p -5.0 [expr {$y + 5.09}] 2 {a vcc b gcp}
place $leafname(RG2) load_n 5.0 [expr {$y + 5.09}] 3 {a vcc b gcn}

# emitter bypass on the axis, its tabs straight over the gtail tracks
set y [expr {$y + 9.9}]
place $leafname(CE) bypass -16.5 $y 0 {top gtailp bottom gtailn}
set top [expr {$y + 22.0}]

# routing: each pin reaches its net's track straight on Metal3
set metal3 [list [list bm -14.5 [lindex $pinsjoin 0 3] 14.5 [lindex $pinsjoin 0 5]] $jog]
set metal4 {}
foreach pin [concat $pins $pinsjoin] {
    lassign $pin net layer x1 y1 x2 y2 owner
    set base [regsub {/.*} $net {}]
    if {$net in {ep en -}} {
        continue
    }
    # Outer bridge units reach their tracks through the abutting rails of the inner ones.
    if {[regexp {^qb[1-4]_[1-9]} $owner]} {
        continue
    }
    if {![dict exists $tracks $net]} {
        fail "net $net of $owner has no track"
    }
    lassign [dict get $tracks $net] tx tw
    set t1 [expr {$tx - $tw / 2}]
    set t2 [expr {$tx + $tw / 2}]
    set h [expr {[dict exists $wide $base] ? [dict get $wide $base] : 0.9}]
    set ym [expr {($y1 + $y2) / 2}]
    set s1 [expr {max($y1 + 0.0, $ym - $h / 2)}]
    set s2 [expr {min($y2 + 0.0, $ym + $h / 2)}]
    if {$owner eq "join"} {
        lappend track_y($net) $y1 $y2
        continue
    }
    set via [expr {$layer eq "m2" ? "via2" : "via3"}]
    if {$x1 <= $t1 && $x2 >= $t2} {
        # over the track
        if {$layer eq "m2"} {
            V via2 [expr {$t1+0.12}] [expr {$s1+0.12}] [expr {$t2-0.12}] [expr {$s2-0.12}]
        }
        V via3 [expr {$t1+0.12}] [expr {$s1+0.12}] [expr {$t2-0.12}] [expr {$s2-0.12}]
        lappend metal3 [list $net $t1 $s1 $t2 $s2]
    } else {
        set cx [expr {min(max($tx, $x1 + 0.5), $x2 - 0.5)}]
        set a [expr {max($x1 + 0.1, $cx - 1.0)}]
        set b [expr {min($x2 - 0.1, $cx + 1.0)}]
        set r1 [expr {min($a - 0.1, $t1)}]
        set r2 [expr {max($b + 0.1, $t2)}]
        V $via $a [expr {$s1+0.12}] $b [expr {$s2-0.12}]
        R m3 $r1 [expr {$ym - $h/2}] $r2 [expr {$ym + $h/2}]
        V via3 [expr {$t1+0.12}] [expr {$ym-$h/2+0.12}] [expr {$t2-0.12}] [expr {$ym+$h/2-0.12}]
        lappend metal3 [list $net $r1 [expr {$ym - $h/2}] $r2 [expr {$ym + $h/2}]]
        if {$layer eq "m4" && $r2 - $r1 < 4.0} {
            R m4 $r1 $y1 $r2 $y2
        }
        if {$layer eq "m4"} {
            lappend metal4 [list $net $x1 $y1 $x2 $y2]
        }
    }
    lappend track_y($net) [expr {$ym - $h/2}] [expr {$ym + $h/2}]
}
foreach net [array names track_y] {
    lassign [dict get $tracks $net] tx tw
    set ys [lsort -real $track_y($net)]
    set ylo [lindex $ys 0]
    set yhi [lindex $ys end]
    if {$net eq "vcc"} {
        set ylo 2.9
    }
    R m4 [expr {$tx - $tw/2}] $ylo [expr {$tx + $tw/2}] $yhi
    lappend metal4 [list $net [expr {$tx - $tw/2}] $ylo [expr {$tx + $tw/2}] $yhi]
    set extent($net) [list $ylo $yhi]
}

# Shapes of two nets must keep 0.25 um apart; report the first pair that does not.
foreach {layer list} [list m3 $metal3 m4 $metal4] {
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] n1 a1 b1 c1 d1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] n2 a2 b2 c2 d2
            if {[regsub {/.*} $n1 {}] eq [regsub {/.*} $n2 {}]} {
                continue
            }
            if {$a1 < $c2 + 0.25 && $a2 < $c1 + 0.25 && $b1 < $d2 + 0.25 && $b2 < $d1 + 0.25} {
                fail "routing: $n1 and $n2 meet on $layer near [format %.2f,%.2f $a1 $b1]"
            }
        }
    }
}

# vcc from the core's Metal2 bus
V via2 -1.4 3.05 1.4 4.35
V via3 -1.4 3.05 1.4 4.35

# ports
label_port vcc m2 -0.8 2.8 0.8 4.6
label_port vss m1 -0.8 -6.3 0.8 -5.8
label_port vcas m2 -0.8 -5.5 0.8 -5.0
label_port tail m2 -0.8 -0.75 0.8 0.75
label_port inp m2 -14.0 -4.7 -13.0 -4.2
label_port inn m2 13.0 -4.7 14.0 -4.2
label_port ep m3 -36.8 3.0 -35.2 4.6
label_port en m3 35.2 3.0 36.8 4.6
foreach net {btail gtailp gtailn outp outn} {
    lassign [dict get $tracks $net] tx tw
    set yhi [lindex $extent($net) 1]
    label_port $net m4 [expr {$tx - $tw/2}] [expr {$yhi - 0.8}] [expr {$tx + $tw/2}] $yhi
}

# layout
file mkdir [file dirname $env(GDS)]
select top cell
gds write $env(GDS)
if {![file isfile $env(GDS)]} {
    fail "Magic wrote no $env(GDS)"
}
puts "tile: sil_loop_ring, $placed cells placed -> $env(GDS)"
quit -noprompt
