# Targets: a Tcl dict in a file, with whole-line comments
namespace eval gsizer::target {
    # keys of every target
    variable keys {
        core             core
        fout_ghz         {pair positive}
        swing_mvppd      positive
        current_limit_ma positive
        branch_ma        branches
        vce_max_v        positive
        vctrl_v          {pair any}
        vcc_v            {triple positive}
        temp_c           {triple any}
        area_um2         positive
    }

    # keys that only one core takes, checked as the keys above
    variable cores {
        ring          {}
        multivibrator {}
    }
    variable branches {core bridge gain output bias}
}

proc gsizer::target::load {path} {
    set body [gsizer::util::read_dict $path target "key and value"]
    check $path $body
    return $body
}

# Size step: the target, checked, and its bands and branches in one line
proc gsizer::target::size_step {path} {
    set target [load $path]
    lassign [dict get $target fout_ghz] fout_low fout_high
    gsizer::util::say [format "target: %s, output %g to %g GHz, core %g to %g GHz, branches %.1f of %g mA" \
        $path $fout_low $fout_high [expr {$fout_low / 2.0}] [expr {$fout_high / 2.0}] \
        [branch_total $target] [dict get $target current_limit_ma]]
    return $target
}

proc gsizer::target::core_names {} {
    variable cores
    dict keys $cores
}

# ring or multivibrator, as a message lists them
proc gsizer::target::choices {} {
    set names [core_names]
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] ", "] or [lindex $names end]"
}

# Sum of the branches in mA, which must stay within the supply current limit
proc gsizer::target::branch_total {target} {
    set total 0.0
    dict for {name current} [dict get $target branch_ma] {
        set total [expr {$total + $current}]
    }
    set limit [dict get $target current_limit_ma]
    if {$total > $limit} {
        error [format "infeasible target: the branches need %.1f mA, over the %g mA limit" $total $limit]
    }
    return $total
}

proc gsizer::target::check {path target} {
    variable keys
    variable cores
    set allowed $keys
    if {[dict exists $target core]} {
        check_value $path core core {} [dict get $target core]
        set allowed [dict merge $keys [dict get $cores [dict get $target core]]]
    }
    dict for {key value} $target {
        if {![dict exists $allowed $key]} {
            error "target $path: unknown key $key"
        }
    }
    dict for {key kind} $allowed {
        if {![dict exists $target $key]} {
            error "target $path: missing key $key"
        }
        check_value $path $key [lindex $kind 0] [lindex $kind 1] [dict get $target $key]
    }

    lassign [dict get $target fout_ghz] low high
    if {$low >= $high} {
        error "target $path: fout_ghz must rise, not $low to $high"
    }
    lassign [dict get $target vctrl_v] low high
    if {$low >= $high} {
        error "target $path: vctrl_v must rise, not $low to $high"
    }
    foreach key {vcc_v temp_c} {
        lassign [dict get $target $key] low middle high
        if {!($low < $middle && $middle < $high)} {
            error "target $path: $key must be low, nominal and high in that order"
        }
    }
}

proc gsizer::target::check_value {path key kind sign value} {
    variable branches
    variable cores
    switch -- $kind {
        core {
            if {![dict exists $cores $value]} {
                error "target $path: $key must be [choices], not '$value'"
            }
            return
        }
        positive { set numbers [list $value]; set sign positive; set count 1 }
        pair     { set numbers $value; set count 2 }
        triple   { set numbers $value; set count 3 }
        branches {
            if {[catch {dict size $value}] || [lsort [dict keys $value]] ne [lsort $branches]} {
                error "target $path: $key must give $branches"
            }
            set numbers [dict values $value]
            set count [llength $branches]
            set sign positive
        }
    }
    if {[catch {llength $numbers} length] || $length != $count} {
        error "target $path: $key must hold $count number(s), not '$value'"
    }
    foreach number $numbers {
        if {![gsizer::util::finite $number]} {
            error "target $path: $key must be numeric, not '$number'"
        }
        if {$sign eq "positive" && $number <= 0} {
            error "target $path: $key must be positive, not $number"
        }
    }
}
