# The model for benches: block runs, fit, compile, power-up search and conversions

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $model::here blocks.tcl]
source [file join $model::here fit.tcl]

# Block runs of the corner in SIGNOFF_DIR, then the fit. Returns the runs
# ({name cpu timepoints} ...), the parameter file and the fit's residuals.
proc model::prepare {folder vddd} {
    set runs [blocks::run_all $folder $vddd]
    lassign [fit::all $folder [blocks::ramp_schedule]] parameters residuals
    set path [file join $folder atrip_model.par]
    fit::write_parameters $path $parameters $folder
    return [list $runs $path $parameters $residuals]
}

proc model::compile {folder} {
    variable root
    set image [file join $folder atrip_model.vvp]
    set sources [list [file join $root model atrip_model.sv] [file join $root model atrip_model_tb.sv] \
        [file join $root rtl atrip_ctrl.sv]]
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
