# CPU time of every simulation of the last sign-off runs, from ngspice's own logs

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval cpu {}

# CPU seconds and transient timepoints of one ngspice log. A deck with several
# analyses (the hdr deck's two runs) prints one time each, and they add up.
# A log without a time, or with a time that is not a number, is an error.
proc cpu::read_log {text} {
    set times [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text]
    if {[llength $times] == 0} {
        error "cpu: no analysis time in the log"
    }
    set seconds 0.0
    foreach {- value} $times {
        if {![string is double -strict $value]} {
            error "cpu: analysis time '$value' is not a number"
        }
        set seconds [expr {$seconds + $value}]
    }
    set counts [regexp -all -inline {Transient timepoints = (\d+)} $text]
    set points [expr {[llength $counts] == 0 ? "-" : 0}]
    foreach {- value} $counts {
        incr points $value
    }
    return [list $seconds $points]
}

if {[info exists argv0] && [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set logs [lsort [concat \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/run.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/slice.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/ramp.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/dac.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/hold.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/hdr.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/droop.log] \
    [glob -nocomplain -directory $root build/signoff/*/spec/*/*/trip_*.log]]]
if {[llength $logs] == 0} {
    puts stderr "cpu_report: no simulation logs under build/signoff"
    exit 1
}

set total 0.0
set unread 0
puts [format "%-58s %10s %10s" run "cpu s" "points"]
foreach log $logs {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set name [file join {*}[lrange [file split $log] end-4 end-1]]
    # the model's block runs share a folder, so they go by their deck's name
    if {[file tail $log] ni {run.log slice.log}} {
        set name [file join $name [file rootname [file tail $log]]]
    }
    if {[catch {cpu::read_log $text} figures]} {
        puts [format "%-58s %10s" $name "no time"]
        incr unread
        continue
    }
    lassign $figures seconds points
    puts [format "%-58s %10.1f %10s" $name $seconds $points]
    set total [expr {$total + $seconds}]
}
puts [format "%-58s %10.1f (%.1f core-minutes)" total $total [expr {$total / 60}]]
exit [expr {$unread > 0}]
