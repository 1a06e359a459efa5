# The model's fit at one corner: block runs, fitted parameters, residuals
# against the block runs, and the model's whole power-up search

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)

if {[catch {
    lassign [model::prepare $folder $env(SIGNOFF_VDDD)] runs parameters fitted residuals
    set image [model::compile $folder]
    lassign [model::search $image $parameters] trim conversions
} message]} {
    fail $message
}

dict for {name value} $fitted {
    puts [format "parameter %s %.6g" $name $value]
}
foreach conversion $conversions {
    lassign $conversion trimHere fd code
    puts [format "conversion at trim %3d: FD %.5f V, code %d" $trimHere $fd $code]
}
lassign [model::print_runs $runs] cpu points
dict for {name value} $residuals {
    puts [format "%s = %.4g" $name $value]
}
puts "slope_mv_us_at_trim = [format %.4f [expr {1e-3 * [dict get $fitted slope_per_amp] * [fit::dac_current [lmap bit {0 1 2 3 4 5 6 7} {dict get $fitted dac_bit$bit}] $trim]}]]"
puts "trip_gain = [format %.5f [dict get $fitted trip_gain]]"
puts "trip_delay_ns = [format %.1f [expr {1e9 * [dict get $fitted trip_delay]}]]"
puts "trim_model = $trim"
puts "cpu_s = [format %.1f $cpu]"
puts "timepoints = $points"
