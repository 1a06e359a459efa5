# Ramp buffer offset at each input level, from the sweep that benches/buffer_offset.sp writes
#
#   tclsh benches/buffer_offset.tcl RUN_FOLDER

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval buffer_offset {
    variable first 1.1
    variable last 2.45
    variable rampLow 1.35
}

# Level, input and output from wrdata of v(inp) v(ramp) against the swept source
proc buffer_offset::read_sweep {path} {
    set series [measure::read_wrdata $path {input output}]
    set rows {}
    foreach {level input} [dict get $series input] {sweep output} [dict get $series output] {
        if {$level != $sweep} {
            error "buffer_offset: $path: input at $level and output at $sweep on one row"
        }
        lappend rows [list $level $input $output]
    }
    return $rows
}

# Offset (output less input, mV) at each level, in rising levels from first to last
proc buffer_offset::offsets {rows {first ""} {last ""}} {
    foreach name {first last} {
        if {[set $name] eq ""} {
            set $name [set buffer_offset::$name]
        }
    }
    set result {}
    set previous ""
    foreach row $rows {
        lassign $row level input output
        if {$previous ne "" && $level <= $previous} {
            error "buffer_offset: level $level follows $previous"
        }
        lappend result $level [expr {1000.0 * ($output - $input)}]
        set previous $level
    }
    if {abs([lindex $result 0] - $first) > 1e-6 || abs([lindex $result end-1] - $last) > 1e-6} {
        error "buffer_offset: the sweep runs from [lindex $result 0] to [lindex $result end-1] V, not $first to $last V"
    }
    return $result
}

# Least and greatest offset with their levels, and the spread between them
proc buffer_offset::summary {offsets} {
    set least ""
    set greatest ""
    foreach {level offset} $offsets {
        if {$least eq "" || $offset < [lindex $least 1]} {
            set least [list $level $offset]
        }
        if {$greatest eq "" || $offset > [lindex $greatest 1]} {
            set greatest [list $level $offset]
        }
    }
    if {$least eq ""} {
        error "buffer_offset: no levels"
    }
    return [dict create \
        offset_least_mv [lindex $least 1] level_least_v [lindex $least 0] \
        offset_greatest_mv [lindex $greatest 1] level_greatest_v [lindex $greatest 0] \
        spread_mv [expr {[lindex $greatest 1] - [lindex $least 1]}]]
}

# Largest change of offset between neighbouring levels, as the upper level and the
# signed change (mV), over the steps whose lower level is at least from
proc buffer_offset::largest_step {offsets {from -1e30}} {
    set largest ""
    set previous ""
    foreach {level offset} $offsets {
        if {$previous ne "" && [lindex $previous 0] >= $from - 1e-9} {
            set change [expr {$offset - [lindex $previous 1]}]
            if {$largest eq "" || abs($change) > abs([lindex $largest 1])} {
                set largest [list $level $change]
            }
        }
        set previous [list $level $offset]
    }
    if {$largest eq ""} {
        error "buffer_offset: no steps from $from V"
    }
    return $largest
}

# Figure name of one level: 1.1 V gives offset_1v10_mv
proc buffer_offset::level_name {level} {
    return "offset_[string map {. v} [format %.2f $level]]_mv"
}

proc buffer_offset::figures {path} {
    set offsets [offsets [read_sweep $path]]
    set figures [dict create]
    foreach {level offset} $offsets {
        dict set figures [level_name $level] $offset
    }
    lassign [largest_step $offsets] level change
    dict set figures step_greatest_mv [expr {abs($change)}]
    dict set figures level_step_v $level
    # The ramp_fall row asks for 1.1 V of fall from 2.45 V, so conversions use the levels down to 1.35 V
    dict set figures step_ramp_mv [expr {abs([lindex [largest_step $offsets $buffer_offset::rampLow] 1])}]
    return [dict merge $figures [summary $offsets]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/buffer_offset.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {buffer_offset::figures [file join [lindex $argv 0] buffer_offset.txt]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
