# Readers for what signoff sim leaves in a record folder: spec/values.csv, spec/table.md and run logs

namespace eval records {}

# A finite decimal number; Tcl alone would take nan and inf
proc records::number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc records::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "records: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "records: $path is empty"
    }
    return $text
}

# values.csv: one dict a line with row, corner, condition, sample, value, unit, netlist
proc records::values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "records: $path: unexpected header '[lindex $lines 0]'"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line \r]
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "records: $path: [llength $fields] fields in '$line'"
        }
        lassign $fields row where value unit netlist
        if {![number $value]} {
            error "records: $path: unreadable value in '$line'"
        }
        if {![regexp {^(\S+)((?: [^ =]+=\S+)*)(?: sample (\d+))?$} $where -> corner condition sample]} {
            error "records: $path: unreadable place '$where'"
        }
        lappend result [dict create row $row corner $corner condition [string trim $condition] \
            sample $sample value $value unit $unit netlist $netlist]
    }
    if {[llength $result] == 0} {
        error "records: $path holds no values"
    }
    return $result
}

# table.md: one dict a row with about, limit, worst, unit, where, least, greatest, status
proc records::table {path} {
    set lines [split [string trim [slurp $path]] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[cells [lindex $lines 0]] ne $header} {
        error "records: $path: unexpected header '[lindex $lines 0]'"
    }
    if {![regexp {^\|(-+\|)+$} [string trim [lindex $lines 1]]]} {
        error "records: $path: no rule under the header"
    }
    set result {}
    foreach line [lrange $lines 2 end] {
        set row [cells $line]
        if {[llength $row] != 8} {
            error "records: $path: [llength $row] cells in '$line'"
        }
        set entry [dict create]
        foreach key {about limit worst unit where least greatest status} value $row {
            dict set entry $key $value
        }
        if {[dict get $entry status] eq ""} {
            error "records: $path: no status in '$line'"
        }
        lappend result $entry
    }
    if {[llength $result] == 0} {
        error "records: $path holds no rows"
    }
    return $result
}

proc records::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return {}
    }
    set result {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend result [string trim $cell]
    }
    return $result
}

# Ramp bench log: level and slope of every 50 mV window
proc records::ramp_windows {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {![string match "window *" $line]} {
            continue
        }
        if {![regexp {^window (\d+): down to (\S+) V, slope (\S+) mV/us, deviation (\S+) %$} [string trim $line] -> index level slope deviation]
                || ![number $level] || ![number $slope]} {
            error "records: $path: unreadable window line '$line'"
        }
        lappend result [list $index $level $slope $deviation]
    }
    if {[llength $result] == 0} {
        error "records: $path holds no ramp windows"
    }
    return $result
}

# Slice log: trim and codes of each reference pair of the search, in order
proc records::search_pairs {path} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {![string match "pair at trim *" $line]} {
            continue
        }
        if {![regexp {^pair at trim (\d+): VREFH (-?\d+), VREFL (-?\d+), codes (-?\d+), FD gap (\S+) mV$} [string trim $line] -> trim high low codes gap]
                || ![number $gap]} {
            error "records: $path: unreadable pair line '$line'"
        }
        lappend result [list $trim $codes $gap]
    }
    if {[llength $result] == 0} {
        error "records: $path holds no search pairs"
    }
    return $result
}

# Figures that an ngspice log prints as "name = number"; the last one of a name counts
proc records::printed {path} {
    set result [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![number $value]} {
                error "records: $path: unreadable figure in '$line'"
            }
            dict set result $name $value
        }
    }
    if {[dict size $result] == 0} {
        error "records: $path prints no figures"
    }
    return $result
}

# [[spec]] rows of a signoff configuration: name, figure, min, max, unit, corners, stretch, about
proc records::limits {path} {
    set result {}
    set entry {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$entry ne ""} {
                lappend result $entry
            }
            set entry [expr {$line eq {[[spec]]} ? [dict create min "" max "" unit "" corners "" stretch 0 about ""] : ""}]
            continue
        }
        if {$entry eq "" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "records: $path: unreadable line '$line'"
        }
        switch -- $key {
            name - figure - unit - about - reason {
                if {![regexp {^"(.*)"$} $value -> text]} {
                    error "records: $path: $key is not a string in '$line'"
                }
                dict set entry $key $text
            }
            min - max {
                if {![number $value]} {
                    error "records: $path: $key is not a number in '$line'"
                }
                dict set entry $key $value
            }
            corners {
                dict set entry corners [regexp -all -inline {[A-Za-z0-9_]+} $value]
            }
            stretch {
                dict set entry stretch [expr {$value eq "true"}]
            }
            default {
                dict set entry $key $value
            }
        }
    }
    if {$entry ne ""} {
        lappend result $entry
    }
    foreach entry $result {
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            error "records: $path: a spec row without a name or figure"
        }
    }
    return $result
}
