# Best-fit INL: the least-squares line of code against level, and each code's distance from it

namespace eval inl {}

# Returns the line's slope (codes per volt) and intercept, each level's INL in
# codes, and the INL of largest size with its sign
proc inl::best_fit {levels codes} {
    if {[llength $levels] != [llength $codes]} {
        error "inl: [llength $levels] levels for [llength $codes] codes"
    }
    if {[llength $levels] < 3} {
        error "inl: [llength $levels] levels, fewer than 3"
    }
    foreach value [concat $levels $codes] {
        if {![string is double -strict $value]} {
            error "inl: '$value' is not a number"
        }
    }
    set count [llength $levels]
    set meanLevel [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
    set meanCode [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach level $levels code $codes {
        set sxx [expr {$sxx + ($level - $meanLevel) ** 2}]
        set sxy [expr {$sxy + ($level - $meanLevel) * ($code - $meanCode)}]
    }
    if {$sxx <= 0} {
        error "inl: every level is the same"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$meanCode - $slope * $meanLevel}]
    set errors {}
    set worst 0.0
    foreach level $levels code $codes {
        set error [expr {$code - ($intercept + $slope * $level)}]
        lappend errors $error
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [dict create slope $slope intercept $intercept inl $errors worst $worst]
}

# Levels from a reset level down by a span, count of them, evenly spaced
proc inl::levels {reset span count} {
    if {![string is integer -strict $count] || $count < 3} {
        error "inl: $count levels, fewer than 3"
    }
    set levels {}
    for {set i 0} {$i < $count} {incr i} {
        lappend levels [expr {$reset - $span * $i / double($count - 1)}]
    }
    return $levels
}
