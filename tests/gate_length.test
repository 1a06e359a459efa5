# Known answers for tests/gate_length.tcl

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here gate_length.tcl]
set cases [file join $here cases]

proc check {name} {
    global script cases
    set status 0
    if {[catch {exec tclsh $script [file join $cases $name] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [lsearch -all -inline -not [split $output \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

test gate-good "rated lengths pass" -body {
    lindex [check gate_good.spice] 0
} -result 0

test gate-short "an NMOS at 0.45 um on a VDDA gate fails" -body {
    check gate_short.spice
} -result {1 {  gate_short XM1: L = 0.45 um on IN, under 0.6 um}}

test gate-thin "a thin-oxide gate on a VDDA net fails" -body {
    check gate_thin.spice
} -result {1 {  gate_thin XM1: thin-oxide gate on IN, which can see VDDA}}

test gate-logic "a short gate on a listed logic net passes" -body {
    lindex [check gate_logic.spice] 0
} -result 0

test gate-vss "a short gate tied to VSS passes" -body {
    lindex [check gate_vss.spice] 0
} -result 0

test gate-nolength "a device without a length fails" -body {
    check gate_nolength.spice
} -match glob -result {1 *no gate length*}

test gate-missing "a missing netlist fails" -body {
    check no_such.spice
} -match glob -result {1 *no netlist*}

cleanupTests
