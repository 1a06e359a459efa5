# The model for benches: block runs, fit, compile, power-up search and conversions

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable rtl [file join $root rtl atrip_ctrl.sv]
}
source [file join $model::here blocks.tcl]
source [file join $model::here fit.tcl]
source [file join $model::here hdr.tcl]

# Block runs of the corner in SIGNOFF_DIR, then the fit. Returns the runs
# ({name cpu timepoints} ...), the parameter file and the fit's residuals.
# With mode hdr the HDR runs and their fit are added, and the droop run at the
# trim of the model's own search.
proc model::prepare {folder vddd {mode ""}} {
    if {$mode ni {"" hdr}} {
        error "model: unknown mode '$mode'"
    }
    set runs [blocks::run_all $folder $vddd]
    lassign [fit::all $folder [blocks::ramp_schedule]] parameters residuals
    set path [file join $folder atrip_model.par]
    if {$mode eq "hdr"} {
        lappend runs {*}[blocks::run_hdr $folder $vddd]
        lassign [fit::hdr_all $folder $parameters $vddd] parameters hdrResiduals
        set residuals [dict merge $residuals $hdrResiduals]

        # The droop run takes the trim of the model's own search, which trip_droop
        # does not move
        fit::write_parameters $path $parameters $folder
        lassign [search [compile $folder] $path] trim
        lappend runs {*}[blocks::run_droop $folder $vddd $trim]
        set droop [fit::droop_all $folder $parameters]
        dict set residuals trip_droop [dict get $droop droop]
        dict set residuals droop_shift_mv [expr {1e3 * [dict get $droop shift]}]
        dict set residuals droop_fall_mv [expr {1e3 * [dict get $droop fall]}]
        dict set residuals droop_trim $trim
        dict set parameters trip_droop [dict get $droop droop]
        fit::write_parameters $path $parameters $folder
        return [list $runs $path $parameters $residuals]
    }
    fit::write_parameters $path $parameters $folder
    return [list $runs $path $parameters $residuals]
}

proc model::compile {folder} {
    variable root
    variable rtl
    set image [file join $folder atrip_model.vvp]
    set sources [list [file join $root model atrip_model.sv] [file join $root model atrip_model_tb.sv] $rtl]
    if {[catch {exec -ignorestderr iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $image
}

proc model::run {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    if {![regexp -line {^done$} $output]} {
        error "model: the run did not finish: $output"
    }
    foreach line [split $output \n] {
        if {[regexp {FATAL|ERROR|error} $line]} {
            error "model: $line"
        }
    }
    return $output
}

# The whole power-up search. Returns the trim and each calibration conversion
# as {trim fd code}.
proc model::search {image parameters} {
    set output [run $image [list +parameters=$parameters]]
    if {![regexp -line {^trim = (\d+)$} $output -> trim]} {
        error "model: no trim in the search's output"
    }
    set conversions {}
    foreach {- trimHere fd code} [regexp -all -line -inline {^conversion trim (\d+) fd (\S+) code (\d+)$} $output] {
        lappend conversions [list $trimHere $fd $code]
    }
    return [list $trim $conversions]
}

# Image conversions of FD pairs {reset signal} at a trim (or at the model's
# own calibrated trim when trim is ""). Returns {reset_code signal_code cds ovf}
# for each pair, in order.
proc model::convert {image parameters folder pairs {trim ""}} {
    set path [file join $folder pairs.txt]
    set channel [open $path w]
    foreach pair $pairs {
        lassign $pair reset signal
        puts $channel [format "%.6f %.6f" $reset $signal]
    }
    close $channel
    set arguments [list +parameters=$parameters +pairs=$path]
    if {$trim ne ""} {
        lappend arguments +trim=$trim
    }
    set output [run $image $arguments]
    set results {}
    foreach {- reset signal cds ovf} [regexp -all -line -inline {^pair \S+ \S+ reset (-?\d+) signal (\d+) cds (-?\d+) ovf (\d)$} $output] {
        lappend results [list $reset $signal $cds $ovf]
    }
    if {[llength $results] != [llength $pairs]} {
        error "model: [llength $results] results for [llength $pairs] pairs"
    }
    return $results
}

# Prints each block run's CPU time and timepoints; returns their totals
proc model::print_runs {runs {prefix "block run"}} {
    set cpu 0.0
    set points 0
    foreach {name seconds timepoints} $runs {
        puts "$prefix $name: $seconds s CPU, $timepoints timepoints"
        set cpu [expr {$cpu + $seconds}]
        incr points $timepoints
    }
    return [list $cpu $points]
}

# Parameters from a file that fit::write_parameters wrote
proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "model: no parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model: unreadable line in $path: $line"
        }
        dict set parameters {*}$line
    }
    return $parameters
}

# Codes per volt at the calibrated trim, from the last reference pair there
proc model::codes_per_volt {output} {
    if {![regexp -line {^trim = (\d+)$} $output -> trim]} {
        error "model: no trim in the output"
    }
    set conversions [regexp -all -line -inline {^conversion trim (\d+) fd (\S+) code (\d+)$} $output]
    set pair {}
    foreach {- trimHigh fdHigh codeHigh - trimLow fdLow codeLow} [lrange $conversions 0 end] {
        if {$trimHigh == $trim && $trimLow == $trim && $fdHigh > $fdLow} {
            set pair [list $fdHigh $codeHigh $fdLow $codeLow]
        }
    }
    if {$pair eq ""} {
        error "model: no reference pair at trim $trim"
    }
    lassign $pair fdHigh codeHigh fdLow codeLow
    return [expr {($codeLow - $codeHigh) / ($fdHigh - $fdLow)}]
}

# HDR rows after the power-up search, each {current exposure g_search merged
# reset}: photocurrent (A), T_INT (clocks), 1 to measure G before the row, and
# the merged node's and FD's reset levels (V, "" for the model's own). Returns
# the codes per volt at the calibrated trim and, for each row in order, a dict
# of the logic's outputs (code, cds, ovf, count, status, and G_L and the droop
# term of the last G measurement as g_low and g_droop) with the status fields
# and the model's crossing and release (ns after the exposure started).
proc model::hdr_rows {image parameters folder rows} {
    set path [file join $folder hdr_rows.txt]
    set channel [open $path w]
    foreach row $rows {
        if {[llength $row] != 5} {
            close $channel
            error "model: HDR row '$row' is not {current exposure g_search merged reset}"
        }
        lassign $row current exposure search merged reset
        hdr::number $current current
        if {$search ni {0 1}} {
            close $channel
            error "model: g_search '$search' is not 0 or 1"
        }
        set levels {}
        foreach level [list $merged $reset] {
            lappend levels [expr {$level eq "" ? "-" : [format %.6f [hdr::number $level level]]}]
        }
        puts $channel [format "%.6e %d %d %s %s" $current [hdr::tint $exposure] $search {*}$levels]
    }
    close $channel
    set output [run $image [list +parameters=$parameters +rows=$path]]
    set results {}
    set pattern {^row current (\S+) tint (\d) code (\d+) cds (-?\d+) ovf (\d) count (\d+) status (\d+) cross_ns (\S+) release_ns (\S+)$}
    foreach {- current tint code cds ovf count status cross release} [regexp -all -line -inline $pattern $output] {
        lappend results [dict merge [dict create current $current exposure [hdr::exposure $tint] code $code \
            cds $cds ovf $ovf count $count status $status flag [hdr::flag $status] \
            cross_ns $cross release_ns $release] [hdr::status $status]]
    }
    if {[llength $results] != [llength $rows]} {
        error "model: [llength $results] HDR results for [llength $rows] rows"
    }
    set measured [regexp -all -line -inline {^row_g low (-?\d+) droop (-?\d+)$} $output]
    if {[llength $measured] != 3 * [llength $rows]} {
        error "model: [expr {[llength $measured] / 3}] G lines for [llength $rows] HDR rows"
    }
    set index 0
    foreach {- low droop} $measured {
        lset results $index [dict merge [lindex $results $index] [dict create g_low $low g_droop $droop]]
        incr index
    }
    return [list [codes_per_volt $output] $results]
}

# Photocurrent that releases near a count at T_INT, with the fitted merged node
proc model::current_for {parameters count} {
    set fitted [read_parameters $parameters]
    return [expr {[dict get $fitted merged_capacitance] * 0.5 / ($count * $hdr::clock)}]
}

# The model's G and d at its corner: G from the logic's own search on the
# model (status), d from the logic's latency, which a row released near n =
# 100 shows, and the fitted release delay. Returns a dict with g, g_edge,
# latency (clocks), base (s), root (s per root second) and d at n = 20.
proc model::hdr_constants {image parameters folder} {
    set fitted [read_parameters $parameters]
    set bright [current_for $parameters 100]
    lassign [hdr_rows $image $parameters $folder [list [list 0.0 512 1 "" ""] [list $bright 512 0 "" ""]]] \
        perVolt results
    lassign $results search row
    if {[dict get $row flag] ne "released"} {
        error "model: a row of [format %.3g $bright] A was not released"
    }
    set latency [hdr::latency [dict get $row count] [dict get $row release_ns]]
    set base [dict get $fitted hold_release_base]
    set root [dict get $fitted hold_release_root]
    return [dict create g [dict get $search g] g_edge [dict get $search g_edge] latency $latency \
        base $base root $root codes_per_volt $perVolt d_20 [hdr::delay_clocks $latency $base $root 20]]
}

# One HDR row on the model with G measured first, as a slice's row: photocurrent
# (A), T_INT (clocks), the merged node's and FD's reset levels measured on
# transistors (V, or "" for the model's own), and a delay table (hdr::delay_table,
# or "" for the model's own fitted delay). Returns a dict: flag, n, R, S (of a dim
# pixel), cds, g, d, E (codes at the calibrated gain; "" when early) and
# expected, I T_INT / C in codes at the model's own gain and fitted capacitance.
proc model::hdr_row {image parameters folder current exposure {merged ""} {reset ""} {table ""}} {
    set fitted [read_parameters $parameters]
    set bright [current_for $parameters 100]
    lassign [hdr_rows $image $parameters $folder [list [list $bright 512 0 "" ""] \
        [list $current $exposure 1 $merged $reset]]] perVolt results
    lassign $results first row
    if {[dict get $first flag] ne "released"} {
        error "model: a row of [format %.3g $bright] A was not released"
    }
    set latency [hdr::latency [dict get $first count] [dict get $first release_ns]]
    set flag [dict get $row flag]
    set n [dict get $row count]
    set reset [dict get $row code]
    set signal [expr {$flag eq "dim" ? $reset + [dict get $row cds] : ""}]
    if {$table eq ""} {
        set d [hdr::delay_clocks $latency [dict get $fitted hold_release_base] [dict get $fitted hold_release_root] $n]
    } else {
        set d [hdr::table_delay $table $n]
    }
    set light [expr {$flag eq "early" ? "" : [hdr::light $flag $n $reset $signal [dict get $row g] $d $exposure]}]
    return [dict create flag $flag n $n R $reset S $signal cds [dict get $row cds] g [dict get $row g] \
        g_edge [dict get $row g_edge] d $d E $light release_ns [dict get $row release_ns] \
        expected [expr {$current * $exposure * $hdr::clock / [dict get $fitted merged_capacitance] * $perVolt}]]
}
