# Results table of the datasheet: every spec row of the given configurations at every corner,
# from the record folders that signoff sim or signoff run leave
#
#   tclsh scripts/datasheet_table.tcl CONFIG... -- FOLDER RUN [FOLDER RUN ...] > doc/results.rst

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval datasheet {
    # Views of rows whose benches are not built, by figure
    variable planned {inl.* model slice.model_error_pct "model and schematic" flow.* "logic flow"}
    variable views {schematic schematic layout "extracted layout" configured RTL}
    # Figures of the model name the netlist that its block runs simulated
    variable modelled {inl.* "model, fitted on the" slice.model_error_pct "model against the"}
}

proc datasheet::limit {spec} {
    set min [dict get $spec min]
    set max [dict get $spec max]
    set unit [dict get $spec unit]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text ">= $min"
    } elseif {$max ne ""} {
        set text "<= $max"
    } else {
        set text "-"
    }
    return [string trim "$text $unit"]
}

proc datasheet::figure {value} {
    return [format %.5g $value]
}

# One cell: the value, or the least and greatest of several (conditions, samples)
proc datasheet::span {values} {
    set sorted [lsort -real $values]
    if {[llength $sorted] == 1} {
        return [figure [lindex $sorted 0]]
    }
    return "[figure [lindex $sorted 0]] to [figure [lindex $sorted end]] ([llength $sorted] runs)"
}

# Rows of every configuration, in file order. A row's name is kept once, first file first.
proc datasheet::specs {configs} {
    set result {}
    set seen {}
    foreach config $configs {
        foreach spec [records::limits $config] {
            set name [dict get $spec name]
            if {$name in $seen} {
                continue
            }
            lappend seen $name
            lappend result $spec
        }
    }
    if {[llength $result] == 0} {
        error "datasheet: no spec rows in $configs"
    }
    return $result
}

# For each row the first record that holds it: its run, its values by corner, its view and status
proc datasheet::results {specs folders} {
    set records {}
    foreach {folder run} $folders {
        set values [records::values [file join $folder spec values.csv]]
        set table [records::table [file join $folder spec table.md]]
        lappend records [list $run $values $table]
    }
    set result {}
    foreach spec $specs {
        set name [dict get $spec name]
        set entry [dict create spec $spec run "" corners {} views {} status "not yet run"]
        foreach record $records {
            lassign $record run values table
            set byCorner [dict create]
            set views {}
            foreach value $values {
                if {[dict get $value row] ne $name} {
                    continue
                }
                dict lappend byCorner [dict get $value corner] [dict get $value value]
                if {[dict get $value netlist] ni $views} {
                    lappend views [dict get $value netlist]
                }
            }
            if {[dict size $byCorner] == 0} {
                continue
            }
            set status "no status in the table"
            foreach row $table {
                if {[dict get $row about] eq [dict get $spec about]} {
                    set status [dict get $row status]
                }
            }
            dict set entry run $run
            dict set entry corners $byCorner
            dict set entry views $views
            dict set entry status $status
            break
        }
        lappend result $entry
    }
    return $result
}

proc datasheet::view {entry} {
    variable planned
    variable views
    variable modelled
    set figure [dict get $entry spec figure]
    set names {}
    foreach netlist [dict get $entry views] {
        lappend names [expr {[dict exists $views $netlist] ? [dict get $views $netlist] : $netlist}]
    }
    if {[llength $names] > 0} {
        foreach {pattern prefix} $modelled {
            if {[string match $pattern $figure]} {
                return "$prefix [join $names {, }]"
            }
        }
        return [join $names ", "]
    }
    foreach {pattern view} $planned {
        if {[string match $pattern $figure]} {
            return $view
        }
    }
    return "-"
}

proc datasheet::rst {results} {
    set corners {typ slow fast}
    foreach entry $results {
        foreach corner [dict keys [dict get $entry corners]] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set out ".. Written by scripts/datasheet_table.tcl from spec/values.csv and spec/table.md of the\n"
    append out "   record folders named in the Run column. Regenerate it with make results.\n\n"
    append out ".. list-table::\n   :header-rows: 1\n\n"
    append out "   * - Row\n     - Limit\n"
    foreach corner $corners {
        append out "     - $corner\n"
    }
    append out "     - View\n     - Run\n     - Status\n"
    foreach entry $results {
        set spec [dict get $entry spec]
        set name [dict get $spec name]
        if {[dict get $spec stretch]} {
            append name " (stretch)"
        }
        append out "   * - $name\n     - [limit $spec]\n"
        set byCorner [dict get $entry corners]
        foreach corner $corners {
            if {[dict exists $byCorner $corner]} {
                append out "     - [span [dict get $byCorner $corner]]\n"
            } elseif {[dict size $byCorner] == 0} {
                append out "     - not yet run\n"
            } else {
                append out "     - -\n"
            }
        }
        append out "     - [view $entry]\n"
        set run [dict get $entry run]
        append out "     - [expr {$run eq "" ? "-" : $run}]\n"
        append out "     - [dict get $entry status]\n"
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set split [lsearch -exact $argv --]
    if {$split < 1 || ([llength $argv] - $split - 1) % 2 != 0 || [llength $argv] - $split < 3} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl CONFIG... -- FOLDER RUN \[FOLDER RUN ...\]"
        exit 2
    }
    if {[catch {
        set specs [datasheet::specs [lrange $argv 0 [expr {$split - 1}]]]
        puts -nonewline [datasheet::rst [datasheet::results $specs [lrange $argv [expr {$split + 1}] end]]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
