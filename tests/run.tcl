# The project's test command: own tests, sign-off of every configuration, the pending list

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set missed {}

proc outcome {name ok {note ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name $note"
    }
}

# Run a command with its output shown as it comes, and return its exit status and output
proc run {args} {
    global root
    puts "+ [join $args]"
    flush stdout
    set log [file join $root build test.log]
    file mkdir [file dirname $log]
    set status 0
    set command "[join $args] 2>&1 | tee $log"
    if {[catch {exec bash -o pipefail -c $command >@stdout} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return [list $status $output]
}

# A tcltest file counts each of its cases
proc tcltests {file} {
    global passed failed
    lassign [run tclsh $file] status output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        outcome $file 0 "no summary line"
        return
    }
    incr passed $ok
    incr failed $bad
    if {$skipped > 0} {
        outcome "$file skipped cases" 0 "$skipped skipped"
    }
}

# Own measurement and check code against known answers
tcltests tests/measure.test
tcltests tests/dnl.test
tcltests tests/buffer_offset.test
tcltests tests/gate_length.test
tcltests tests/corner_table.test
tcltests tests/merge_units.test
tcltests tests/plots.test
tcltests tests/noise.test
tcltests tests/datasheet_table.test
tcltests tests/model_fit.test
tcltests tests/hdr_model.test
tcltests tests/model_rows.test
tcltests tests/flow.test
tcltests tests/hdr.test
tcltests tests/cpu_report.test

# Gate lengths on VDDA-driven gates in the netlists
lassign [run tclsh tests/gate_length.tcl] status output
outcome gate_length [expr {$status == 0}]

# Sign-off of each configuration. The configurations share the machine's 8 cores:
# each lane has its own core count (signoff run -j), the counts add up to 8, and a
# lane runs its configurations one after another. The longest lane starts first.
# Each log is shown whole once its run has ended. OPEN means that all that failed
# is pending.
set lanes {
    {5 signoff/atrip.toml}
    {3 signoff/hdr.toml signoff/overflow.toml signoff/dac_array.toml}
}

set configs {}
foreach config [lsort [glob -directory signoff *.toml]] {
    if {![string match *.limits.toml $config]} {
        lappend configs $config
    }
}
set laned {}
set cores 0
foreach lane $lanes {
    incr cores [lindex $lane 0]
    lappend laned {*}[lrange $lane 1 end]
}
foreach config $configs {
    if {[lsearch -exact $laned $config] < 0} {
        outcome "signoff run $config" 0 "in no lane of tests/run.tcl"
    }
}
foreach config $laned {
    if {[lsearch -exact $configs $config] < 0} {
        outcome "signoff run $config" 0 "missing"
    }
}
if {$cores > 8} {
    outcome "signoff lanes" 0 "$cores cores in all, over 8"
}

set logFolder [file join $root build signoff-logs]
file delete -force $logFolder
file mkdir $logFolder
foreach lane $lanes {
    set count [lindex $lane 0]
    set script {}
    foreach config [lrange $lane 1 end] {
        if {[lsearch -exact $configs $config] < 0} {
            continue
        }
        set name [file rootname [file tail $config]]
        puts "+ signoff run -j $count $config (log in build/signoff-logs/$name.log)"
        append script "start=\$(date +%s); signoff run -j $count $config >$logFolder/$name.log 2>&1; " \
            "echo \$? >$logFolder/$name.code; echo \$((\$(date +%s) - start)) >$logFolder/$name.wall; " \
            "mv $logFolder/$name.code $logFolder/$name.status; "
    }
    if {$script ne ""} {
        exec bash -c $script &
    }
}
flush stdout
foreach config $laned {
    if {[lsearch -exact $configs $config] < 0} {
        continue
    }
    set name [file rootname [file tail $config]]
    set statusFile [file join $logFolder $name.status]
    while {![file exists $statusFile]} {
        after 5000
    }
    set channel [open $statusFile r]
    set status [string trim [read $channel]]
    close $channel
    set channel [open [file join $logFolder $name.wall] r]
    set wall [string trim [read $channel]]
    close $channel
    set channel [open [file join $logFolder $name.log] r]
    set output [read $channel]
    close $channel
    puts "+ signoff run $config"
    puts $output
    puts "wall time of signoff run $config: $wall s"
    set verdict [lindex [split [string trim $output] \n] end]
    outcome "signoff run $config" [expr {$status eq "0" && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}] $verdict
}

# CPU time of every simulation
lassign [run tclsh tests/cpu_report.tcl] status output
outcome cpu_report [expr {$status == 0}]

puts "\nPending (signoff/pending):"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending r]
    puts [read $channel]
    close $channel
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
