# Known answers for scripts/datasheet_table.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_table.tcl]
set cases [file join $root tests cases]

proc specs {} {
    global cases
    return [datasheet::specs [list [file join $cases records_limits.toml]]]
}

test limit-text "limits with both ends, a lower end and an upper end" -body {
    list [datasheet::limit {min 253 max 259 unit codes}] [datasheet::limit {min 1.1 max {} unit V}] \
        [datasheet::limit {min {} max 2 unit %}]
} -result {{253 to 259 codes} {>= 1.1 V} {<= 2 %}}

test span-order "least and greatest do not depend on the order" -body {
    list [datasheet::span {-31.494 11.559 0.5}] [datasheet::span {11.559 0.5 -31.494}] [datasheet::span {256.02}]
} -result {{-31.494 to 11.559 (3 runs)} {-31.494 to 11.559 (3 runs)} 256.02}

test results-first-record "a row comes from the first folder that holds it, with its status" -body {
    set results [datasheet::results [specs] [list [file join $cases record_mc] "make mc" [file join $cases record_corners] "make corners"]]
    set fall [lindex $results 0]
    list [dict get $fall run] [dict get $fall corners] [dict get $fall status] [datasheet::view $fall]
} -result {{make mc} {slow {1.5 1.25}} {met on the schematic} schematic}

test results-not-run "a row that no folder holds is not yet run, with its planned view" -body {
    set results [datasheet::results [specs] [list [file join $cases record_mc] "make mc"]]
    set span [lindex $results 1]
    list [dict get $span run] [dict get $span status] [datasheet::view $span]
} -result {{} {not yet run} -}

test rst-cells "the table shows the range at slow and not yet run for a missing row" -body {
    set text [datasheet::rst [datasheet::results [specs] [list [file join $cases record_mc] "make mc"]]]
    list [string match "*scripts/datasheet_table.tcl*" $text] [string match "*- 1.25 to 1.5 (2 runs)*" $text] \
        [regexp -all {not yet run} $text]
} -result {1 1 4}

test view-model "a model figure names the netlist that its fit simulated" -body {
    list [datasheet::view {spec {figure inl.inl_lsb} views schematic}] \
        [datasheet::view {spec {figure slice.model_error_pct} views schematic}] \
        [datasheet::view {spec {figure slice.span_codes} views schematic}]
} -result {{model, fitted on the schematic} {model against the schematic} schematic}

test results-garbled "a garbled values file fails" -body {
    datasheet::results [specs] [list [file join $cases record_garbled] "make mc"]
} -returnCodes error -match glob -result {*unreadable value*}

test results-missing "a folder without its table fails" -body {
    datasheet::results [specs] [list [file join $cases no_such_record] "make mc"]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
