# Sizes file: the core, then one entry a device, with the unit cells, the bench bias and the prediction
namespace eval gsizer::sizes {
    variable sections {unit bias device predicted}
    variable optional {wiring}
}

# Size step: the ring's devices, bias and prediction, written to the sizes file
proc gsizer::sizes::write_ring {path target_path cut loop window lock} {
    set design [dict get $cut design]
    set currents [dict get $design currents]
    set counts [dict get $design counts]
    set drops [dict get $window drops]
    set summary [dict get $window summary]
    set figures [dict get $loop figures]
    set nominal_vce [dict get $loop nominal_vce]

    # bench bias
    set bias [dict create \
        itail [milli [dict get $currents itail]] \
        ifollow [milli [dict get $currents ifollow]]]
    foreach key {itail0 itail1 ifollow0 ifollow1 ibridge igain ioutput} {
        dict set bias $key [milli [dict get $currents $key]]
    }
    dict set bias vcasdrop [dict get $design vcasdrop]
    dict set bias degeneration_pair_tail [format %.2f [dict get $drops pair_tail]]
    dict set bias degeneration_follower_tail [format %.2f [dict get $drops follower_tail]]

    # prediction
    set predicted [dict create \
        gain_db [format %.2f [dict get $figures gain_db]] \
        f180_ghz [format %.3f [dict get $loop f180]] \
        gain180_db [format %.2f [dict get $figures gain180_db]] \
        q [format %.3f [dict get $figures q]] \
        swing_core_mvppd [format %.0f [dict get $figures swing_mvppd]] \
        swing_switched_mvppd [format %.0f [dict get $cut swing_switched_mvppd]] \
        f180_vctrl_low_ghz [dict get $loop ends low] \
        f180_vctrl_high_ghz [dict get $loop ends high] \
        band_low_ghz [dict get $loop band low_ghz] \
        band_high_ghz [dict get $loop band high_ghz] \
        band_misses [dict get $loop band misses] \
        vce_pair_v [format %.3f [dict get $nominal_vce pair]] \
        vce_cascode_v [format %.3f [dict get $nominal_vce cascode]] \
        vce_follower_v [format %.3f [dict get $nominal_vce follower]] \
        vce_follower_peak_v [format %.3f [dict get $loop follower_peak]] \
        vce_peak_v [format %.3f [dict get $summary high high]] \
        vce_peak_at [gsizer::firstcut::describe [dict get $summary high]] \
        window_misses [llength [dict get $summary failed]]]
    dict for {tail range} [dict get $window tails] {
        dict set predicted tail_v_$tail [lmap level $range {format %.2f $level}]
    }
    if {[dict get $lock einj] eq ""} {
        dict set predicted einj_ratio "not available"
        dict set predicted lock_margin "not available"
    } else {
        dict set predicted einj_ratio [format %.3f [dict get $lock einj]]
        dict set predicted lock_margin [format %.3f [dict get $lock margin]]
    }
    dict set predicted lock_verdict [dict get $lock verdict]

    # devices
    set sizes [dict create core ring \
        unit {npn13G2 {Nx 1 le 0.9u we 0.07u} rppd {w 1u l 1u} cap_cmim {w 4u l 4u}} \
        bias $bias device {} predicted $predicted]
    dict for {name role} $gsizer::firstcut::roles {
        lassign $role cell count about
        dict set sizes device $name [dict create cell $cell units [dict get $counts $count] role $about]
    }
    save $path $target_path $sizes
}

# The sizes of any core, written with the target and commit in the first line
proc gsizer::sizes::save {path target_path sizes} {
    if {[write $path "sil_vco sizes, written by gradient-sizer from $target_path at [gsizer::util::commit]" $sizes]} {
        gsizer::util::say "sizes: wrote $path"
    } else {
        gsizer::util::say "sizes: $path holds these sizes already, left as it is"
    }
}

# The file is left as it is when only its first line would change, so that a run that changes no
# size leaves the commit of the last change in place. Returns 1 when the file was written.
proc gsizer::sizes::write {path header sizes} {
    variable sections
    variable optional
    set body ""
    foreach key [dict keys $sizes] {
        if {$key ni $sections && $key ni $optional} {
            append body "\n$key [list [dict get $sizes $key]]\n"
            continue
        }
        append body "\n$key \{\n"
        set width [tcl::mathfunc::max 0 {*}[lmap name [dict keys [dict get $sizes $key]] {string length $name}]]
        dict for {name value} [dict get $sizes $key] {
            append body [format "    %-*s %s\n" $width $name [list $value]]
        }
        append body "\}\n"
    }
    if {[file isfile $path]} {
        set channel [open $path r]
        set old [::read $channel]
        close $channel
        if {[string match "# *" $old] && [string range $old [string first \n $old]+1 end] eq $body} {
            return 0
        }
    }
    gsizer::util::write_atomic $path "# $header\n$body"
    return 1
}

proc gsizer::sizes::read {path} {
    variable sections
    set body [gsizer::util::read_dict $path sizes sections]
    if {![dict exists $body core]} {
        error "sizes $path: no core entry ([gsizer::target::choices])"
    }
    if {[dict get $body core] ni [gsizer::target::core_names]} {
        error "sizes $path: core must be [gsizer::target::choices], not '[dict get $body core]'"
    }
    foreach section $sections {
        if {![dict exists $body $section] || [catch {dict size [dict get $body $section]}]} {
            error "sizes $path: missing or garbled section $section"
        }
    }
    dict for {name entry} [dict get $body device] {
        if {[catch {dict get $entry cell} cell] || [catch {dict get $entry units} units]} {
            error "sizes $path: device $name needs a cell and units"
        }
        if {![string is integer -strict $units] || $units < 1} {
            error "sizes $path: device $name has $units units, not a whole number of at least 1"
        }
        if {[dict exists $entry strings]} {
            set strings [dict get $entry strings]
            if {![string is integer -strict $strings] || $strings < 1} {
                error "sizes $path: device $name has $strings strings, not a whole number of at least 1"
            }
        }
        if {![dict exists $body unit $cell]} {
            error "sizes $path: device $name is of cell $cell, which the unit section lacks"
        }
        if {[dict exists $entry unit]} {
            if {[catch {dict size [dict get $entry unit]}]} {
                error "sizes $path: device $name has a garbled unit override"
            }
            dict for {key value} [dict get $entry unit] {
                if {![dict exists $body unit $cell $key]} {
                    error "sizes $path: device $name overrides $key, which unit $cell lacks"
                }
                if {$key eq "Nx" && (![string is integer -strict $value] || $value < 1)} {
                    error "sizes $path: device $name has Nx $value, not a whole number of at least 1"
                }
            }
        }
    }
    if {[dict exists $body wiring]} {
        if {[catch {dict size [dict get $body wiring]}]} {
            error "sizes $path: garbled section wiring"
        }
        dict for {net farads} [dict get $body wiring] {
            if {![regexp {^[0-9.]+f$} $farads]} {
                error "sizes $path: wiring of $net is $farads, not a number of fF such as 15f"
            }
        }
    }
    return $body
}

# SPICE value from amperes or volts, kept as text so that no later step rounds it.
proc gsizer::sizes::milli {value} {
    format %gm [expr {$value * 1e3}]
}
