# Known answers for model/fit.tcl and model/inl.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
source [file join $root model inl.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# least squares

test lsq-known "a line through exact points is found" -body {
    set fit [fit::least_squares {{1 0} {1 1} {1 2} {1 3}} {2 5 8 11}]
    lmap value [dict get $fit coefficients] {format %.6f $value}
} -result {2.000000 3.000000}

test lsq-worst-first "the largest residual is the worst, placed first" -body {
    set fit [fit::least_squares {{1} {1} {1} {1}} {4 0 0 0}]
    list [format %.2f [dict get $fit worst]] [dict get $fit worst_index]
} -result {3.00 0}

test lsq-worst-last "the largest residual is the worst, placed last" -body {
    set fit [fit::least_squares {{1} {1} {1} {1}} {0 0 0 -4}]
    list [format %.2f [dict get $fit worst]] [dict get $fit worst_index]
} -result {-3.00 3}

test lsq-garbled "a term that is no number fails" -body {
    fit::least_squares {{1 0} {1 x}} {1 2}
} -returnCodes error -match glob -result {*not a number*}

test lsq-short "fewer values than unknowns fail" -body {
    fit::least_squares {{1 0 0}} {1}
} -returnCodes error -match glob -result {*unknowns*}

# DAC weights

test dac-known "each bit's weight is the current at 255 less that with it off" -body {
    set dac [fit::dac [fit::read_table [file join $cases model_dac.txt] 2 9]]
    list [format %.3e [lindex [dict get $dac bits] 0]] [format %.3e [lindex [dict get $dac bits] 7]] \
        [format %.1f [expr {1e9 * [dict get $dac rest]}]]
} -result {6.700e-08 8.576e-06 -85.0}

test dac-garbled "a garbled current fails" -body {
    fit::read_table [file join $cases model_dac_garbled.txt] 2 9
} -returnCodes error -match glob -result {*unreadable number*}

test dac-missing "a missing DAC file fails" -body {
    fit::read_table [file join $cases no_such_dac.txt] 2 9
} -returnCodes error -match glob -result {*no file*}

test dac-state-missing "a missing state fails" -body {
    fit::dac {{255 1.7e-5} {254 1.69e-5}}
} -returnCodes error -match glob -result {*no state at trim 253*}

# trip

test trip-known "offset, gain, bow and delay are recovered" -body {
    set rows {}
    foreach {level fd} {2.3 2.309 2.0 2.0091 1.7 1.7093} {
        foreach slope {20e3 40e3} {
            set ramp [expr {-0.02 + 1.01 * $fd + 0.015 * ($fd - 2.0) ** 2 - $slope * 150e-9}]
            lappend rows [list $level $slope $fd $ramp]
        }
    }
    set trip [fit::trip $rows]
    list [format %.4f [dict get $trip offset]] [format %.4f [dict get $trip gain]] \
        [format %.4f [dict get $trip bow]] [format %.1f [expr {1e9 * [dict get $trip delay]}]] \
        [format %.2f [expr {1e3 * [dict get $trip kick]}]]
} -result {-0.0200 1.0100 0.0150 150.0 9.13}

test trip-short "a trip file with a short row fails" -body {
    fit::read_table [file join $cases model_trip_short.txt] 4 5
} -returnCodes error -match glob -result {*fields*}

# droop: a reset opened late trips higher by the droop that it missed

proc droop_row {droop fd gain bow} {
    # the ramp falls 267 mV before the late reset opens
    set early 2.0447
    set late [expr {$early + $droop * 0.267 * ($gain + 2.0 * $bow * ($fd - 2.0))}]
    return [list $fd $early 2.448 2.181 $late]
}

test droop-known "2 % of the fall before the reset, through the trip's gain and bow" -body {
    set droop [fit::droop [droop_row 0.02 2.053 1.0066 0.0162] {trip_gain 1.0066 trip_bow 0.0162}]
    list [format %.5f [dict get $droop droop]] [format %.3f [expr {1e3 * [dict get $droop shift]}]] \
        [format %.1f [expr {1e3 * [dict get $droop fall]}]]
} -result {0.02000 5.340 267.0}

test droop-gain "the shift is taken in FD terms, not ramp terms" -body {
    # a trip gain of 2 halves the shift that the same ramp levels mean
    set droop [fit::droop [droop_row 0.02 2.0 1.0 0.0] {trip_gain 2.0 trip_bow 0.0}]
    format %.5f [dict get $droop droop]
} -result 0.01000

test droop-swapped "a late trip under the early one reads a negative droop" -body {
    lassign [droop_row 0.02 2.053 1.0 0.0] fd early rest set late
    format %.5f [dict get [fit::droop [list $fd $late $rest $set $early] {trip_gain 1.0 trip_bow 0.0}] droop]
} -result -0.02000

test droop-no-fall "a late reset that opened before the ramp fell fails" -body {
    fit::droop {2.053 2.0447 2.448 2.447 2.05} {trip_gain 1.0 trip_bow 0.0}
} -returnCodes error -match glob -result {*not on the ramp*}

test droop-garbled "a garbled level fails" -body {
    fit::droop {2.053 2.0447 2.448 2.1x 2.05} {trip_gain 1.0 trip_bow 0.0}
} -returnCodes error -match glob -result {*not a number*}

test droop-short "a row without the late trip fails" -body {
    fit::droop {2.053 2.0447 2.448 2.181} {trip_gain 1.0 trip_bow 0.0}
} -returnCodes error -match glob -result {*not 5*}

test droop-no-trip "a droop without the trip's gain fails" -body {
    fit::droop [droop_row 0.02 2.053 1.0 0.0] {trip_bow 0.0}
} -returnCodes error -match glob -result {*no trip_gain*}

test droop-missing "a folder without the droop run fails" -body {
    fit::droop_all [file join $scratch no_such_runs] {trip_gain 1.0 trip_bow 0.0}
} -returnCodes error -match glob -result {*no file*}

test parameters-file "each parameter is written as a name and value line" -body {
    set path [file join $scratch written.par]
    fit::write_parameters $path {trip_gain 1.0066 trip_droop 0.0203} here
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -line {^trip_gain 1.0066$} $text] [regexp -line {^trip_droop 0.0203$} $text] \
        [regexp -line {^# atrip model parameters} $text]
} -result {1 1 1}

# ramp: a core falling at 20 mV/us with a 20 ns release delay, and a far end
# 0.5 mV above it from the buffer's lag

proc synthetic_ramp {schedule slopes} {
    set rows {}
    for {set i 0} {$i <= 2400} {incr i} {
        set time [expr {$i * 25e-9}]
        set core 2.448
        set far $core
        foreach segment $schedule slope $slopes {
            lassign $segment release reset
            if {$time > $release + 21e-9 && $time < $reset} {
                set core [expr {2.448 - $slope * ($time - $release - 21e-9)}]
                set far [expr {$core + 25e-9 * $slope}]
            }
        }
        lappend rows [list $time $core $time $far]
    }
    return $rows
}

test ramp-known "slope, release delay and lag of a straight ramp" -body {
    set schedule {{5e-6 45e-6 224} {48e-6 55e-6 192}}
    set ramp [fit::ramp [synthetic_ramp $schedule {20e3 17e3}] $schedule]
    set first [lindex [dict get $ramp segments] 0]
    list [format %.1f [dict get $first slope]] [format %.1f [expr {1e9 * [dict get $ramp release_delay]}]] \
        [format %.1f [expr {1e9 * [dict get $ramp lag]}]] [format %.4f [dict get $ramp e1]]
} -result {20000.0 20.0 25.0 0.0000}

test ramp-flat "a ramp that never falls fails" -body {
    fit::ramp [synthetic_ramp {{5e-6 45e-6 224}} {0}] {{5e-6 45e-6 224}}
} -returnCodes error -match glob -result {*no fall*}

test ramp-bent "a slope that falls 5 % per volt of fall is read as such" -body {
    set schedule {{5e-6 45e-6 224} {48e-6 55e-6 192}}
    set rows {}
    set rate -0.05
    for {set i 0} {$i <= 2400} {incr i} {
        set time [expr {$i * 25e-9}]
        set core 2.448
        if {$time > 5.021e-6 && $time < 45e-6} {
            set u [expr {(exp($rate * 20e3 * ($time - 5.021e-6)) - 1.0) / $rate}]
            set core [expr {2.448 - $u}]
        }
        if {$time > 48.021e-6 && $time < 55e-6} {
            set core [expr {2.448 - 17e3 * ($time - 48.021e-6)}]
        }
        lappend rows [list $time $core $time $core]
    }
    set ramp [fit::ramp $rows $schedule]
    list [format %.3f [dict get $ramp e1]] [format %.4f [expr {abs([dict get $ramp e2])}]] \
        [format %.0f [dict get [lindex [dict get $ramp segments] 0] slope]]
} -result {-0.050 0.0000 20000}

test fit-missing "a folder without block results fails" -body {
    fit::all [file join $scratch no_such_runs] {{5e-6 45e-6 224}}
} -returnCodes error -match glob -result {*no file*}

test slope-worst-order "the slope check keeps the worst segment in either order" -body {
    set bits {1e-9 2e-9 4e-9 8e-9 16e-9 32e-9 64e-9 128e-9}
    set first [dict create trim 128 slope 1000.0]
    set low [dict create trim 64 slope 490.0]
    set high [dict create trim 192 slope 1520.0]
    list [format %.2f [dict get [fit::slope_per_current [list $first $low $high] $bits] worst_pct]] \
        [format %.2f [dict get [fit::slope_per_current [list $first $high $low] $bits] worst_pct]]
} -result {-2.00 -2.00}

# INL

test inl-parabola "a parabola's bow is its best-fit INL" -body {
    set levels {}
    set codes {}
    for {set i 0} {$i < 16} {incr i} {
        lappend levels $i
        lappend codes [expr {0.1 * ($i - 7.5) ** 2}]
    }
    set line [inl::best_fit $levels $codes]
    list [format %.3f [dict get $line worst]] [format %.3f [lindex [dict get $line inl] 7]]
} -result {3.500 -2.100}

test inl-parabola-down "a bow the other way has the other sign" -body {
    set levels {}
    set codes {}
    for {set i 0} {$i < 16} {incr i} {
        lappend levels $i
        lappend codes [expr {-0.1 * ($i - 7.5) ** 2}]
    }
    format %.3f [dict get [inl::best_fit $levels $codes] worst]
} -result -3.500

test inl-bent-up "one point bent up on a straight line" -body {
    set levels {}
    set codes {}
    for {set i 0} {$i < 16} {incr i} {
        lappend levels $i
        lappend codes [expr {2 * $i + 5 + ($i == 5 ? 3 : 0)}]
    }
    set line [inl::best_fit $levels $codes]
    list [format %.4f [dict get $line worst]] [format %.4f [dict get $line slope]]
} -result {2.7574 1.9779}

test inl-bent-down "one point bent down, read in the other order" -body {
    set levels {}
    set codes {}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend levels $i
        lappend codes [expr {2 * $i + 5 - ($i == 5 ? 3 : 0)}]
    }
    format %.4f [dict get [inl::best_fit $levels $codes] worst]
} -result -2.7574

test inl-garbled "a garbled code fails" -body {
    inl::best_fit {1 2 3} {4 x 6}
} -returnCodes error -match glob -result {*not a number*}

test inl-unequal "unequal lists fail" -body {
    inl::best_fit {1 2 3 4} {4 5 6}
} -returnCodes error -match glob -result {*levels for*}

test inl-levels "levels run from the reset level down by the span" -body {
    lmap value [inl::levels 2.3 0.6 4] {format %.3f $value}
} -result {2.300 2.100 1.900 1.700}

cleanupTests
