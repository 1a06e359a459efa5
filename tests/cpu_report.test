# Known answers for tests/cpu_report.tcl's reading of an ngspice log

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] cpu_report.tcl]

test one-analysis "one analysis gives its time and timepoints" -body {
    cpu::read_log "Total analysis time (seconds) = 12.5\nTransient timepoints = 300\n"
} -result {12.5 300}

test two-analyses "two analyses add up, not only the first" -body {
    cpu::read_log "Total analysis time (seconds) = 1893.5\nTransient timepoints = 52627\nTotal analysis time (seconds) = 436.5\nTransient timepoints = 12511\n"
} -result {2330.0 65138}

test two-analyses-reversed "the same two in the other order give the same sums" -body {
    cpu::read_log "Total analysis time (seconds) = 436.5\nTransient timepoints = 12511\nTotal analysis time (seconds) = 1893.5\nTransient timepoints = 52627\n"
} -result {2330.0 65138}

test no-points "an analysis without a transient has no timepoints" -body {
    cpu::read_log "Total analysis time (seconds) = 0.25\n"
} -result {0.25 -}

test no-time "a log without a time fails" -body {
    cpu::read_log "Transient timepoints = 300\n"
} -returnCodes error -match glob -result {*no analysis time*}

test garbled-time "a time that is not a number fails" -body {
    cpu::read_log "Total analysis time (seconds) = 12,5\n"
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
