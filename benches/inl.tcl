# Best-fit INL on the model: block runs and fit at the corner, the whole
# power-up search, then image conversions from the reset level down by 0.6 V.
# INL_LEVELS sets the count of levels (16 by default).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model.tcl]
source [file join $root model inl.tcl]

proc fail {message} {
    puts stderr "inl: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set count 16
if {[info exists env(INL_LEVELS)] && $env(INL_LEVELS) ne ""} {
    set count $env(INL_LEVELS)
}
set span 0.6

if {[catch {model::prepare $folder $env(SIGNOFF_VDDD)} result]} {
    fail $result
}
lassign $result runs parameters fitted residuals
if {[catch {
    set image [model::compile $folder]
    lassign [model::search $image $parameters] trim conversions
} message]} {
    fail $message
}

# Span at the found trim from its last reference pair, per real FD step
set pair {}
foreach first [lrange $conversions 0 end-1] second [lrange $conversions 1 end] {
    lassign $first trimHigh fdHigh codeHigh
    lassign $second trimLow fdLow codeLow
    if {$trimHigh == $trim && $trimLow == $trim && $fdHigh > $fdLow} {
        set pair [list $fdHigh $codeHigh $fdLow $codeLow]
    }
}
if {$pair eq ""} {
    fail "no reference pair at trim $trim"
}
lassign $pair fdHigh codeHigh fdLow codeLow
set spanCodes [expr {($codeLow - $codeHigh) * 256.0 / (1000.0 * ($fdHigh - $fdLow))}]

# The image pixel resets to VRST, which is VREFH's level, so its FD is the
# reference's at VREFH
set levels [inl::levels $fdHigh $span $count]
set pairs [lmap level $levels {list $fdHigh $level}]
if {[catch {model::convert $image $parameters $folder $pairs} results]} {
    fail $results
}
set codes {}
foreach result $results level $levels {
    lassign $result resetCode signalCode cds overflow
    if {$overflow} {
        fail "the conversion of [format %.4f $level] V overflowed"
    }
    lappend codes $signalCode
}
set line [inl::best_fit $levels $codes]

set channel [open [file join $folder inl.dat] w]
puts $channel "# level (V), signal code, best-fit INL (LSB); model at trim $trim, benches/inl.tcl"
foreach level $levels code $codes error [dict get $line inl] {
    puts $channel [format "%.6f %d %.4f" $level $code $error]
}
close $channel

foreach level $levels code $codes error [dict get $line inl] {
    puts [format "level %.4f V: code %d, INL %+.2f LSB" $level $code $error]
}
lassign [model::print_runs $runs] cpu points
dict for {name value} $residuals {
    puts [format "fit %s: %.4g" $name $value]
}
puts "trim_model = $trim"
puts "span_codes = [format %.2f $spanCodes]"
puts "levels = $count"
puts "codes_per_volt = [format %.2f [expr {-[dict get $line slope]}]]"
puts "inl_signed_lsb = [format %.3f [dict get $line worst]]"
puts "inl_lsb = [format %.3f [expr {abs([dict get $line worst])}]]"
puts "cpu_s = [format %.1f $cpu]"
puts "timepoints = $points"
