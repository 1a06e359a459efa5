#!/usr/bin/env tclsh
# Logic testbench and reset test of atrip_ctrl in Icarus, run from the project's root

set work build/logic
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
}
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# Runs a tool, keeps its output in a log, and returns that output
proc run {log args} {
    set status [catch {exec -ignorestderr {*}$args 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        set code [dict get $options -errorcode]
        fail "[lindex $args 0] failed ($code), see $log"
    }
    return $output
}

# Reads one "name = N" line from a testbench's output
proc figure {output name log} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        fail "no '$name' line, see $log"
    }
    return $value
}

# The model runs with the parameters that its fit gave at the typical corner
set params tests/cases/model_typ.params
if {![file readable $params]} {
    fail "no model parameters at $params"
}

# The design is compiled last so that it takes the testbench's timescale
set results {}
foreach top {atrip_ctrl_tb atrip_reset_tb} {
    set image [file join $work $top.vvp]
    set sources [list model/atrip_model.sv tests/logic/$top.sv rtl/atrip_ctrl.sv]
    run [file join $work $top.compile.log] iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources
    set log [file join $work $top.log]
    set output [run $log vvp -n $image +params=$params]
    foreach line [split $output \n] {
        if {[string match "FAIL*" $line] || [string match "ERROR*" $line]} {
            puts stderr $line
        }
    }
    dict set results $top $output
}

set bench [dict get $results atrip_ctrl_tb]
set reset [dict get $results atrip_reset_tb]
set failures [figure $bench failures [file join $work atrip_ctrl_tb.log]]
set checks [figure $bench checks [file join $work atrip_ctrl_tb.log]]
set unknown [figure $reset unknown_outputs [file join $work atrip_reset_tb.log]]

puts "failures = $failures"
puts "checks = $checks"
puts "unknown_outputs = $unknown"
