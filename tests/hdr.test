# Known answers for benches/hdr.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hdr.tcl]
set cases [file join $root tests cases]

proc fixed {value {digits 4}} {
    regsub {^-(0\.0+)$} [format %.${digits}f $value] {\1}
}

proc runs {folder} {
    global cases
    return [dict create 2048 [file join $cases $folder hdr_2048.txt] 4096 [file join $cases $folder hdr_4096.txt]]
}

# synchroniser count

test count-mid "an edge 3.5 clocks after the start is latched at count 5" -body {
    hdr::count [expr {10e-6 + 3.5 * 50e-9}] 10e-6 50e-9
} -result 5

test count-before-edge "just before the fourth edge the count is still 5" -body {
    hdr::count [expr {10e-6 + 3.999 * 50e-9}] 10e-6 50e-9
} -result 5

test count-at-start "an edge right after the start is latched two edges later" -body {
    hdr::count 10.001e-6 10e-6 50e-9
} -result 2

test count-clock "twice the period halves the count past the latency" -body {
    hdr::count [expr {10e-6 + 7.5 * 50e-9}] 10e-6 100e-9
} -result 5

test count-early "an edge before its start fails" -body {
    hdr::count 9e-6 10e-6 50e-9
} -returnCodes error -match glob -result {*comes before*}

# fits

test fit-line "an exact line comes back" -body {
    lmap value [hdr::fit_line {1.8 650 2.3 150 2.0 450}] {fixed $value}
} -result {-1000.0000 2450.0000}

test fit-line-order "the order of the points does not matter" -body {
    lmap value [hdr::fit_line {2.0 450 2.3 150 1.8 650}] {fixed $value}
} -result {-1000.0000 2450.0000}

test fit-line-one "one point fails" -body {
    hdr::fit_line {1.8 650}
} -returnCodes error -match glob -result {*two points*}

test fit-line-vertical "points on one x fail" -body {
    hdr::fit_line {1.8 650 1.8 640}
} -returnCodes error -match glob -result {*share one x*}

test fit-delay "a + b sqrt(n) comes back" -body {
    lmap value [hdr::fit_delay {25 2.0 100 2.5 400 3.5}] {fixed $value}
} -result {1.5000 0.1000}

test fit-delay-doubled "doubling every delay doubles a and b" -body {
    lmap value [hdr::fit_delay {25 4.0 100 5.0 400 7.0}] {fixed $value}
} -result {3.0000 0.2000}

test fit-delay-weighted "a long count off the curve moves the fit far less than a short one" -body {
    set long [hdr::fit_delay {25 2.0 100 2.5 400 3.5 3600 -10.0}]
    set short [hdr::fit_delay {25 2.0 100 2.5 400 3.5 36 -10.0}]
    list [fixed [lindex $long 0] 2] [expr {abs([lindex $short 0] - 1.5) > 10 * abs([lindex $long 0] - 1.5)}]
} -result {1.60 1}

test fit-delay-zero "a zero count fails" -body {
    hdr::fit_delay {0 2.0 100 2.5 400 3.5}
} -returnCodes error -match glob -result {*count 0*}

# reconstruction

test light-known "N_TH + G - R over the time in clocks, times T_INT" -body {
    fixed [hdr::released_light 650 20 150 2048 99 1.5]
} -result 10866.9388

test light-delay-sign "a larger delay gives more light" -body {
    expr {[hdr::released_light 650 20 150 2048 99 2.5] > [hdr::released_light 650 20 150 2048 99 1.5]}
} -result 1

test light-no-time "a delay past the count fails" -body {
    hdr::released_light 650 20 150 2048 2 3
} -returnCodes error -match glob -result {*leaves no time*}

test worst-both-orders "the largest magnitude wins in either order and keeps its sign" -body {
    list [hdr::worst {0.5 -2.0 1.5}] [hdr::worst {1.5 -2.0 0.5}]
} -result {-2.0 -2.0}

test worst-empty "nothing to judge fails" -body {
    hdr::worst {}
} -returnCodes error -match glob -result {*nothing to judge*}

# whole runs (tests/cases/make_hdr_runs.tcl)

test figures-known "an ideal array with one late column and a rounded dim code" -body {
    set figures [hdr::figures [runs hdr_runs]]
    lmap name {codes_per_mv merged_ff g_codes delay_a delay_b e_time_err_pct e_fit_residual_pct
        e_linear_err_pct knee_step_pct crowd_release_clk held_ramp_mv n_4096_c4 n_2048_c4} {
        fixed [dict get $figures $name]
    }
} -result {1.0000 100.0000 20.0000 1.5000 0.1000 -1.0051 0.0000 0.0689 -0.0689 1.0000 0.7000 101.0000 100.0000}

test figures-missing "a missing run fails" -body {
    hdr::figures [dict create 2048 [file join $cases hdr_runs hdr_2048.txt] 4096 [file join $cases hdr_runs nothing.txt]]
} -returnCodes error -match glob -result {*is missing*}

test figures-garbled "a garbled number fails" -body {
    hdr::figures [runs hdr_garbled]
} -returnCodes error -match glob -result {*unreadable line*}

test figures-swapped "runs under the wrong T_INT fail" -body {
    hdr::figures [dict create 2048 [file join $cases hdr_runs hdr_4096.txt] 4096 [file join $cases hdr_runs hdr_2048.txt]]
} -returnCodes error -match glob -result {*not 2048*}

test read-no-reset "a column without its reset conversion fails" -body {
    set path [makeFile "t_rel 2e-5\nt_int 2048\nclk 5e-8\nn_th 650\nt0 5e-5\nt_end 1e-4\nt_signal 1e-4\nt_reset 2e-4\nt_reset2 2.2e-4\nramp_t0 1.8\nramp_top 1.8\nramp_bottom 1.8\nramp_end 1.8\niph 1 1e-9\nfd_start 1 5e-5 2.3\nfd_end 1 1e-4 2.0\nrise 1 none\nsignal 1 2.0 1.5e-4\n" hdr_short.txt]
    hdr::read_run $path
} -returnCodes error -match glob -result {*has no reset*}

cleanupTests
