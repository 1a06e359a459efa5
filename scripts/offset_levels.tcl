# Ramp buffer offset at each level and corner, from the post logs of make buffer_offset
#
#   tclsh scripts/offset_levels.tcl BENCH_FOLDER CORNER ... >> doc/buffer_offset.rst

namespace eval offset_levels {}

# Offsets that benches/buffer_offset.tcl printed for one run, as level (V) and mV
proc offset_levels::read_log {path} {
    if {![file readable $path]} {
        error "no post log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set levels [dict create]
    foreach line [split $text \n] {
        if {![regexp {^offset_(\d+)v(\d+)_mv = (.*)$} $line -> volts hundredths value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: unreadable offset in '$line'"
        }
        dict set levels "$volts.$hundredths" $value
    }
    if {[dict size $levels] == 0} {
        error "$path: no offsets"
    }
    return $levels
}

# ngspice's CPU seconds and the number of runs, from every run.log below a folder
proc offset_levels::cpu {folder} {
    set seconds 0.0
    set runs 0
    foreach log [lsort [glob -nocomplain -directory $folder */run.log]] {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> time] || ![string is double -strict $time]} {
            error "$log: no analysis time"
        }
        set seconds [expr {$seconds + $time}]
        incr runs
    }
    if {$runs == 0} {
        error "no run logs under $folder"
    }
    return [list $seconds $runs]
}

# Levels as rows and corners as columns. A corner without figures keeps its column,
# filled with dashes, and is named below the table.
proc offset_levels::rst {folder corners} {
    set table [dict create]
    set missing {}
    foreach corner $corners {
        if {[catch {read_log [file join $folder $corner post.log]} levels]} {
            lappend missing "$corner ($levels)"
            set levels {}
        }
        dict set table $corner $levels
    }
    set all {}
    dict for {corner levels} $table {
        lappend all {*}[dict keys $levels]
    }
    set all [lsort -real -unique $all]

    set out "\nOffset at each level\n--------------------\n\n"
    append out "Written by scripts/offset_levels.tcl from the post logs in $folder.\n"
    append out "Offset is the buffer's output less its input, in mV, with nominal devices.\n\n"
    append out ".. list-table::\n   :header-rows: 1\n\n   * - Input (V)\n"
    foreach corner $corners {
        append out "     - $corner\n"
    }
    foreach level $all {
        append out "   * - $level\n"
        foreach corner $corners {
            set levels [dict get $table $corner]
            set cell [expr {[dict exists $levels $level] ? [format %.4g [dict get $levels $level]] : "-"}]
            append out "     - $cell\n"
        }
    }
    append out "\n"
    foreach entry $missing {
        append out "No offsets from $entry.\n"
    }
    if {[catch {cpu $folder} used]} {
        append out "The CPU time could not be read: $used.\n"
        lappend missing $used
    } else {
        lassign $used seconds runs
        append out [format "ngspice took %.1f s of CPU over %d runs (nominal and mismatch).\n" $seconds $runs]
    }
    return [list $out $missing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/offset_levels.tcl BENCH_FOLDER CORNER ..."
        exit 2
    }
    set corners [lassign $argv folder]
    if {[catch {offset_levels::rst $folder $corners} result]} {
        puts stderr "offset_levels: $result"
        exit 1
    }
    lassign $result out missing
    puts -nonewline $out
    exit [expr {[llength $missing] > 0}]
}
