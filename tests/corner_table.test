# Known answers for scripts/corner_table.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts corner_table.tcl]
set cases [file join $root tests cases]

proc entry {summary row corner} {
    foreach item $summary {
        if {[dict get $item row] eq $row && [dict get $item corner] eq $corner} {
            return $item
        }
    }
    error "no $row at $corner"
}

test summary-known "mean, sigma and the ends of three samples" -body {
    set item [entry [corner_table::summarise [corner_table::read_values [file join $cases values_two_corners.csv]]] trip_offset typ]
    list [dict get $item runs] [dict get $item least] [dict get $item greatest] \
        [format %.3f [dict get $item mean]] [format %.3f [dict get $item sigma]] [dict get $item condition]
} -result {3 -10 30 10.000 20.000 vfd=2.3}

test summary-order "the least and greatest do not depend on the order of the samples" -body {
    set item [entry [corner_table::summarise [corner_table::read_values [file join $cases values_two_corners.csv]]] trip_offset slow]
    list [dict get $item least] [dict get $item greatest]
} -result {-25 5}

test summary-reversed "samples in the other order give the same ends" -body {
    set records [lreverse [corner_table::read_values [file join $cases values_two_corners.csv]]]
    set item [entry [corner_table::summarise $records] trip_offset slow]
    list [dict get $item least] [dict get $item greatest]
} -result {-25 5}

test summary-single "a single run has no sigma" -body {
    set item [entry [corner_table::summarise [corner_table::read_values [file join $cases values_two_corners.csv]]] ramp_fall slow]
    list [dict get $item runs] [dict get $item sigma] [dict get $item condition]
} -result {1 {} temp=-20}

test values-missing "a missing values file fails" -body {
    corner_table::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test values-garbled "a garbled value fails" -body {
    corner_table::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*unreadable value*}

test values-short "a short row fails" -body {
    corner_table::read_values [file join $cases values_short_row.csv]
} -returnCodes error -match glob -result {*4 fields*}

test verdicts-known "the verdict lines of a log are kept" -body {
    corner_table::verdicts [file join $cases sim_log.txt]
} -result {{row ramp_fall, met on the schematic: 1.4352 V (at least 1.1) at slow temp=-20}}

test verdicts-none "a log without verdicts fails" -body {
    corner_table::verdicts [file join $cases values_two_corners.csv]
} -returnCodes error -match glob -result {*no row verdicts*}

test rst-netlists-default "the table says by default that the DAC array is extracted" -body {
    set summary [corner_table::summarise [corner_table::read_values [file join $cases values_two_corners.csv]]]
    regexp {DAC array is simulated as its extracted layout} [corner_table::rst Title $summary {} "signoff sim x"]
} -result 1

test rst-netlists-given "a bench without the DAC array says what it simulated" -body {
    set summary [corner_table::summarise [corner_table::read_values [file join $cases values_two_corners.csv]]]
    set out [corner_table::rst Title $summary {} "signoff sim x" "Every block is simulated as its schematic."]
    list [regexp {DAC array} $out] [regexp {Every block is simulated as its schematic\.} $out]
} -result {0 1}

cleanupTests
