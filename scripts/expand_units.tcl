# Writes a copy of a bench netlist in which every DAC unit is its own instance,
# as in a drawn array, to time the slice with the array's full device count
#
#   tclsh scripts/expand_units.tcl IN.spice OUT.spice

lassign $argv source target
if {$target eq "" || ![file readable $source]} {
    puts stderr "usage: tclsh scripts/expand_units.tcl IN.spice OUT.spice"
    exit 1
}
set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

set inside 0
set out {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+dac_array\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
    }
    if {$inside && [regexp {^(X\S+)(\s.*\s)m=(\d+)\s*$} $line -> name body count] && $count > 1} {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend out "${name}_$unit${body}m=1"
        }
    } else {
        lappend out $line
    }
}
set channel [open $target w]
puts $channel [join $out \n]
close $channel
