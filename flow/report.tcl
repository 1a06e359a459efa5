# Figures from the detailed router's and the timer's reports. Every proc
# raises an error when its input is missing or does not read as expected.

proc read_text {path} {
  if {![file isfile $path]} {
    error "missing report $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# Violations left by the detailed router. The report lists each one as a
# "violation type:" line with its bbox line, and is empty when none is left.
# Its count must agree with the last iteration's total in the router's log.
proc router_violations {report log} {
  set entries 0
  set boxes 0
  foreach line [split [read_text $report] \n] {
    set line [string trim $line]
    if {[string match "violation type:*" $line]} {
      incr entries
    } elseif {[regexp {^bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+$} $line]} {
      incr boxes
    } elseif {$line ne "" && ![regexp {^(srcs|comment):} $line]} {
      error "unread line in $report: $line"
    }
  }
  if {$entries != $boxes} {
    error "$report has $entries violations but $boxes locations"
  }

  set text [read_text $log]
  if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $text]} {
    error "$log does not show a completed detailed route"
  }
  set totals [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
  if {[llength $totals] == 0} {
    error "$log has no violation count"
  }
  set last [lindex $totals end]
  if {$last != $entries} {
    error "$log ends with $last violations, but $report lists $entries"
  }
  return $entries
}

# Worst setup and hold slack and the cell count from one run of flow/sta.tcl
proc timing_figures {log} {
  set text [read_text $log]
  set figures {}
  foreach {key pattern} {
    setup {^worst slack max (\S+)$}
    hold  {^worst slack min (\S+)$}
    cells {^cells (\S+)$}
  } {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} {
      error "$log has [expr {[llength $found] / 2}] lines for $key, not one"
    }
    set value [lindex $found 1]
    set number [expr {$key eq "cells" ? {^\d+$} : {^-?\d+(\.\d+)?$}}]
    if {![regexp $number $value]} {
      error "$log gives $key as '$value'"
    }
    dict set figures $key $value
  }
  return $figures
}

# The least of the values, which are slacks of every corner
proc worst {values} {
  if {[llength $values] == 0} {
    error "no values to compare"
  }
  set least [lindex $values 0]
  foreach value $values {
    if {$value < $least} {
      set least $value
    }
  }
  return $least
}
