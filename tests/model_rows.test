# Known answers for the HDR rows that model/model.tcl reads from the model's output

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

# The model's run gives the text of a case file in place of vvp's output
proc model::run {image arguments} {
    set channel [open $image r]
    set text [read $channel]
    close $channel
    return $text
}

set twoRows {{0.0 512 1 "" ""} {1e-8 512 0 "" ""}}

test rows-g "each row carries G_L and the droop term of its own line, signs kept" -body {
    lassign [model::hdr_rows [file join $cases model_rows.txt] params $scratch $twoRows] perVolt results
    lmap row $results {list [dict get $row g] [dict get $row g_low] [dict get $row g_droop] [dict get $row flag]}
} -result {{13 8 5 dim} {8 10 -2 released}}

test rows-per-volt "codes per volt from the last reference pair at the trim" -body {
    lassign [model::hdr_rows [file join $cases model_rows.txt] params $scratch $twoRows] perVolt
    format %.2f $perVolt
} -result 997.53

test rows-g-missing "a row without its G line fails" -body {
    model::hdr_rows [file join $cases model_rows_short.txt] params $scratch $twoRows
} -returnCodes error -match glob -result "*1 G lines for 2 HDR rows*"

test rows-g-garbled "a garbled G line fails" -body {
    model::hdr_rows [file join $cases model_rows_garbled.txt] params $scratch $twoRows
} -returnCodes error -match glob -result "*1 G lines for 2 HDR rows*"

cleanupTests
