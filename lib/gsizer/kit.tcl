# Unit devices of the core at a corner, from the kit's models
namespace eval gsizer::kit {
    variable corners {
        tt        typ
        slow_hot  wcs
        fast_cold bcs
    }

    # npn13G2 series resistances in sg13g2_hbt_mod.lib, each the value at Nx=4 and the power
    # of 4/Nx it scales with, and the corner multipliers of cornerHBT.lib
    variable resistances {
        re  {7.13 1.0}
        rcx {13.0 1.0}
        rbx {6.93 0.95}
    }
    variable multipliers {
        typ {re 1.0  rcx 1.0  rbx 1.0}
        bcs {re 0.73 rcx 0.79 rbx 0.88}
        wcs {re 1.27 rcx 1.21 rbx 1.12}
    }

    # overlap capacitances of the same card at Nx=1, which the operating point leaves out:
    # cbeo = 8.0e-16*(Nx/4)^0.975 and cbco = 2.36e-15*(Nx/4)
    variable overlaps {cbeo 2.07e-16 cbco 5.9e-16}

    variable npn "npn13G2 Nx=1 le=0.9u we=0.07u"

    # Note that ngspice gives go as dIc/dVbc, so it reads negative and the output conductance is -go.
    variable vbic {gm go gpi gmu gx cbe cbex cbc cbcx cbep cbcp}
}

# Size step: the ring's unit devices at every role and temperature, with the extrinsic parts
proc gsizer::kit::ring_units {target bias corner folder} {
    lassign [gsizer::core::points $target [dict get $bias currents] [dict get $bias counts]] points index
    gsizer::util::say "kit: characterising [llength $points] unit-device points at $corner in $folder"
    dict create corner $corner index $index \
        characterised [characterise $corner $points $folder] \
        extrinsic [extrinsic $corner]
}

proc gsizer::kit::suffix {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner (tt, slow_hot or fast_cold)"
    }
    dict get $corners $corner
}

proc gsizer::kit::models {corner} {
    set suffix [suffix $corner]
    return [join [list \
        ".lib cornerHBT.lib hbt_$suffix" \
        ".lib cornerRES.lib res_$suffix" \
        ".lib cornerCAP.lib cap_$suffix"] \n]
}

proc gsizer::kit::extrinsic {corner} {
    variable resistances
    variable multipliers
    set scale [dict get $multipliers [suffix $corner]]
    set result {}
    foreach name {rbx re rcx} {
        lassign [dict get $resistances $name] value power
        dict set result $name [expr {$value * 4 ** $power * [dict get $scale $name]}]
    }
    variable overlaps
    dict merge $result $overlaps
}

proc gsizer::kit::check_points {points} {
    if {[llength $points] == 0} {
        error "characterise: no points"
    }
    foreach point $points {
        foreach key {temp ic vce} {
            if {[catch {dict get $point $key} value] || ![gsizer::util::finite $value]} {
                error "characterise: point {$point} has no numeric $key"
            }
        }
        dict with point {
            # A point at zero current has no operating point the servo can find.
            if {$ic <= 0} {
                error "characterise: ic $ic is not positive"
            }
            if {$vce < 0.3 || $vce > 2.0} {
                error "characterise: vce $vce is outside 0.3 to 2.0 V"
            }
            if {$temp < -55 || $temp > 150} {
                error "characterise: temperature $temp is outside -55 to 150 C"
            }
        }
    }
}

# One deck a temperature, holding the points at that temperature (by index) and one unit each
# of rppd and MIM.
proc gsizer::kit::deck {corner temp points indices} {
    variable npn
    variable vbic
    set lines [list "* unit devices at $corner, $temp C" [models $corner] ".temp $temp" ""]

    # unit npn13G2 on a current servo
    # The base follows node n, which is fed ic and drained by a copy of the collector current,
    # so the solution has the collector carrying exactly ic at vce.
    set nodesets {}
    foreach k $indices {
        set ic [dict get [lindex $points $k] ic]
        lappend lines \
            "Vc$k c$k 0 dc [dict get [lindex $points $k] vce]" \
            "XQ$k c$k b$k 0 0 $npn" \
            "Vi$k d$k b$k dc 0" \
            "Eb$k d$k 0 n$k 0 1" \
            "In$k 0 n$k dc $ic" \
            "Fn$k n$k 0 Vc$k -1" ""

        # At 0.1 uA and 125 C the servo did not converge from zero, so n starts at a rough vbe.
        set vbe [expr {0.877 + 0.0264 * log($ic / 1e-3) - 0.0008 * ($temp - 27)}]
        lappend nodesets "v(n$k)=[format %.3f $vbe]"
    }
    lappend lines ".nodeset $nodesets" ""

    # one rppd and one MIM unit
    lappend lines \
        "Vr r 0 dc 1" \
        "XR r 0 0 rppd w=1u l=1u" \
        "Vm m 0 dc 0 ac 1" \
        "XC m 0 cap_cmim w=4u l=4u" ""

    lappend lines .control "set num_threads=1" op \
        "let r_unit = 1/abs(i(Vr))" \
        "echo \"r_unit = \$&r_unit\""
    foreach k $indices {
        lappend lines \
            "let ic = -i(Vc$k)" \
            "echo \"ic_$k = \$&ic\"" \
            "echo \"vbe_$k = \$&v(b$k)\"" \
            "echo \"ib_$k = \$&i(Vi$k)\""
        foreach name $vbic {
            lappend lines "echo \"${name}_$k = \$&@q.xq$k.qnpn13g2\[$name\]\""
        }
    }
    lappend lines "ac lin 1 1e9 1e9" \
        "let c_unit = abs(i(Vm))/(2*pi*1e9)" \
        "echo \"c_unit = \$&c_unit\"" \
        .endc .end
    return "[join $lines \n]\n"
}

# One run a temperature keeps every instance at its own temperature. A single deck that steps
# option temp solves every point at every temperature, which took 9 s against 1 s for 144
# points at six temperatures.
proc gsizer::kit::characterise {corner points dir} {
    variable vbic
    suffix $corner
    check_points $points

    set groups {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        set temp [dict get [lindex $points $k] temp]
        set first [lsearch -exact -real [dict keys $groups] $temp]
        if {$first >= 0} {
            set temp [lindex [dict keys $groups] $first]
        }
        dict lappend groups $temp $k
    }

    set result {}
    set found {}
    set run 0
    dict for {temp indices} $groups {
        set names {r_unit c_unit}
        foreach k $indices {
            foreach name [list ic vbe ib {*}$vbic] {
                lappend names ${name}_$k
            }
        }
        set folder [file join $dir t$run]
        set log [gsizer::ngspice::run [deck $corner $temp $points $indices] $folder]
        if {[catch {gsizer::ngspice::figures $log $names} figures]} {
            error "characterise in $folder: $figures"
        }
        incr run

        dict set result temps $temp [dict filter $figures key r_unit c_unit]
        foreach k $indices {
            set point [lindex $points $k]
            set ic [dict get $point ic]
            set landed [dict get $figures ic_$k]
            set vbe [dict get $figures vbe_$k]

            # The servo can also settle on a false solution (vbe of -490 V at 1 nA, or 2.0 V
            # in deep saturation), so vbe is held to a plausible range.
            if {abs($landed - $ic) > 1e-5 * $ic || $vbe < 0.2 || $vbe > 1.5} {
                error "characterise: point $k found no operating point at $ic A (vbe $vbe V, ic $landed A)"
            }
            set values [dict create temp [dict get $point temp] ic $ic vce [dict get $point vce]]
            foreach name [list vbe ib {*}$vbic] {
                dict set values $name [dict get $figures ${name}_$k]
            }
            dict set found $k $values
        }
    }
    for {set k 0} {$k < [llength $points]} {incr k} {
        dict set result points $k [dict get $found $k]
    }
    return $result
}
