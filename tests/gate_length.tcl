# Gate lengths of hv devices whose gates can see VDDA
#
# usage: tclsh tests/gate_length.tcl [netlist ...]   (default: build/xschem/*.spice)
# A gate sees VDDA unless it is tied to VSS or its net is listed below as a
# logic-level net of its cell.
# Thin-oxide (lv) devices may have their gates on such nets only.

set minimum {sg13_hv_nmos 0.6e-6 sg13_hv_pmos 0.5e-6}

# Nets that stay at VDDD levels, by cell
set logicNets {
    dac_array {B0 B1 B2 B3 B4 B5 B6 B7}
    level_shifter {IN INB}
}

proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} [string tolower $text] -> value unit] && [string is double -strict $value]} {
        return [expr {$value * ($unit eq "" ? 1 : [dict get $scale $unit])}]
    }
    error "unreadable size '$text'"
}

proc check {path} {
    global minimum logicNets
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set cell ""
    set faults {}
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set model [lindex $words 5]
        if {![regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model -> oxide kind]} {
            continue
        }
        incr devices
        set gate [lindex $words 2]
        if {![regexp {\ml=(\S+)} $line -> length]} {
            error "$path: $line: no gate length"
        }
        set length [number $length]
        set logic [expr {$gate eq "VSS" || [dict exists $logicNets $cell] && $gate in [dict get $logicNets $cell]}]
        if {$oxide eq "lv" && !$logic} {
            lappend faults "$cell [lindex $words 0]: thin-oxide gate on $gate, which can see VDDA"
        } elseif {$oxide eq "hv" && !$logic && $length < [dict get $minimum $model] - 1e-12} {
            lappend faults "$cell [lindex $words 0]: L = [format %.2f [expr {$length * 1e6}]] um on $gate, under [expr {[dict get $minimum $model] * 1e6}] um"
        }
    }
    if {$cell eq ""} {
        error "$path holds no .subckt"
    }
    return [list $devices $faults]
}

set paths $argv
if {[llength $paths] == 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set paths [lsort [glob -nocomplain -directory [file join $root build xschem] *.spice]]
    if {[llength $paths] == 0} {
        puts stderr "gate_length: no netlists in build/xschem"
        exit 1
    }
}

set bad 0
foreach path $paths {
    if {[catch {check $path} result]} {
        puts stderr "gate_length: $result"
        exit 1
    }
    lassign $result devices faults
    puts "[file tail $path]: $devices MOS devices, [llength $faults] short gates"
    foreach fault $faults {
        puts "  $fault"
    }
    incr bad [llength $faults]
}
exit [expr {$bad > 0}]
