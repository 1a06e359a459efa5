# Known answers for benches/buffer_offset.tcl and scripts/offset_levels.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches buffer_offset.tcl]
source [file join $root scripts offset_levels.tcl]
set cases [file join $root tests cases]

proc fixed {values} {
    lmap value $values {format %.3f $value}
}

# sweep and offsets

# Inputs sit 1 mV above the swept level, so an offset taken from the level is 1 mV off
test offsets-known "output less input at each level" -body {
    fixed [buffer_offset::offsets [buffer_offset::read_sweep [file join $cases offset_sweep.txt]] 1.1 1.25]
} -result {1.100 2.000 1.150 -3.000 1.200 5.000 1.250 1.000}

test sweep-missing "a missing sweep fails" -body {
    buffer_offset::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test sweep-garbled "a garbled output fails" -body {
    buffer_offset::read_sweep [file join $cases offset_sweep_garbled.txt]
} -returnCodes error -match glob -result {*unreadable number*}

test sweep-short "a row without its output fails" -body {
    buffer_offset::read_sweep [file join $cases offset_sweep_short.txt]
} -returnCodes error -match glob -result {*fields*}

test sweep-skewed "input and output of different levels on one row fail" -body {
    buffer_offset::read_sweep [file join $cases offset_sweep_skewed.txt]
} -returnCodes error -match glob -result {*on one row*}

test offsets-truncated "a sweep that stops short of the last level fails" -body {
    buffer_offset::offsets [buffer_offset::read_sweep [file join $cases offset_sweep_truncated.txt]] 1.1 1.25
} -returnCodes error -match glob -result {*not 1.1 to 1.25 V*}

test offsets-bench-range "the bench's range is 1.1 to 2.45 V" -body {
    buffer_offset::offsets [buffer_offset::read_sweep [file join $cases offset_sweep.txt]]
} -returnCodes error -match glob -result {*not 1.1 to 2.45 V*}

test offsets-falling "levels out of order fail" -body {
    buffer_offset::offsets {{1.2 1.2 1.2} {1.1 1.1 1.1}} 1.2 1.1
} -returnCodes error -match glob -result {*follows*}

# summary

test summary-known "least, greatest and spread of the sweep" -body {
    set summary [buffer_offset::summary [buffer_offset::offsets [buffer_offset::read_sweep [file join $cases offset_sweep.txt]] 1.1 1.25]]
    fixed [dict values $summary]
} -result {-3.000 1.150 5.000 1.200 8.000}

test summary-extremes-first "extremes at the first levels" -body {
    fixed [dict values [buffer_offset::summary {1.1 -4.0 1.2 6.0 1.3 1.0 1.4 0.5}]]
} -result {-4.000 1.100 6.000 1.200 10.000}

test summary-extremes-last "extremes at the last levels" -body {
    fixed [dict values [buffer_offset::summary {1.1 0.5 1.2 1.0 1.3 6.0 1.4 -4.0}]]
} -result {-4.000 1.400 6.000 1.300 10.000}

test summary-one-sign "a spread of offsets of one sign" -body {
    fixed [dict values [buffer_offset::summary {1.1 -1.0 1.2 -3.5 1.3 -2.0}]]
} -result {-3.500 1.200 -1.000 1.100 2.500}

test summary-empty "no levels fail" -body {
    buffer_offset::summary {}
} -returnCodes error -match glob -result {*no levels*}

test step-larger-first "a large fall before a small rise" -body {
    buffer_offset::largest_step {1.1 0.0 1.15 -2.0 1.2 -1.0 1.25 -1.5}
} -result {1.15 -2.0}

test step-larger-last "a small rise before a large fall" -body {
    buffer_offset::largest_step {1.1 0.0 1.15 0.5 1.2 0.75 1.25 -2.25}
} -result {1.25 -3.0}

test step-from "steps below the lower bound are left out" -body {
    buffer_offset::largest_step {1.3 4.0 1.35 0.0 1.4 0.25 1.45 -0.25} 1.35
} -result {1.45 -0.5}

test step-none "no step above the bound fails" -body {
    buffer_offset::largest_step {1.3 4.0 1.35 0.0} 1.35
} -returnCodes error -match glob -result {*no steps*}

# The ramp's levels start at 1.2 V here, so its largest step is the fall into 1.25 V
test figures-known "every figure of the hand-written sweep" -setup {
    set buffer_offset::last 1.25
    set buffer_offset::rampLow 1.2
} -body {
    set figures [buffer_offset::figures [file join $cases offset_sweep.txt]]
    dict map {name value} $figures {format %.3f $value}
} -cleanup {
    set buffer_offset::last 2.45
    set buffer_offset::rampLow 1.35
} -result {offset_1v10_mv 2.000 offset_1v15_mv -3.000 offset_1v20_mv 5.000 offset_1v25_mv 1.000 step_greatest_mv 8.000 level_step_v 1.200 step_ramp_mv 4.000 offset_least_mv -3.000 level_least_v 1.150 offset_greatest_mv 5.000 level_greatest_v 1.200 spread_mv 8.000}

test level-name "figure names of levels" -body {
    list [buffer_offset::level_name 1.1] [buffer_offset::level_name 2.45] [buffer_offset::level_name 1.9999999]
} -result {offset_1v10_mv offset_2v45_mv offset_2v00_mv}

# level table

# Rows of an RST list-table, each a list of its cells
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        }
    }
    return $rows
}

test log-known "offsets of one run, other figures left out" -body {
    offset_levels::read_log [file join $cases offset_record typ post.log]
} -result {1.10 0.0094893 1.15 -0.0093794 1.20 0.0092698}

test log-missing "a missing post log fails" -body {
    offset_levels::read_log [file join $cases offset_record fast post.log]
} -returnCodes error -match glob -result {*no post log*}

test log-garbled "a garbled offset fails" -body {
    offset_levels::read_log [file join $cases offset_record_garbled typ post.log]
} -returnCodes error -match glob -result {*unreadable offset*}

test log-empty "a log without offsets fails" -body {
    offset_levels::read_log [file join $cases offset_record typ run.log]
} -returnCodes error -match glob -result {*no offsets*}

test cpu-known "CPU of nominal and mismatch runs" -body {
    lassign [offset_levels::cpu [file join $cases offset_record]] seconds runs
    list [format %.2f $seconds] $runs
} -result {10.00 3}

test cpu-none "a folder without run logs fails" -body {
    offset_levels::cpu [file join $cases offset_record typ]
} -returnCodes error -match glob -result {*no run logs*}

test table-known "levels as rows, corners as columns, a level one corner lacks as a dash" -body {
    lassign [offset_levels::rst [file join $cases offset_record] {typ slow_cold}] out missing
    list [llength $missing] [table_rows $out]
} -result {0 {{{Input (V)} typ slow_cold} {1.10 0.009489 0.00171} {1.15 -0.009379 0.0036} {1.20 0.00927 -}}}

test table-missing-corner "a corner without a log is named and counted" -body {
    lassign [offset_levels::rst [file join $cases offset_record] {typ fast}] out missing
    list [llength $missing] [regexp {No offsets from fast \(no post log} $out]
} -result {1 1}

test table-garbled "a garbled corner is named and counted" -body {
    lassign [offset_levels::rst [file join $cases offset_record_garbled] {typ}] out missing
    list [llength $missing] [regexp {No offsets from typ .*unreadable offset} $out]
} -result {1 1}

cleanupTests
