# Known answers for the record readers (scripts/records.tcl) and the plots' data (scripts/plots.tcl)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# values.csv

test values-known "corner, condition and sample of each line" -body {
    set records [records::values [case records_values.csv]]
    set first [lindex $records 0]
    list [llength $records] [dict get $first row] [dict get $first corner] [dict get $first condition] \
        [dict get $first sample] [dict get $first value] [dict get $first unit]
} -result {6 trip_offset typ vfd=2.3 2 -12.5 mV}

test values-plain "a place without condition or sample" -body {
    set record [lindex [records::values [case records_values.csv]] end]
    list [dict get $record corner] [dict get $record condition] [dict get $record sample] [dict get $record netlist]
} -result {fast {} {} schematic}

test values-sample-only "a sample without condition, from an extracted layout" -body {
    set record [lindex [records::values [case records_values.csv]] 4]
    list [dict get $record corner] [dict get $record condition] [dict get $record sample] [dict get $record netlist]
} -result {typ {} 10 layout}

test values-missing "a missing values file fails" -body {
    records::values [case no_such_values.csv]
} -returnCodes error -match glob -result {*no file*}

test values-garbled "a value with its unit in it fails" -body {
    records::values [case records_values_garbled.csv]
} -returnCodes error -match glob -result {*unreadable value*}

test values-header "another separator fails at the header" -body {
    records::values [case records_values_header.csv]
} -returnCodes error -match glob -result {*unexpected header*}

# table.md

test table-known "rows, their worst place and status" -body {
    set rows [records::table [case records_table.md]]
    list [llength $rows] [dict get [lindex $rows 0] worst] [dict get [lindex $rows 0] where] \
        [dict get [lindex $rows 0] status] [dict get [lindex $rows 1] worst] [dict get [lindex $rows 1] status]
} -result {2 1.435 {slow temp=-20} {met on the schematic} {} {not measured}}

test table-garbled "a row with cells missing fails" -body {
    records::table [case records_table_garbled.md]
} -returnCodes error -match glob -result {*6 cells*}

test table-not-markdown "a values file read as a table fails" -body {
    records::table [case records_values.csv]
} -returnCodes error -match glob -result {*unexpected header*}

# run logs

test ramp-known "level and slope of each window" -body {
    records::ramp_windows [case records_ramp.log]
} -result {{1 2.34778 23.9954 0} {2 2.29778 23.9941 -0.00523072}}

test ramp-garbled "a window with no number fails" -body {
    records::ramp_windows [case records_ramp_garbled.log]
} -returnCodes error -match glob -result {*unreadable window*}

test ramp-none "a log without windows fails" -body {
    records::ramp_windows [case records_search.log]
} -returnCodes error -match glob -result {*no ramp windows*}

test search-known "trim, codes and FD gap of each pair, in order" -body {
    records::search_pairs [case records_search.log]
} -result {{128 389 255.97} {192 259 255.97} {195 256 255.98}}

test search-garbled "a pair without its code count fails" -body {
    records::search_pairs [case records_search_garbled.log]
} -returnCodes error -match glob -result {*unreadable pair*}

test printed-known "the last figure of a name counts" -body {
    set figures [records::printed [case records_printed.log]]
    list [dict get $figures isink_na] [dict get $figures buffer_noise_uv] [dict get $figures core_walk_uv] [dict exists $figures TEMP]
} -result {4.07357e+02 1.2e+02 7.127949e+01 0}

test printed-garbled "a figure that is not a number fails" -body {
    records::printed [case records_printed_garbled.log]
} -returnCodes error -match glob -result {*unreadable figure*}

# limits

test limits-known "spec rows with their limits and corners" -body {
    set rows [records::limits [case records_limits.toml]]
    set fall [lindex $rows 0]
    set span [lindex $rows 1]
    list [llength $rows] [dict get $fall name] [dict get $fall min] [dict get $fall max] [dict get $fall corners] \
        [dict get $fall stretch] [dict get $span max] [dict get $span stretch] [dict get $span corners]
} -result {2 ramp_fall 1.1 {} slow 0 258 1 {}}

test limits-garbled "a limit that is not a number fails" -body {
    records::limits [case records_limits_garbled.toml]
} -returnCodes error -match glob -result {*not a number*}

# plot data

test histogram-known "bins of 4 from the least value up, empty bins kept" -body {
    plots::histogram {-9 -7.9 -0.5 0 3.99 4 11} 4.0
} -result {{-12.0 1} {-8.0 1} {-4.0 1} {0.0 2} {4.0 1} {8.0 1}}

test histogram-order "the same values in the other order bin alike" -body {
    plots::histogram [lreverse {-9 -7.9 -0.5 0 3.99 4 11}] 4.0
} -result {{-12.0 1} {-8.0 1} {-4.0 1} {0.0 2} {4.0 1} {8.0 1}}

test histogram-empty "no values fails" -body {
    plots::histogram {} 4.0
} -returnCodes error -match glob -result {*no values*}

test samples-order "samples come back in sample order" -body {
    plots::samples [records::values [case records_values.csv]] trip_offset typ vfd=2.3
} -result {7.25 -12.5}

test samples-missing "a corner without samples fails" -body {
    plots::samples [records::values [case records_values.csv]] trip_offset fast vfd=2.3
} -returnCodes error -match glob -result {*no trip_offset at fast*}

cleanupTests
