# Fit of the model's parameters to the block runs of one corner (model/blocks.tcl)
#
#   tclsh model/fit.tcl FOLDER PARAMETER_FILE [VDDD]
#
# With VDDD the hold, hdr and droop runs in the folder are fitted too.

namespace eval fit {
    variable here [file dirname [file normalize [info script]]]
}

# Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            set updated {}
            foreach value [lindex $matrix $row] pivotValue [lindex $matrix $column] {
                lappend updated [expr {$value - $factor * $pivotValue}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row end] / double([lindex $matrix $row $row])}]
    }
    return $result
}

# Least squares of values on the columns of rows. Returns the coefficients,
# each residual (value less fit), and the worst residual with its index.
proc fit::least_squares {rows values} {
    set count [llength $values]
    if {$count != [llength $rows]} {
        error "fit: [llength $rows] rows for $count values"
    }
    if {$count == 0} {
        error "fit: nothing to fit"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "fit: $count values for $width unknowns"
    }
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "fit: a row has [llength $row] terms, not $width"
        }
        foreach term [concat $row [list $value]] {
            if {![string is double -strict $term]} {
                error "fit: '$term' is not a number"
            }
        }
    }

    # normal equations, each column scaled to unit size first
    set scales {}
    for {set i 0} {$i < $width} {incr i} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $i]))}]
        }
        lappend scales [expr {$largest > 0 ? double($largest) : 1.0}]
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * [lindex $row $j] / [lindex $scales $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows value $values {
            set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * $value}]
        }
        lappend vector $sum
    }
    set coefficients {}
    foreach value [solve $matrix $vector] scale $scales {
        lappend coefficients [expr {$value / $scale}]
    }

    set residuals {}
    set worst 0
    foreach row $rows value $values {
        set model 0.0
        foreach term $row coefficient $coefficients {
            set model [expr {$model + $term * $coefficient}]
        }
        lappend residuals [expr {$value - $model}]
    }
    for {set i 1} {$i < $count} {incr i} {
        if {abs([lindex $residuals $i]) > abs([lindex $residuals $worst])} {
            set worst $i
        }
    }
    return [dict create coefficients $coefficients residuals $residuals \
        worst [lindex $residuals $worst] worst_index $worst]
}

# Rows of numbers from a text file, each with exactly the given count of fields
proc fit::read_table {path count {least 1}} {
    if {![file readable $path]} {
        error "fit: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "fit: $path: '$line' has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "fit: $path: unreadable number in '$line'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        error "fit: $path holds [llength $rows] rows, fewer than $least"
    }
    return $rows
}

# First time after a start at which a falling series crosses a level, interpolated
proc fit::falling_crossing {times values level start} {
    set lastTime ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$lastTime ne "" && $lastValue > $level && $value <= $level} {
            return [expr {$lastTime + ($time - $lastTime) * ($lastValue - $level) / ($lastValue - $value)}]
        }
        set lastTime $time
        set lastValue $value
    }
    error "fit: no fall through $level after $start"
}

# Mean of a sampled series over a window (trapezoids between the samples inside)
proc fit::mean {times values from to} {
    set area 0.0
    set span 0.0
    set lastTime ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            set lastTime ""
            continue
        }
        if {$lastTime ne ""} {
            set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
            set span [expr {$span + $time - $lastTime}]
        }
        set lastTime $time
        set lastValue $value
    }
    if {$span <= 0} {
        error "fit: no samples from $from to $to"
    }
    return [expr {$area / $span}]
}

# Normalised time of the ramp's fall: the integral of du / (1 + e1 u + e2 u^2)
# from 0 to u (Simpson's rule), so that t = shape_time(u) / S
proc fit::shape_time {u e1 e2} {
    if {$u <= 0} {
        return 0.0
    }
    set steps 32
    set h [expr {$u / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {$i * $h}]
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight / (1.0 + $e1 * $x + $e2 * $x * $x)}]
    }
    return [expr {$sum * $h / 3.0}]
}

# Slope in windows of a given height over one falling segment: a list of
# {u slope}, u measured down from the start level at each window's middle
proc fit::window_slopes {times values start v0 height} {
    set slopes {}
    set level [expr {$v0 - $height}]
    set previous [falling_crossing $times $values $level $start]
    while 1 {
        set next [expr {$level - $height}]
        if {[catch {falling_crossing $times $values $next $previous} time]} {
            break
        }
        lappend slopes [list [expr {$v0 - $level + 0.5 * $height}] [expr {$height / ($time - $previous)}]]
        set level $next
        set previous $time
    }
    if {[llength $slopes] < 3} {
        error "fit: fewer than 3 windows of [expr {$height * 1e3}] mV in the ramp"
    }
    return $slopes
}

# Ramp: the core's slope at each trim and its shape over the fall, the release
# delay, and the buffer's offset against level and its lag against slope.
# schedule holds {release reset trim} for each segment; the release edge of the
# deck's PWL is 2 ns long, so the logic's edge is taken at its middle.
proc fit::ramp {rows schedule} {
    set times {}
    set core {}
    set far {}
    foreach row $rows {
        lassign $row time coreValue - farValue
        lappend times $time
        lappend core $coreValue
        lappend far $farValue
    }
    set settle 0.5e-6
    set levels {}
    foreach segment $schedule {
        lassign $segment release
        lappend levels [mean $times $core [expr {$release - 0.3e-6}] [expr {$release - 1e-9}]]
    }

    # shape from the longest segment
    set longest 0
    foreach segment $schedule {
        lassign $segment release reset
        if {$reset - $release > $longest} {
            set longest [expr {$reset - $release}]
            set long $segment
            set v0 [lindex $levels [lsearch -exact $schedule $segment]]
        }
    }
    set windows [window_slopes $times $core [expr {[lindex $long 0] + $settle}] $v0 0.05]
    set shapeRows {}
    set shapeValues {}
    foreach window $windows {
        lassign $window u slope
        lappend shapeRows [list 1.0 $u [expr {$u * $u}]]
        lappend shapeValues $slope
    }
    set shapeFit [least_squares $shapeRows $shapeValues]
    lassign [dict get $shapeFit coefficients] s0 s1 s2
    set e1 [expr {$s1 / $s0}]
    set e2 [expr {$s2 / $s0}]

    # each segment: normalised fall time against time gives S and the release delay
    set segments {}
    set offsetRows {}
    set offsetValues {}
    set level0 [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    foreach segment $schedule start $levels {
        lassign $segment release reset trim
        set rowsHere {}
        set valuesHere {}
        set samples {}
        foreach time $times value $core farValue $far {
            if {$time < $release + $settle || $time > $reset - 0.1e-6} {
                continue
            }
            lappend rowsHere [list $time 1.0]
            lappend valuesHere [shape_time [expr {$start - $value}] $e1 $e2]
            lappend samples $value $farValue
        }
        set line [least_squares $rowsHere $valuesHere]
        lassign [dict get $line coefficients] slope intercept
        set delay [expr {-$intercept / $slope - ($release + 1e-9)}]
        foreach {value farValue} $samples {
            lappend offsetRows [list 1.0 [expr {$value - $level0}] $slope]
            lappend offsetValues [expr {$farValue - $value}]
        }
        lappend segments [dict create trim $trim slope $slope delay $delay start $start \
            worst_v [expr {[dict get $line worst] / $slope}]]
    }
    set offset [least_squares $offsetRows $offsetValues]
    lassign [dict get $offset coefficients] o0 o1 lag

    return [dict create v0 $level0 levels $levels e1 $e1 e2 $e2 segments $segments \
        release_delay [dict get [lindex $segments 0] delay] \
        shape_worst [expr {[dict get $shapeFit worst] / $s0}] \
        offset $o0 offset_slope $o1 lag $lag offset_worst [dict get $offset worst]]
}

# DAC current at each trim of the DAC deck, as rows of {trim current}; a
# bit's weight is the current at 255 less that with the bit off
proc fit::dac {rows} {
    set current [dict create]
    foreach row $rows {
        lassign $row trim value
        dict set current [expr {int($trim)}] $value
    }
    if {![dict exists $current 255]} {
        error "fit: the DAC deck has no state at trim 255"
    }
    set bits {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set trim [expr {255 ^ (1 << $bit)}]
        if {![dict exists $current $trim]} {
            error "fit: the DAC deck has no state at trim $trim"
        }
        set weight [expr {[dict get $current 255] - [dict get $current $trim]}]
        if {$weight <= 0} {
            error "fit: bit $bit adds no current"
        }
        lappend bits $weight
    }
    return [dict create bits $bits full [dict get $current 255] \
        rest [expr {[dict get $current 255] - [tcl::mathop::+ {*}$bits]}]]
}

proc fit::dac_current {bits trim} {
    set sum 0.0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {($trim >> $bit) & 1} {
            set sum [expr {$sum + [lindex $bits $bit]}]
        }
    }
    return $sum
}

# Slope per DAC current from the first (settled) segment, and each other
# segment's slope against it in percent; the worst is the largest in size
proc fit::slope_per_current {segments bits} {
    set first [lindex $segments 0]
    set perAmp [expr {[dict get $first slope] / [dac_current $bits [dict get $first trim]]}]
    set relative {}
    set worst 0.0
    foreach segment [lrange $segments 1 end] {
        set error [expr {100.0 * ([dict get $segment slope] / ($perAmp * [dac_current $bits [dict get $segment trim]]) - 1.0)}]
        lappend relative $error
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [dict create per_amp $perAmp residuals_pct $relative worst_pct $worst]
}

# Trip: rows of {level slope fd_before ramp_trip}. The ramp at COMP's edge is
# c0 + g FD + b (FD - 2)^2 less slope times the delay; the reset leaves FD at
# the level plus k0 + k1 (level - 2).
proc fit::trip {rows} {
    set tripRows {}
    set tripValues {}
    set kickRows {}
    set kickValues {}
    foreach row $rows {
        lassign $row level slope fd ramp
        lappend tripRows [list 1.0 $fd [expr {($fd - 2.0) ** 2}] [expr {-$slope}]]
        lappend tripValues $ramp
        lappend kickRows [list 1.0 [expr {$level - 2.0}]]
        lappend kickValues [expr {$fd - $level}]
    }
    set trip [least_squares $tripRows $tripValues]
    set kick [least_squares $kickRows $kickValues]
    lassign [dict get $trip coefficients] c0 gain bow delay
    lassign [dict get $kick coefficients] k0 k1
    return [dict create offset $c0 gain $gain bow $bow delay $delay \
        worst_v [dict get $trip worst] kick $k0 kick_slope $k1 kick_worst_v [dict get $kick worst]]
}

# Every fit from a folder of block runs, as a dict of parameters and a dict of residuals
proc fit::all {folder schedule} {
    set ramp [ramp [read_table [file join $folder ramp.txt] 4 100] $schedule]
    set dac [dac [read_table [file join $folder dac.txt] 2 9]]
    set slope [slope_per_current [dict get $ramp segments] [dict get $dac bits]]
    set trip [trip [read_table [file join $folder trip.txt] 4 5]]

    set parameters [dict create \
        ramp_v0 [dict get $ramp v0] \
        slope_per_amp [dict get $slope per_amp]]
    foreach weight [dict get $dac bits] bit {0 1 2 3 4 5 6 7} {
        dict set parameters dac_bit$bit $weight
    }
    dict set parameters shape_e1 [dict get $ramp e1]
    dict set parameters shape_e2 [dict get $ramp e2]
    dict set parameters release_delay [dict get $ramp release_delay]
    dict set parameters buffer_offset [dict get $ramp offset]
    dict set parameters buffer_offset_slope [dict get $ramp offset_slope]
    dict set parameters buffer_lag [dict get $ramp lag]
    dict set parameters trip_offset [dict get $trip offset]
    dict set parameters trip_gain [dict get $trip gain]
    dict set parameters trip_bow [dict get $trip bow]
    dict set parameters trip_delay [dict get $trip delay]
    dict set parameters kick_offset [dict get $trip kick]
    dict set parameters kick_slope [dict get $trip kick_slope]

    set residuals [dict create \
        slope_worst_pct [dict get $slope worst_pct] \
        shape_worst_pct [expr {100.0 * [dict get $ramp shape_worst]}] \
        buffer_offset_worst_mv [expr {1e3 * [dict get $ramp offset_worst]}] \
        trip_worst_mv [expr {1e3 * [dict get $trip worst_v]}] \
        kick_worst_mv [expr {1e3 * [dict get $trip kick_worst_v]}] \
        dac_rest_na [expr {1e9 * [dict get $dac rest]}]]
    set delays [lmap segment [dict get $ramp segments] {dict get $segment delay}]
    dict set residuals release_delay_spread_ns [expr {1e9 * ([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays])}]
    set levels [dict get $ramp levels]
    dict set residuals ramp_v0_spread_mv [expr {1e3 * ([tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels])}]
    return [list $parameters $residuals]
}

# First time after a start at which a rising series crosses a level, interpolated
proc fit::rising_crossing {times values level start} {
    set lastTime ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$lastTime ne "" && $lastValue < $level && $value >= $level} {
            return [expr {$lastTime + ($time - $lastTime) * ($level - $lastValue) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    error "fit: no rise through $level after $start"
}

# A sampled series at one time, interpolated between its neighbours
proc fit::value_at {times values at} {
    set lastTime ""
    foreach time $times value $values {
        if {$time >= $at && $lastTime ne ""} {
            if {$time == $lastTime} {
                return $value
            }
            return [expr {$lastValue + ($value - $lastValue) * ($at - $lastTime) / ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    error "fit: no sample around $at"
}

# Columns of wrdata's output, which writes a time before every vector: a list
# of the time series and, for each vector, its values
proc fit::wrdata_columns {rows count} {
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    foreach row $rows {
        lappend times [lindex $row 0]
        for {set i 0} {$i < $count} {incr i} {
            lappend column($i) [lindex $row [expr {2 * $i + 1}]]
        }
    }
    set series {}
    for {set i 0} {$i < $count} {incr i} {
        lappend series $column($i)
    }
    return [list $times $series]
}

# Hold: rows of {time ramp} at the far end of the ramp line, and the deck's
# release, hold and stop times. The hold edge of the deck's PWL is 2 ns long,
# so the logic's edge is taken at its middle. From 2 us after the hold to the
# end a straight line gives the drift, and its value at the hold less the ramp
# there is the hold step.
proc fit::hold {rows times} {
    lassign [wrdata_columns $rows 1] clock series
    set ramp [lindex $series 0]
    set hold [expr {[dict get $times hold] + 1e-9}]
    set stop [dict get $times stop]
    set before [value_at $clock $ramp [expr {$hold - 2e-6}]]
    set atHold [value_at $clock $ramp $hold]
    set falling [expr {($before - $atHold) / 2e-6}]
    if {$falling < 5e3} {
        error "fit: the ramp fell [format %.2f [expr {$falling * 1e-3}]] mV/us before the hold, not a ramp"
    }
    set lineRows {}
    set lineValues {}
    foreach time $clock value $ramp {
        if {$time >= $hold + 2e-6 && $time <= $stop} {
            lappend lineRows [list 1.0 [expr {$time - $hold}]]
            lappend lineValues $value
        }
    }
    if {[llength $lineValues] < 5} {
        error "fit: [llength $lineValues] samples of the held ramp, fewer than 5"
    }
    lassign [dict get [least_squares $lineRows $lineValues] coefficients] held drift
    if {abs($drift) > 1e3} {
        error "fit: the held ramp moved [format %.2f [expr {$drift * 1e-3}]] mV/us, so it did not hold"
    }
    return [dict create at_hold $atHold held $held step [expr {$held - $atHold}] drift $drift \
        slope_before $falling]
}

# The model's release delay after a crossing (s from the exposure's start), as
# atrip_model.sv computes it: base + root sqrt(t), t the release's own time from
# the start, which is solved for sqrt(t) as the root of a quadratic
proc fit::release_delay {crossing base root} {
    set rootTime [expr {0.5 * ($root + sqrt($root * $root + 4.0 * max($crossing + $base, 0.0)))}]
    return [expr {$base + $root * $rootTime}]
}

# Release of the model from the exposure's start (s): the merged node falls
# from its start level at I / C and crosses the static level
proc fit::model_release {start static capacitance current base root} {
    set crossing [expr {($start - $static) * $capacitance / $current}]
    return [expr {$crossing + [release_delay $crossing $base $root]}]
}

# HDR release: wrdata rows of the held ramp and each column's merged node and
# comp, the deck's times, each column's photocurrent, VDDD and the reset level.
# Each node's fall before its release gives the merged capacitance and, at the
# exposure's start, its kick. The model's node, V0 - s t with V0 the reset
# level plus the mean kick and s = I / C, lies at the static trip level less
# the fall during the release delay when comp rises:
#   V0 - s t = V_s - s (base + root sqrt(t))
# which the columns fit together by least squares in volts, so each column's
# time counts in proportion to s, as the light's relative error does. Each
# column then gets the model's release and its residual in clocks.
proc fit::hdr {rows times currents vddd vrst {period 50e-9}} {
    set count [llength $currents]
    lassign [wrdata_columns $rows [expr {1 + 2 * $count}]] clock series
    set start [expr {[dict get $times start] + 1e-9}]
    set stop [dict get $times stop]
    set held [mean $clock [lindex $series 0] $start $stop]

    set columns {}
    set index -1
    foreach current $currents {
        incr index
        if {![string is double -strict $current] || $current <= 0} {
            error "fit: photocurrent '$current' is not a positive number"
        }
        set fd [lindex $series [expr {1 + 2 * $index}]]
        set comp [lindex $series [expr {2 + 2 * $index}]]
        if {[value_at $clock $comp $start] > 0.5 * $vddd} {
            error "fit: column [expr {$index + 1}] was released before the exposure started"
        }
        set release [rising_crossing $clock $comp [expr {0.5 * $vddd}] $start]
        set column [dict create current $current held_s [expr {$release - $start}] \
            fd_release [value_at $clock $fd $release]]

        # the fall before the release, where it holds enough samples
        set lineRows {}
        set lineValues {}
        set to [expr {$start + 0.7 * ($release - $start)}]
        foreach time $clock value $fd {
            if {$time >= $start + 0.2e-6 && $time <= $to} {
                lappend lineRows [list 1.0 [expr {$time - $start}]]
                lappend lineValues $value
            }
        }
        if {[llength $lineValues] >= 5} {
            lassign [dict get [least_squares $lineRows $lineValues] coefficients] level slope
            if {$slope >= 0} {
                error "fit: the merged node of column [expr {$index + 1}] does not fall"
            }
            dict set column capacitance [expr {-$current / $slope}]
            dict set column kick [expr {$level - $vrst}]
        }
        lappend columns $column
    }

    set capacitances {}
    set kicks {}
    foreach column $columns {
        if {[dict exists $column capacitance]} {
            lappend capacitances [dict get $column capacitance]
            lappend kicks [dict get $column kick]
        }
    }
    if {[llength $capacitances] < 2} {
        error "fit: [llength $capacitances] columns fall long enough to give the capacitance, fewer than 2"
    }
    set capacitance [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances]}]
    set kick [expr {[tcl::mathop::+ {*}$kicks] / [llength $kicks]}]
    set level [expr {$vrst + $kick}]

    set releaseRows {}
    set releaseValues {}
    foreach column $columns {
        set speed [expr {[dict get $column current] / $capacitance}]
        set time [dict get $column held_s]
        lappend releaseRows [list 1.0 [expr {-$speed}] [expr {-$speed * sqrt($time)}]]
        lappend releaseValues [expr {$level - $speed * $time}]
    }
    set release [least_squares $releaseRows $releaseValues]
    lassign [dict get $release coefficients] static base root

    set fitted {}
    set worst 0.0
    foreach column $columns {
        set model [model_release $level $static $capacitance [dict get $column current] $base $root]
        set residual [expr {($model - [dict get $column held_s]) / $period}]
        dict set column model_s $model
        dict set column residual_clocks $residual
        dict set column n [expr {int(floor([dict get $column held_s] / $period))}]
        dict set column model_n [expr {int(floor($model / $period))}]
        lappend fitted $column
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return [dict create held $held static $static base $base root $root capacitance $capacitance kick $kick \
        columns $fitted release_worst_v [dict get $release worst] release_worst_clocks $worst \
        capacitance_spread [expr {([tcl::mathfunc::max {*}$capacitances] - [tcl::mathfunc::min {*}$capacitances]) / $capacitance}]]
}

# The HDR parameters from the hold and hdr runs in a folder, beside the other
# parameters of the same corner (the static trip is taken against their trip)
proc fit::hdr_all {folder parameters vddd} {
    set hold [hold [read_table [file join $folder hold.txt] 2 100] [blocks::hold_times]]
    set currents $blocks::hdrCurrents
    set hdr [hdr [read_table [file join $folder hdr.txt] [expr {2 + 4 * [llength $currents]}] 100] \
        [blocks::hdr_times] $currents $vddd 2.3]
    foreach name {trip_offset trip_gain trip_bow} {
        if {![dict exists $parameters $name]} {
            error "fit: no $name to take the static trip against"
        }
    }
    set static [dict get $hdr static]
    set moving [expr {[dict get $parameters trip_offset] + [dict get $parameters trip_gain] * $static
        + [dict get $parameters trip_bow] * ($static - 2.0) ** 2}]
    dict set parameters merged_capacitance [dict get $hdr capacitance]
    dict set parameters merged_kick [dict get $hdr kick]
    dict set parameters hold_step [dict get $hold step]
    dict set parameters hold_drift [dict get $hold drift]
    dict set parameters static_trip_shift [expr {[dict get $hdr held] - $moving}]
    dict set parameters hold_release_base [dict get $hdr base]
    dict set parameters hold_release_root [dict get $hdr root]
    set residuals [dict create \
        release_worst_mv [expr {1e3 * [dict get $hdr release_worst_v]}] \
        release_worst_clocks [dict get $hdr release_worst_clocks] \
        capacitance_spread_pct [expr {100.0 * [dict get $hdr capacitance_spread]}] \
        static_level_v [dict get $hdr static] \
        held_level_v [dict get $hdr held]]
    set index 0
    foreach column [dict get $hdr columns] {
        incr index
        dict set residuals release_n_$index [dict get $column n]
        dict set residuals release_model_n_$index [dict get $column model_n]
        dict set residuals release_residual_clocks_$index [dict get $column residual_clocks]
    }
    return [list $parameters $residuals $hdr $hold]
}

# Droop: one row of the droop run, {fd_early ramp_trip_early ramp_rest ramp_set
# ramp_trip_late}, and the trip's gain and bow. A reset opened late, with the
# ramp at ramp_set, trips higher than the same level reset before the ramp by
# the droop that it missed, trip_droop (ramp_rest - ramp_set) in FD terms.
proc fit::droop {row parameters} {
    if {[llength $row] != 5} {
        error "fit: droop row '$row' has [llength $row] fields, not 5"
    }
    foreach value $row {
        if {![string is double -strict $value]} {
            error "fit: droop row '$row' holds '$value', not a number"
        }
    }
    foreach name {trip_gain trip_bow} {
        if {![dict exists $parameters $name]} {
            error "fit: no $name to take the droop in FD terms"
        }
    }
    lassign $row fd early rest set late
    set fall [expr {$rest - $set}]
    if {$fall < 0.05} {
        error "fit: the late reset opened after a fall of [format %.1f [expr {$fall * 1e3}]] mV, not on the ramp"
    }
    set gain [expr {[dict get $parameters trip_gain] + 2.0 * [dict get $parameters trip_bow] * ($fd - 2.0)}]
    set shift [expr {($late - $early) / $gain}]
    return [dict create droop [expr {$shift / $fall}] shift $shift fall $fall]
}

proc fit::droop_all {folder parameters} {
    return [droop [lindex [read_table [file join $folder droop.txt] 5 1] 0] $parameters]
}

# Parameters as name value lines
proc fit::write_parameters {path parameters source} {
    set channel [open $path w]
    puts $channel "# atrip model parameters, written by model/fit.tcl from the block runs in $source"
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $fit::here blocks.tcl]
    lassign $argv folder path vddd
    if {$folder eq "" || $path eq ""} {
        puts stderr "usage: tclsh model/fit.tcl FOLDER PARAMETER_FILE \[VDDD\]"
        exit 2
    }
    if {[catch {
        lassign [fit::all $folder [blocks::ramp_schedule]] parameters residuals
        if {$vddd ne ""} {
            lassign [fit::hdr_all $folder $parameters $vddd] parameters hdrResiduals
            set residuals [dict merge $residuals $hdrResiduals]
            dict set parameters trip_droop [dict get [fit::droop_all $folder $parameters] droop]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    fit::write_parameters $path $parameters $folder
    dict for {name value} $residuals {
        puts [format "%s = %.4g" $name $value]
    }
}
