# Targets: a Tcl dict in a file, with whole-line comments
namespace eval gsizer::target {
    variable keys {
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
    variable branches {core bridge gain output bias}
}

proc gsizer::target::load {path} {
    set body [gsizer::util::read_dict $path target "key and value"]
    check $path $body
    return $body
}

proc gsizer::target::check {path target} {
    variable keys
    dict for {key value} $target {
        if {![dict exists $keys $key]} {
            error "target $path: unknown key $key"
        }
    }
    dict for {key kind} $keys {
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
    switch -- $kind {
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
