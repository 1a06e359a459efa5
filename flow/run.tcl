#!/usr/bin/env tclsh
# atrip_ctrl through the stock OpenROAD flow, then timing at the kit's slow and fast Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow report.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} {
    fail "$name is not set to a folder"
  }
}
foreach tool {make openroad timeout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool not found"
  }
}
if {![file executable /usr/bin/time]} {
  fail "/usr/bin/time not found"
}

# Work folder: the bench's run folder, or build/flow
set work [file join $root build flow]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work $env(SIGNOFF_DIR)
}
set work [file normalize $work]
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs

# Four threads. signoff counts the flow as one job of its lane's cores, but it starts
# the flow after every bench with corners (in CI, 32 minutes into the run, with
# only the streak and inl runs of its lane left beside it), and on one thread the
# stock flow ran past its 20-minute limit in that CI. The limit is now 60 minutes.
set threads 4
set results [file join $orfs results ihp-sg13g2 atrip base]
set reports [file join $orfs reports ihp-sg13g2 atrip base]
set logs [file join $orfs logs ihp-sg13g2 atrip base]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners [dict create \
  slow [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $kit sg13g2_stdcell_fast_1p32V_m40C.lib]]

# Runs a command under a time limit with its output in a log
proc run {log minutes args} {
  set status [catch {exec timeout -k 30 ${minutes}m {*}$args >$log 2>@1} message options]
  if {$status != 0} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
      fail "[lindex $args 0] timed out after $minutes minutes, see $log"
    }
    fail "[lindex $args 0] failed ($code), see $log"
  }
}

# Stock flow to the routed design
set make_log [file join $work make.log]
set make_time [file join $work make.time]
run $make_log 60 /usr/bin/time -f "%e %U %S" -o $make_time \
  make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
  WORK_HOME=$orfs NUM_CORES=$threads route
if {[catch {read_text $make_time} times] || ![regexp {^([\d.]+) ([\d.]+) ([\d.]+)\s*$} $times -> wall user system]} {
  fail "unread time in $make_time"
}

# Router's violations
if {[catch {router_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]} violations]} {
  fail $violations
}

# Timing with one corner loaded at a time
set env(FLOW_ODB) [file join $results 5_route.odb]
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set env(FLOW_RCX) [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules]
set figures {}
foreach {corner lib} $corners {
  set env(FLOW_LIB) $lib
  set log [file join $work sta_$corner.log]
  run $log 4 openroad -exit -no_init -no_splash -threads $threads [file join $root flow sta.tcl]
  if {[catch {timing_figures $log} timing]} {
    fail $timing
  }
  dict set figures $corner $timing
}

set setup {}
set hold {}
set cells {}
foreach corner [dict keys $figures] {
  lappend setup [dict get $figures $corner setup]
  lappend hold [dict get $figures $corner hold]
  lappend cells [dict get $figures $corner cells]
}
if {[llength [lsort -unique $cells]] != 1} {
  fail "the corners count different cells: $cells"
}

set lines [list "router_violations = $violations" \
  "setup_slack_ns = [worst $setup]" \
  "hold_slack_ns = [worst $hold]"]
foreach corner [dict keys $figures] {
  lappend lines "setup_slack_${corner}_ns = [dict get $figures $corner setup]"
  lappend lines "hold_slack_${corner}_ns = [dict get $figures $corner hold]"
}
lappend lines "cells = [lindex $cells 0]" \
  "flow_wall_s = $wall" \
  "flow_cpu_s = [format %.1f [expr {$user + $system}]]"

set channel [open [file join $work figures.txt] w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
