# Known answers for the noise listing reader of scripts/noise_report.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_report.tcl]
set cases [file join $root tests cases]

test devices-known "device totals kept, their own sources and input-referred lines left out" -body {
    lsort [dict keys [noise::devices [file join $cases noise_devices.txt]]]
} -result {n.xbias.xrbn.nr1 n.xcol.xmload.nsg13_hv_pmos n.xpix.xmpix.nsg13_hv_nmos r.xload.rl1}

test ranked-known "shares of the output power, largest first" -body {
    set ranked [noise::ranked [noise::devices [file join $cases noise_devices.txt]]]
    list [lindex $ranked 0 0] [format %.1f [lindex $ranked 0 1]] [lindex $ranked 1 0] [format %.1f [lindex $ranked 1 1]]
} -result {n.xpix.xmpix.nsg13_hv_nmos 64.0 n.xcol.xmload.nsg13_hv_pmos 36.0}

test ranked-order "the same devices given in the other order rank alike" -body {
    set devices [dict create n.b 4e-3 n.a 3e-3]
    set reversed [dict create n.a 3e-3 n.b 4e-3]
    list [lindex [noise::ranked $devices] 0 0] [lindex [noise::ranked $reversed] 0 0]
} -result {n.b n.b}

test part-known "root sum of squares of the matching devices" -body {
    format %.4e [noise::part [dict create n.x.nr1 3e-3 n.y.nr1 4e-3 n.z.nsg13_hv_nmos 1] *.nr1]
} -result {5.0000e-03}

test instance-known "kit device names to instance paths" -body {
    list [noise::instance n.xcol.xmload.nsg13_hv_pmos] [noise::instance n.xbias.xrbn.nr1] [noise::instance r.xload.rl1]
} -result {xcol.xmload xbias.xrbn xload.rl1}

test devices-garbled "a figure with its unit in it fails" -body {
    noise::devices [file join $cases noise_devices_garbled.txt]
} -returnCodes error -match glob -result {*unreadable figure*}

test devices-missing "a missing listing fails" -body {
    noise::devices [file join $cases no_such_listing.txt]
} -returnCodes error -match glob -result {*no file*}

test devices-none "a log without a listing fails" -body {
    noise::devices [file join $cases records_ramp.log]
} -returnCodes error -match glob -result {*lists no device*}

# White current noise d over a window T on C walks by d sqrt(T / 2) / C
proc white {density} {
    set spectrum {}
    for {set index 0} {$index <= 1600} {incr index} {
        set frequency [expr {10 ** ($index / 200.0)}]
        lappend spectrum [list $frequency $density]
    }
    return $spectrum
}

test walk-white "a white current's walk over the whole band" -body {
    set walk [noise::walk [white 1e-12] 44e-6 20e-12 0]
    set expected [expr {1e-12 * sqrt(44e-6 / 2) / 20e-12}]
    format %.2f [expr {$walk / $expected}]
} -result {1.00}

test walk-window "four times the window doubles the walk" -body {
    format %.2f [expr {[noise::walk [white 1e-12] 176e-6 20e-12 0] / [noise::walk [white 1e-12] 44e-6 20e-12 0]}]
} -result {2.00}

test walk-lower "from 1/T up the walk loses the part below" -body {
    set all [noise::walk [white 1e-12] 44e-6 20e-12 0]
    set upper [noise::walk [white 1e-12] 44e-6 20e-12 [expr {1 / 44e-6}]]
    expr {$upper < 0.5 * $all && $upper > 0.1 * $all}
} -result {1}

test band-known "trapezoids of the power between two frequencies" -body {
    set spectrum [noise::spectrum [file join $cases noise_spectrum.txt]]
    list [format %.4e [noise::band $spectrum 10 100]] [format %.4e [noise::band $spectrum 10 1000]]
} -result {1.8974e-11 5.1088e-11}

test spectrum-garbled "a density that is not a number fails" -body {
    noise::spectrum [file join $cases noise_spectrum_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test spectrum-falling "a frequency that falls fails" -body {
    noise::spectrum [file join $cases noise_spectrum_falling.txt]
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests
