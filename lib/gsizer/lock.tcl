# Adler's condition: the core locks when Einj/E exceeds 2Q
namespace eval gsizer::lock {}

# einj is "" while no bridge exists; an undecided margin never counts as a lock.
proc gsizer::lock::verdict {q einj {require 0}} {
    if {![gsizer::util::finite $q] || $q <= 0} {
        error "lock: Q must be a positive number, not '$q'"
    }
    if {$einj eq ""} {
        return [dict create margin "" verdict "not available, Einj/E is not predicted" \
            refuse [expr {$require ? 1 : 0}]]
    }
    if {![gsizer::util::finite $einj] || $einj < 0} {
        error "lock: Einj/E must be a number of at least 0, not '$einj'"
    }
    set margin [expr {$einj / (2.0 * $q)}]
    set locks [expr {$margin >= 1.0}]
    dict create margin $margin \
        verdict [expr {$locks ? "locks" : "does not lock"}] \
        refuse [expr {$require && !$locks}]
}
