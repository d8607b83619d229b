# Sizes file: one entry a device, with the unit cells, the bench bias and the prediction
namespace eval gsizer::sizes {
    variable sections {unit bias device predicted}
}

# The file is left as it is when only its first line would change, so that a run that changes no
# size leaves the commit of the last change in place. Returns 1 when the file was written.
proc gsizer::sizes::write {path header sizes} {
    set body ""
    foreach section [dict keys $sizes] {
        append body "\n$section \{\n"
        set width [tcl::mathfunc::max 0 {*}[lmap key [dict keys [dict get $sizes $section]] {string length $key}]]
        dict for {key value} [dict get $sizes $section] {
            append body [format "    %-*s %s\n" $width $key [list $value]]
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
    return $body
}

# SPICE value from amperes or volts, kept as text so that no later step rounds it.
proc gsizer::sizes::milli {value} {
    format %gm [expr {$value * 1e3}]
}
