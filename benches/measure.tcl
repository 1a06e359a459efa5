# Measurements on slice runs: waveform and event readers, conversion records, span and CDS

namespace eval measure {
    namespace export *
}

# ngspice wrdata: a time column and a value column for each vector
proc measure::read_wrdata {path names} {
    if {![file readable $path]} {
        error "measure: no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [llength $names]
    set series [dict create]
    foreach name $names {
        dict set series $name {}
    }
    set rows 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "measure: $path: a row has [llength $fields] fields, not [expr {2 * $count}]"
        }
        foreach name $names {time value} $fields {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                error "measure: $path: unreadable number in '$line'"
            }
            dict lappend series $name $time $value
        }
        incr rows
    }
    if {$rows < 2} {
        error "measure: $path holds $rows rows"
    }
    return $series
}

# VCD from ngspice's eprvcd: each named wire as a list of time (s) and value (0 or 1)
proc measure::read_vcd {path} {
    if {![file readable $path]} {
        error "measure: no event file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> number unit]} {
        error "measure: $path has no timescale"
    }
    set scale [expr {$number * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set names [dict create]
    foreach {- code name} [regexp -all -inline {\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set names $code $name
    }
    if {[dict size $names] == 0} {
        error "measure: $path declares no wires"
    }
    set start [string first {$enddefinitions} $text]
    if {$start < 0} {
        error "measure: $path has no end of definitions"
    }
    set events [dict create]
    dict for {code name} $names {
        dict set events $name {}
    }
    set now 0.0
    foreach token [regexp -all -inline {\S+} [string range $text $start end]] {
        if {[string index $token 0] eq "\$"} {
            continue
        }
        if {[string index $token 0] eq "#"} {
            set ticks [string range $token 1 end]
            if {![string is wide -strict $ticks]} {
                error "measure: $path: bad time $token"
            }
            set now [expr {$ticks * $scale}]
            continue
        }
        set value [string index $token 0]
        set code [string range $token 1 end]
        if {$value ni {0 1 x z X Z} || ![dict exists $names $code]} {
            error "measure: $path: unreadable change '$token'"
        }
        dict lappend events [dict get $names $code] $now $value
    }
    return $events
}

# The value of an event wire at time t (the last change at or before t)
proc measure::level_at {changes t} {
    set level ""
    foreach {time value} $changes {
        if {$time > $t} {
            break
        }
        set level $value
    }
    if {$level eq ""} {
        error "measure: no level before $t"
    }
    return $level
}

# A bus of event wires, least significant first, read as an unsigned number at time t
proc measure::bus_at {events names t} {
    set number 0
    set weight 1
    foreach name $names {
        if {![dict exists $events $name]} {
            error "measure: no wire $name"
        }
        set bit [level_at [dict get $events $name] $t]
        if {$bit ni {0 1}} {
            error "measure: $name is '$bit' at $t"
        }
        incr number [expr {$bit * $weight}]
        set weight [expr {$weight * 2}]
    }
    return $number
}

# Times at which an event wire goes to a given level
proc measure::changes_to {changes level} {
    set times {}
    set previous ""
    foreach {time value} $changes {
        if {$value eq $level && $previous ne "" && $previous ne $level} {
            lappend times $time
        }
        set previous $value
    }
    return $times
}

# Linear interpolation in a time-value list
proc measure::value_at {series t} {
    set lastTime ""
    foreach {time value} $series {
        if {$time >= $t} {
            if {$lastTime eq "" || $time == $lastTime} {
                if {$time > $t} {
                    error "measure: $t lies before the waveform"
                }
                return $value
            }
            return [expr {$lastValue + ($value - $lastValue) * ($t - $lastTime) / ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    error "measure: $t lies after the waveform"
}

# Time average by the trapezoid rule over [t0, t1]
proc measure::average {series t0 t1} {
    if {$t1 <= $t0} {
        error "measure: empty window $t0 to $t1"
    }
    set area 0.0
    set points [list $t0 [value_at $series $t0]]
    foreach {time value} $series {
        if {$time > $t0 && $time < $t1} {
            lappend points $time $value
        }
    }
    lappend points $t1 [value_at $series $t1]
    set previousTime ""
    foreach {time value} $points {
        if {$previousTime ne ""} {
            set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return [expr {$area / ($t1 - $t0)}]
}

# The last level that RD was set to before time t. RD returns to VSS before each
# ramp so that the other rows stay held in reset, so all-off and VSS are passed over.
proc measure::reset_level {events t} {
    set names [bus_names rd_sel 4]
    set times {}
    foreach name $names {
        if {![dict exists $events $name]} {
            error "measure: no wire $name"
        }
        foreach {time value} [dict get $events $name] {
            if {$time <= $t} {
                lappend times $time
            }
        }
    }
    set level ""
    foreach time [lsort -real -unique $times] {
        set value [bus_at $events $names $time]
        if {$value ni {0 8}} {
            set level $value
        }
    }
    if {$level eq ""} {
        return [bus_at $events $names $t]
    }
    return $level
}

# One record per conversion released at or after a time: the ramp's release
# and stop, the code the logic latched, the trim and the level of the reset
proc measure::conversions {events {from 0} {settle 100e-9}} {
    set release [changes_to [dict get $events ramp_rstb] 1]
    set stop [changes_to [dict get $events ramp_rstb] 0]
    set records {}
    foreach start $release {
        if {$start < $from} {
            continue
        }
        set end ""
        foreach time $stop {
            if {$time > $start} {
                set end $time
                break
            }
        }
        if {$end eq ""} {
            continue
        }
        set code [bus_at $events [bus_names code 10] [expr {$end + $settle}]]
        lappend records [dict create \
            start $start end $end code $code \
            trim [bus_at $events [bus_names trim 8] $start] \
            rd_sel [reset_level $events [expr {$start - $settle}]]]
    }
    return $records
}

proc measure::bus_names {stem width} {
    set names {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend names ${stem}$bit
    }
    return $names
}

# The last VREFH conversion followed by a VREFL conversion at a given trim
proc measure::reference_pair {records trim} {
    set pair {}
    foreach first [lrange $records 0 end-1] second [lrange $records 1 end] {
        if {[dict get $first trim] == $trim && [dict get $second trim] == $trim
                && [dict get $first rd_sel] == 2 && [dict get $second rd_sel] == 4} {
            set pair [list $first $second]
        }
    }
    if {$pair eq ""} {
        error "measure: no VREFH and VREFL conversions at trim $trim"
    }
    return $pair
}

# Codes per real diffusion step, scaled to a nominal step in mV
proc measure::codes_per_step {codeHigh codeLow fdHigh fdLow nominalMv} {
    set stepMv [expr {1000.0 * ($fdHigh - $fdLow)}]
    if {$stepMv <= 0} {
        error "measure: diffusion step of $stepMv mV"
    }
    return [expr {($codeLow - $codeHigh) * $nominalMv / $stepMv}]
}

# An integer parameter of the RTL, as the module declares it
proc measure::rtl_parameter {path name} {
    if {![file readable $path]} {
        error "measure: no RTL at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} {
        error "measure: no $name parameter in $path"
    }
    return $value
}

# Width of the logic's fine search, read from the RTL's parameter
proc measure::fine_bits {path} {
    set bits [rtl_parameter $path FINE_BITS]
    if {$bits < 1 || $bits > 7} {
        error "measure: FINE_BITS of $bits in $path"
    }
    return $bits
}

# Lowest and highest trim that the fine search can end on, around trim_in
proc measure::fine_window {trimIn bits} {
    if {![string is integer -strict $trimIn] || $trimIn < 0 || $trimIn > 255} {
        error "measure: trim_in $trimIn is not a trim"
    }
    set half [expr {1 << ($bits - 1)}]
    set top [expr {256 - (1 << $bits)}]
    set base [expr {$trimIn < $half ? 0 : min($trimIn - $half, $top)}]
    return [list $base [expr {min($base + (1 << $bits), 255)}]]
}

# Model against transistors on one CDS code, in percent of the transistors'
proc measure::model_error_pct {modelCds transistorCds} {
    if {![string is double -strict $modelCds] || ![string is double -strict $transistorCds]} {
        error "measure: CDS codes '$modelCds' and '$transistorCds' are not numbers"
    }
    if {$transistorCds <= 0} {
        error "measure: transistor CDS code $transistorCds"
    }
    return [expr {100.0 * ($modelCds - $transistorCds) / $transistorCds}]
}

# A field of the logic's result bus read as a two's complement number
proc measure::signed_field {value width} {
    if {![string is wide -strict $value] || $value < 0 || $value >= (1 << $width)} {
        error "measure: $value is not a $width-bit field"
    }
    if {$value >= (1 << ($width - 1))} {
        return [expr {$value - (1 << $width)}]
    }
    return $value
}
