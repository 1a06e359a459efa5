# Known answers for scripts/merge_units.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts merge_units.tcl]
set cases [file join $root tests cases]
set folder [file join $root build tests]
file mkdir $folder

proc merged {input} {
    global script folder
    set target [file join $folder merged.spice]
    file delete -force $target
    exec tclsh $script $input $target
    set channel [open $target r]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end-1]
    close $channel
    return $lines
}

test merge-parallel "parallel units merge, flipped ones too, and a private node stays apart" -body {
    merged [file join $cases merge_small.spice]
} -result {{X0 d0 refd s0 VSS sg13_hv_nmos as=1e-12 ad=2e-12 ps=3e-06 pd=4e-06 w=2u l=20u m=3} {X1 d0 refd private VSS sg13_hv_nmos as=1e-12 ad=2e-12 ps=3e-06 pd=4e-06 w=2u l=20u m=1} {C0 VSS d0 3e-15} {C1 VSS s0 5e-16}}

test merge-garbled "an unreadable value fails" -body {
    merged [file join $cases merge_garbled.spice]
} -returnCodes error -match glob -result {*unreadable value*}

test merge-missing "a missing netlist fails" -body {
    merged [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*usage*}

cleanupTests
