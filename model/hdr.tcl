# HDR figures from the logic's outputs: status, the light of a row, release delay, ranges

namespace eval hdr {
    variable thresholdCount 650
    variable clock 50e-9
}

proc hdr::integer {value name {top ""}} {
    if {![string is integer -strict $value] || $value < 0 || ($top ne "" && $value > $top)} {
        error "hdr: $name '$value' is not a count[expr {$top ne "" ? " from 0 to $top" : ""}]"
    }
    return [expr {$value + 0}]
}

proc hdr::number {value name} {
    if {![string is double -strict $value]} {
        error "hdr: $name '$value' is not a number"
    }
    return $value
}

# status = {cal_done, busy, ovf, released, early, g_edge, G[5:0]}
proc hdr::status {value} {
    set value [integer $value status 4095]
    return [dict create cal_done [expr {($value >> 11) & 1}] busy [expr {($value >> 10) & 1}] \
        ovf [expr {($value >> 9) & 1}] released [expr {($value >> 8) & 1}] early [expr {($value >> 7) & 1}] \
        g_edge [expr {($value >> 6) & 1}] g [expr {$value & 63}]]
}

proc hdr::flag {status} {
    set fields [hdr::status $status]
    if {[dict get $fields released] && [dict get $fields early]} {
        error "hdr: status $status is both released and early"
    }
    if {[dict get $fields early]} {
        return early
    }
    return [expr {[dict get $fields released] ? "released" : "dim"}]
}

# T_INT in clocks from hdr_tint, and back
proc hdr::exposure {tint} {
    return [expr {512 << [integer $tint hdr_tint 3]}]
}

proc hdr::tint {exposure} {
    foreach code {0 1 2 3} {
        if {$exposure eq [expr {512 << $code}]} {
            return $code
        }
    }
    error "hdr: T_INT '$exposure' is not 512, 1024, 2048 or 4096 clocks"
}

# Release delay d in clocks at a count n: the logic's own latency plus the
# fitted delay base + root sqrt(t), t the time held since the exposure started
proc hdr::delay_clocks {latency base root n {period ""}} {
    if {$period eq ""} {
        set period $hdr::clock
    }
    foreach {value name} [list $latency latency $base base $root root $n n $period period] {
        number $value $name
    }
    set held [expr {max(($n + 0.5 - $latency) * $period, 0.0)}]
    return [expr {$latency + ($base + $root * sqrt($held)) / $period}]
}

# The delay table of every corner and supply: '# ...' lines, then 'a VALUE'
# and 'b VALUE', with d = a + b sqrt(n) in clocks and n the logic's hdr_count.
# Returns a dict of a and b.
proc hdr::delay_table {path} {
    if {![file readable $path]} {
        error "hdr: no delay table $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set table [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[dict size $table] > 0} {
                error "hdr: $path has a comment after its values"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words key value
        if {[llength $words] != 2 || $key ni {a b} || ![string is double -strict $value]} {
            error "hdr: $path: unreadable line '$line'"
        }
        if {[dict exists $table $key]} {
            error "hdr: $path gives $key twice"
        }
        dict set table $key $value
    }
    foreach key {a b} {
        if {![dict exists $table $key]} {
            error "hdr: $path gives no $key"
        }
    }
    return $table
}

# d in clocks at a count from the table
proc hdr::table_delay {table n} {
    integer $n n
    return [expr {[dict get $table a] + [dict get $table b] * sqrt($n)}]
}

# The logic's latency from one release: the count less the whole clocks
# before comp rose (ns after the exposure's start). For a release at a random
# phase this is the mean of n + 1/2 - t / T, the part of d that the logic adds.
proc hdr::latency {n release_ns {period ""}} {
    if {$period eq ""} {
        set period $hdr::clock
    }
    integer $n n
    number $release_ns release_ns
    if {$release_ns <= 0} {
        error "hdr: a release at $release_ns ns is not inside the exposure"
    }
    return [expr {$n - int(floor($release_ns * 1e-9 / $period))}]
}

# The light in codes at the calibrated gain: S - R of a dim pixel, or
# (N_TH + G - R) T_INT / (n + 1/2 - d) of a released one
proc hdr::light {flag n reset signal g d exposure} {
    variable thresholdCount
    switch -- $flag {
        dim {
            return [expr {[number $signal S] - [number $reset R]}]
        }
        released {
            set denominator [expr {[integer $n n] + 0.5 - [number $d d]}]
            if {$denominator <= 0} {
                error "hdr: n + 1/2 - d is $denominator clocks"
            }
            return [expr {($thresholdCount + [number $g G] - [number $reset R]) * double([integer $exposure T_INT]) / $denominator}]
        }
        early {
            error "hdr: an early pixel gives no light"
        }
        default {
            error "hdr: unknown flag '$flag'"
        }
    }
}

# Accurate range of a sweep: points {current flag n time error_pct} in any
# order, time the measured time n + 1/2 - d in clocks. Among the released points
# with time from time_least to T_INT, the widest run of neighbours whose
# errors all lie within the tolerance gives the range: its least and greatest
# current, their ratio in dB and its worst error. misses counts the points
# inside that lie outside the tolerance.
proc hdr::accurate_range {points exposure {tolerance 5.0} {time_least 20.0}} {
    set rows {}
    foreach point $points {
        if {[llength $point] != 5} {
            error "hdr: point '$point' is not {current flag n time error_pct}"
        }
        lassign $point current flag n time error
        number $current current
        if {$current <= 0} {
            error "hdr: current $current is not positive"
        }
        if {$flag eq "released"} {
            integer $n n
            number $time time
            number $error error_pct
        } elseif {$flag ni {dim early}} {
            error "hdr: unknown flag '$flag'"
        }
        lappend rows [list $current $flag $n $time $error]
    }
    set inside {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row current flag n time error
        if {$flag eq "released" && $time >= $time_least && $n <= $exposure} {
            lappend inside $row
        }
    }
    set best {}
    set run {}
    set misses 0
    foreach row [concat $inside [list {}]] {
        if {$row ne "" && abs([lindex $row 4]) <= $tolerance} {
            lappend run $row
            continue
        }
        if {$row ne ""} {
            incr misses
        }
        if {[llength $run] > 1 && ([llength $best] < 2
                || [lindex $run end 0] / [lindex $run 0 0] > [lindex $best end 0] / [lindex $best 0 0])} {
            set best $run
        }
        set run {}
    }
    if {[llength $best] < 2} {
        error "hdr: [llength $best] neighbouring points with a measured time from $time_least to $exposure clocks within $tolerance %, fewer than 2"
    }
    set worst 0.0
    foreach row $best {
        if {abs([lindex $row 4]) > abs($worst)} {
            set worst [lindex $row 4]
        }
    }
    set least [lindex $best 0 0]
    set greatest [lindex $best end 0]
    return [dict create least $least greatest $greatest db [expr {20.0 * log10($greatest / $least)}] \
        worst_pct $worst misses $misses points [llength $inside] \
        shortest_time [lindex $best end 3] shortest_n [lindex $best end 2]]
}

# kTC noise in volts rms of a capacitance at a temperature in C
proc hdr::ktc {capacitance {celsius 27.0}} {
    number $capacitance capacitance
    if {$capacitance <= 0} {
        error "hdr: capacitance $capacitance is not positive"
    }
    return [expr {sqrt(1.380649e-23 * ($celsius + 273.15) / $capacitance)}]
}

# Volts rms at a node of a capacitance in electrons
proc hdr::electrons {volts capacitance} {
    number $volts volts
    number $capacitance capacitance
    return [expr {$volts * $capacitance / 1.602176634e-19}]
}

# A figure of doc/noise.rst by its row's label: the last cell of that row
proc hdr::noise_figure {path label} {
    if {![file readable $path]} {
        error "hdr: no noise report $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -glob $lines "*\\* - $label"]
    if {$index < 0} {
        error "hdr: $path has no row '$label'"
    }
    set cells {}
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {![regexp {^\s+- ?(.*)$} $line -> cell] || [regexp {^\s+\* -} $line]} {
            break
        }
        lappend cells [string trim $cell]
    }
    set value [lindex $cells end]
    if {![string is double -strict $value] || $value <= 0} {
        error "hdr: row '$label' of $path ends in '$value', not a figure"
    }
    return $value
}

# The corner's temperature from its SPICE header (.temp)
proc hdr::header_temperature {path} {
    if {![file readable $path]} {
        error "hdr: no header $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^\.temp\s+(\S+)\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "hdr: $path holds no single .temp"
    }
    return [lindex $found 1]
}
