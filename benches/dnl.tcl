# DNL of the DAC array from the two code sweeps that benches/dnl.sp writes
#
#   tclsh benches/dnl.tcl RUN_FOLDER

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval dnl {
    variable first 165
    variable last 229
    variable carry 192
}

# wrdata of i(vout) against the swept code, as code and sunk current pairs.
# The array sinks from IOUT, so i(vout) is negative and the current is its negation.
proc dnl::read_sweep {path} {
    set series [dict get [measure::read_wrdata $path current] current]
    set sweep [dict create]
    foreach {code value} $series {
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > 1e-6} {
            error "dnl: $path: code $code is not a whole number"
        }
        if {[dict exists $sweep $rounded]} {
            error "dnl: $path: code $rounded appears twice"
        }
        dict set sweep $rounded [expr {-$value}]
    }
    return $sweep
}

# LSB as the mean step from code 0 to code 255
proc dnl::lsb {ends} {
    foreach code {0 255} {
        if {![dict exists $ends $code]} {
            error "dnl: no current at code $code"
        }
    }
    set lsb [expr {([dict get $ends 255] - [dict get $ends 0]) / 255.0}]
    if {$lsb <= 0} {
        error "dnl: the current does not rise from code 0 to 255 (LSB $lsb)"
    }
    return $lsb
}

# DNL of each step from first to last, keyed by the code that the step goes into
proc dnl::steps {sweep lsb first last} {
    if {$last <= $first} {
        error "dnl: no steps from $first to $last"
    }
    set result [dict create]
    for {set code $first} {$code <= $last} {incr code} {
        if {![dict exists $sweep $code]} {
            error "dnl: no current at code $code"
        }
        if {$code > $first} {
            set step [expr {[dict get $sweep $code] - [dict get $sweep [expr {$code - 1}]]}]
            dict set result $code [expr {$step / $lsb - 1}]
        }
    }
    return $result
}

# The step of largest magnitude, as its code and signed DNL; the lower code wins a tie
proc dnl::worst {steps} {
    if {[dict size $steps] == 0} {
        error "dnl: no steps"
    }
    set worstCode ""
    foreach code [lsort -integer [dict keys $steps]] {
        set value [dict get $steps $code]
        if {$worstCode eq "" || abs($value) > abs([dict get $steps $worstCode])} {
            set worstCode $code
        }
    }
    return [list $worstCode [dict get $steps $worstCode]]
}

# Figures as the bench prints them
proc dnl::figures {endsPath stepsPath {first ""} {last ""} {carry ""}} {
    foreach name {first last carry} {
        if {[set $name] eq ""} {
            set $name [set dnl::$name]
        }
    }
    if {$carry <= $first || $carry > $last} {
        error "dnl: carry $carry lies outside the steps from $first to $last"
    }
    set ends [read_sweep $endsPath]
    set lsb [lsb $ends]
    set steps [steps [read_sweep $stepsPath] $lsb $first $last]
    lassign [worst $steps] worstCode worstValue
    return [dict create \
        dnl_worst_lsb [expr {abs($worstValue)}] \
        dnl_worst_code $worstCode \
        dnl_carry${carry}_lsb [dict get $steps $carry] \
        lsb_na [expr {$lsb * 1e9}] \
        full_scale_na [expr {[dict get $ends 255] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/dnl.tcl RUN_FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    if {[catch {dnl::figures [file join $folder dnl_ends.txt] [file join $folder dnl_steps.txt]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
