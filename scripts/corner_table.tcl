# Per-corner table of the figures that one `signoff sim` run left in spec/values.csv
#
#   tclsh scripts/corner_table.tcl [-netlists TEXT] TITLE SIM.LOG COMMAND VALUES.CSV ... > doc/NAME.rst

namespace eval corner_table {}

# Records of values.csv: row, corner, condition (the rest of "where" without the sample), value, unit
proc corner_table::read_values {path} {
    if {![file exists $path]} {
        error "no values file at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: [llength $fields] fields in '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path: unreadable value '$value' in '$line'"
        }
        set words [split $where " "]
        set corner [lindex $words 0]
        set condition [regsub {\s*sample \d+$} [join [lrange $words 1 end]] ""]
        lappend records [dict create row $row corner $corner condition $condition \
            value $value unit $unit netlist $netlist]
    }
    if {[llength $records] == 0} {
        error "$path: no values"
    }
    return $records
}

# Runs, least, greatest, mean and sigma for each row, corner and condition, in file order
proc corner_table::summarise {records} {
    set groups [dict create]
    foreach record $records {
        set key [list [dict get $record row] [dict get $record corner] [dict get $record condition]]
        dict lappend groups $key [dict get $record value]
        dict set units $key [dict get $record unit]
        dict set netlists $key [dict get $record netlist]
    }
    set summary {}
    dict for {key values} $groups {
        set count [llength $values]
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : ""}]
        set sorted [lsort -real $values]
        lappend summary [dict create row [lindex $key 0] corner [lindex $key 1] \
            condition [lindex $key 2] runs $count least [lindex $sorted 0] \
            greatest [lindex $sorted end] mean $mean sigma $sigma \
            unit [dict get $units $key] netlist [dict get $netlists $key]]
    }
    return $summary
}

proc corner_table::number {value} {
    if {$value eq ""} {
        return "-"
    }
    return [format %.4g $value]
}

# What the runs simulated, for benches that include the DAC array
set corner_table::netlists "The DAC array is simulated as its extracted layout (make pex) and every other
block as its schematic, which signoff reports as a schematic run."

proc corner_table::rst {title summary logLines command {netlists ""}} {
    if {$netlists eq ""} {
        set netlists $corner_table::netlists
    }
    set out "$title\n[string repeat = [string length $title]]\n\n"
    append out "Written by scripts/corner_table.tcl from the runs of\n``$command``.\n"
    append out "$netlists\n\n"
    append out ".. list-table::\n   :header-rows: 1\n\n"
    append out "   * - Row\n     - Corner\n     - Condition\n     - Runs\n     - Least\n     - Greatest\n     - Mean\n     - Sigma\n     - Unit\n     - Netlist\n"
    foreach entry $summary {
        append out "   * - [dict get $entry row]\n"
        append out "     - [dict get $entry corner]\n"
        set condition [dict get $entry condition]
        append out "     - [expr {$condition eq "" ? "-" : $condition}]\n"
        append out "     - [dict get $entry runs]\n"
        foreach field {least greatest mean sigma} {
            append out "     - [number [dict get $entry $field]]\n"
        }
        append out "     - [dict get $entry unit]\n"
        append out "     - [dict get $entry netlist]\n"
    }
    append out "\nVerdict lines of the run, failures included:\n\n::\n\n"
    foreach line $logLines {
        append out "   $line\n"
    }
    return $out
}

# The run's own verdict lines, one for each row, and lines of runs that gave no value
proc corner_table::verdicts {path} {
    if {![file exists $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^row \S+, } $line]} {
            lappend lines $line
        }
    }
    close $channel
    if {[llength $lines] == 0} {
        error "$path: no row verdicts"
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlists ""
    if {[lindex $argv 0] eq "-netlists"} {
        set argv [lassign $argv - netlists]
    }
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/corner_table.tcl \[-netlists TEXT\] TITLE SIM.LOG COMMAND VALUES.CSV ..."
        exit 2
    }
    set valueFiles [lassign $argv title log command]
    if {[catch {
        set records {}
        foreach values $valueFiles {
            lappend records {*}[corner_table::read_values $values]
        }
        set summary [corner_table::summarise $records]
        puts -nonewline [corner_table::rst $title $summary [corner_table::verdicts $log] $command $netlists]
    } message]} {
        puts stderr "corner_table: $message"
        exit 1
    }
}
