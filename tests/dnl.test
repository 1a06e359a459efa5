# Known answers for benches/dnl.tcl, and for benches/dnl.sp on an ideal array

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dnl.tcl]
set cases [file join $root tests cases]

# Four decimals, with rounding noise below zero written as zero
proc fixed {value {digits 4}} {
    regsub {^-(0\.0+)$} [format %.${digits}f $value] {\1}
}

proc rounded {values} {
    lmap value $values {fixed $value}
}

# arithmetic

test lsb-known "the LSB is the mean step from code 0 to 255" -body {
    format %.4e [dnl::lsb {0 1e-9 255 25.501e-6}]
} -result 1.0000e-07

test lsb-falling "a current that falls with the code fails" -body {
    dnl::lsb {0 -1e-9 255 -25.501e-6}
} -returnCodes error -match glob -result {*does not rise*}

test lsb-missing "ends without code 255 fail" -body {
    dnl::lsb {0 1e-9 254 25.4e-6}
} -returnCodes error -match glob -result {*no current at code 255*}

test steps-signed "a wide step is positive and a narrow one negative" -body {
    rounded [dict values [dnl::steps {10 100.0 11 102.0 12 102.5 13 103.5} 1.0 10 13]]
} -result {1.0000 -0.5000 0.0000}

test steps-half-lsb "twice the LSB halves every step" -body {
    rounded [dict values [dnl::steps {10 100.0 11 102.0 12 102.5 13 103.5} 2.0 10 13]]
} -result {0.0000 -0.7500 -0.5000}

test steps-keys "each step is keyed by the code it goes into" -body {
    dict keys [dnl::steps {10 100.0 11 102.0 12 102.5 13 103.5} 1.0 10 13]
} -result {11 12 13}

test steps-gap "a code missing inside the range fails" -body {
    dnl::steps {10 100.0 11 101.0 13 103.0} 1.0 10 13
} -returnCodes error -match glob -result {*no current at code 12*}

test worst-larger-first "a larger negative step before a smaller positive one" -body {
    dnl::worst {166 -2.0 167 1.0 168 0.0}
} -result {166 -2.0}

test worst-larger-last "a smaller negative step before a larger positive one" -body {
    dnl::worst {166 -1.0 167 0.5 168 2.0}
} -result {168 2.0}

test worst-unordered "the dictionary's order does not matter" -body {
    dnl::worst {168 2.0 166 -1.0 167 0.5}
} -result {168 2.0}

test worst-tie "the lower code wins a tie" -body {
    dnl::worst {170 -1.5 168 1.5}
} -result {168 1.5}

test worst-empty "no steps fail" -body {
    dnl::worst {}
} -returnCodes error -match glob -result {*no steps*}

# files

test figures-known "figures from hand-written sweeps" -body {
    set figures [dnl::figures [file join $cases dnl_ends.txt] [file join $cases dnl_steps.txt] 190 194 192]
    list [format %.4f [dict get $figures dnl_worst_lsb]] [dict get $figures dnl_worst_code] \
        [format %.4f [dict get $figures dnl_carry192_lsb]] [format %.3f [dict get $figures lsb_na]] \
        [format %.1f [dict get $figures full_scale_na]]
} -result {0.7500 193 0.5000 100.000 25501.0}

test figures-falling "ends whose current falls fail" -body {
    dnl::figures [file join $cases dnl_ends_falling.txt] [file join $cases dnl_steps.txt] 190 194 192
} -returnCodes error -match glob -result {*does not rise*}

test figures-missing "a missing sweep fails" -body {
    dnl::figures [file join $cases dnl_ends.txt] [file join $cases no_such_steps.txt] 190 194 192
} -returnCodes error -match glob -result {*no waveform file*}

test figures-gap "a sweep with a code left out fails" -body {
    dnl::figures [file join $cases dnl_ends.txt] [file join $cases dnl_steps_gap.txt] 190 194 192
} -returnCodes error -match glob -result {*no current at code 192*}

test figures-garbled "a garbled current fails" -body {
    dnl::figures [file join $cases dnl_ends.txt] [file join $cases dnl_steps_garbled.txt] 190 194 192
} -returnCodes error -match glob -result {*unreadable number*}

test figures-fraction "a code between whole numbers fails" -body {
    dnl::figures [file join $cases dnl_ends.txt] [file join $cases dnl_steps_fraction.txt] 190 194 192
} -returnCodes error -match glob -result {*not a whole number*}

test figures-range "the bench's range must cover its carry" -body {
    dnl::figures [file join $cases dnl_ends.txt] [file join $cases dnl_steps.txt] 193 194 192
} -returnCodes error -match glob -result {*outside the steps*}

# The bench itself on an ideal array of 50 nA units. Its title line is kept and the
# ideal array and its bit weights go in just below it.
set benchFolder [file join $root build tests dnl]

proc bench {name weights} {
    global root cases benchFolder
    set folder [file join $benchFolder $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root benches dnl.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set parameters [lmap weight $weights bit {0 1 2 3 4 5 6 7} {format "w%d=%s" $bit $weight}]
    set deck [linsert $lines 1 ".include [file join $cases dnl_ideal_dac.spice]" ".param [join $parameters]"]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [join $deck \n]
    close $channel
    exec bash -c "cd [list $folder] && ngspice -b run.sp >run.log 2>&1"
    return [dnl::figures [file join $folder dnl_ends.txt] [file join $folder dnl_steps.txt]]
}

proc brief {figures} {
    list [fixed [dict get $figures dnl_worst_lsb]] [dict get $figures dnl_worst_code] \
        [fixed [dict get $figures dnl_carry192_lsb]] [fixed [dict get $figures lsb_na] 3] \
        [fixed [dict get $figures full_scale_na] 1]
}

test bench-binary "a binary array has no DNL" -body {
    set figures [bench binary {1 2 4 8 16 32 64 128}]
    list [expr {[dict get $figures dnl_worst_lsb] < 1e-6}] [format %.3f [dict get $figures lsb_na]]
} -result {1 50.000}

# Bit 5 of 31 units and bit 6 of 65: the step into 192 is 3 units (+2), into 224 none (-1)
test bench-bit5-to-bit6 "a unit moved from bit 5 to bit 6, the worst step first" -body {
    brief [bench bit5_to_bit6 {1 2 4 8 16 31 65 128}]
} -result {2.0000 192 2.0000 50.000 12750.0}

# Bit 4 of 14 units and bit 5 of 34: the steps into 176 and 208 are -1 unit (-2), the
# step into 224 is 5 units (+4)
test bench-bit4-to-bit5 "two units moved from bit 4 to bit 5, the worst step last" -body {
    brief [bench bit4_to_bit5 {1 2 4 8 14 34 64 128}]
} -result {4.0000 224 0.0000 50.000 12750.0}

# Bit 7 of 127 units: the LSB is 254/255 of a unit, so every other step is 1/254 LSB wide
test bench-short-array "a unit missing from bit 7 moves the LSB" -body {
    set figures [bench short_array {1 2 4 8 16 32 64 127}]
    list [format %.5f [dict get $figures dnl_worst_lsb]] [format %.5f [dict get $figures dnl_carry192_lsb]] \
        [format %.3f [dict get $figures lsb_na]] [format %.1f [dict get $figures full_scale_na]]
} -result {0.00394 0.00394 49.804 12700.0}

cleanupTests
