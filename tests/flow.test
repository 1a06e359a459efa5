# Known answers for the figures that flow/run.tcl reads from its reports

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow report.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# Router
test flow-route-clean "a clean route reads as zero, whatever earlier iterations left" -body {
    router_violations [case flow_drc_clean.rpt] [case flow_route_clean.log]
} -result 0

test flow-route-three "three listed violations read as three" -body {
    router_violations [case flow_drc_three.rpt] [case flow_route_three.log]
} -result 3

test flow-route-disagree "a report that disagrees with the log fails" -body {
    router_violations [case flow_drc_three.rpt] [case flow_route_four.log]
} -returnCodes error -match glob -result {*ends with 4 violations*}

test flow-route-unfinished "a log without a completed route fails" -body {
    router_violations [case flow_drc_clean.rpt] [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*completed detailed route*}

test flow-route-garbled "a cut report fails" -body {
    router_violations [case flow_drc_garbled.rpt] [case flow_route_three.log]
} -returnCodes error -match glob -result {*unread line*}

test flow-route-missing "a missing report fails" -body {
    router_violations [case no_such_report.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {*missing report*}

# Timer
test flow-sta-slow "setup, hold and cells of one corner" -body {
    timing_figures [case flow_sta_slow.log]
} -result {setup 35.842 hold 0.350 cells 1894}

test flow-sta-negative "a violated hold keeps its sign" -body {
    dict get [timing_figures [case flow_sta_fast.log]] hold
} -result -0.021

test flow-sta-garbled "an infinite slack, as from an unconstrained design, fails" -body {
    timing_figures [case flow_sta_garbled.log]
} -returnCodes error -match glob -result {*gives setup as 'INF'*}

test flow-sta-twice "two hold lines fail" -body {
    timing_figures [case flow_sta_twice.log]
} -returnCodes error -match glob -result {*2 lines for hold*}

test flow-sta-no-hold "a report without hold fails" -body {
    timing_figures [case flow_sta_no_hold.log]
} -returnCodes error -match glob -result {*0 lines for hold*}

test flow-sta-missing "a missing log fails" -body {
    timing_figures [case no_such_sta.log]
} -returnCodes error -match glob -result {*missing report*}

# Worst of the corners
test flow-worst-setup "the lesser setup slack, in both orders" -body {
    list [worst {35.842 38.094}] [worst {38.094 35.842}]
} -result {35.842 35.842}

test flow-worst-hold "a negative hold slack wins, in both orders" -body {
    list [worst {0.350 -0.021}] [worst {-0.021 0.350}]
} -result {-0.021 -0.021}

test flow-worst-corners "both corners' logs, in both orders" -body {
    set slow [timing_figures [case flow_sta_slow.log]]
    set fast [timing_figures [case flow_sta_fast.log]]
    list [worst [list [dict get $slow setup] [dict get $fast setup]]] \
        [worst [list [dict get $fast hold] [dict get $slow hold]]]
} -result {35.842 -0.021}

test flow-worst-empty "no corner at all fails" -body {
    worst {}
} -returnCodes error -match glob -result {*no values*}

cleanupTests
