# Known answers for benches/hdr.tcl and scripts/hdr_delay.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts hdr_delay.tcl]
set cases [file join $root tests cases]
set ideal [file join $cases hdr_delay_ideal.txt]

proc fixed {value {digits 4}} {
    regsub {^-(0\.0+)$} [format %.${digits}f $value] {\1}
}

proc runs {folder} {
    global cases
    return [hdr::read_runs [file join $cases $folder]]
}

proc figure {name} {
    global ideal
    return [dict get [hdr::figures [runs hdr_runs] [hdr::read_table $ideal]] $name]
}

# A copy of a case's run file with one line replaced, or dropped when the
# replacement is empty
proc edited {tInt pattern replacement} {
    global cases
    set channel [open [file join $cases hdr_runs hdr_$tInt.txt] r]
    set text [read $channel]
    close $channel
    regsub -line -- $pattern $text $replacement text
    return [makeFile $text edited_$tInt.txt]
}

# synchroniser counts

test count-mid "an edge 3.5 clocks after the start is latched at count 5" -body {
    hdr::count [expr {10e-6 + 3.5 * 50e-9}] 10e-6 50e-9
} -result 5

test count-before-edge "just before the fourth edge the count is still 5" -body {
    hdr::count [expr {10e-6 + 3.999 * 50e-9}] 10e-6 50e-9
} -result 5

test count-clock "twice the period halves the count past the latency" -body {
    hdr::count [expr {10e-6 + 7.5 * 50e-9}] 10e-6 100e-9
} -result 5

test count-early "an edge before its start fails" -body {
    hdr::count 9e-6 10e-6 50e-9
} -returnCodes error -match glob -result {*comes before*}

test time-count "the time count leaves the synchroniser's two clocks out" -body {
    list [hdr::time_count [expr {10e-6 + 3.5 * 50e-9}] 10e-6 50e-9] \
        [hdr::time_count [expr {10e-6 + 0.2 * 50e-9}] 10e-6 50e-9] \
        [hdr::time_count [expr {10e-6 + 7.5 * 50e-9}] 10e-6 100e-9]
} -result {3 0 3}

test time-count-early "a release before t0 fails" -body {
    hdr::time_count 9e-6 10e-6 50e-9
} -returnCodes error -match glob -result {*before t0*}

# fits

test fit-line "an exact line comes back in any order" -body {
    concat [lmap value [hdr::fit_line {1.8 650 2.3 150 2.0 450}] {fixed $value}] \
        [lmap value [hdr::fit_line {2.0 450 2.3 150 1.8 650}] {fixed $value}]
} -result {-1000.0000 2450.0000 -1000.0000 2450.0000}

test fit-line-one "one point fails" -body {
    hdr::fit_line {1.8 650}
} -returnCodes error -match glob -result {*two points*}

test fit-line-vertical "points on one x fail" -body {
    hdr::fit_line {1.8 650 1.8 640}
} -returnCodes error -match glob -result {*share one x*}

test fit-delay "a + b sqrt(n) comes back, and doubles with the delays" -body {
    concat [lmap value [hdr::fit_delay {25 2.0 100 2.5 400 3.5}] {fixed $value}] \
        [lmap value [hdr::fit_delay {25 4.0 100 5.0 400 7.0}] {fixed $value}]
} -result {1.5000 0.1000 3.0000 0.2000}

test fit-delay-weighted "a long count off the curve moves the fit far less than a short one" -body {
    set long [hdr::fit_delay {25 2.0 100 2.5 400 3.5 3600 -10.0}]
    set short [hdr::fit_delay {25 2.0 100 2.5 400 3.5 36 -10.0}]
    list [fixed [lindex $long 0] 2] [expr {abs([lindex $short 0] - 1.5) > 10 * abs([lindex $long 0] - 1.5)}]
} -result {1.60 1}

test fit-delay-zero "a zero count fails" -body {
    hdr::fit_delay {0 2.0 100 2.5 400 3.5}
} -returnCodes error -match glob -result {*count 0*}

# the d table

test table-read "a and b after the comment lines" -body {
    hdr::read_table $ideal
} -result {1.5 0.1}

test table-delay "d at n = 400 is a + 20 b" -body {
    fixed [hdr::delay [hdr::read_table $ideal] 400]
} -result 3.5000

test table-missing "a missing table fails" -body {
    hdr::read_table [file join $cases nothing.txt]
} -returnCodes error -match glob -result {*is missing*}

test table-garbled "a garbled value fails" -body {
    hdr::read_table [makeFile "# d\na 1.5\nb 0.1x\n" table_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line 'b 0.1x'*}

test table-no-b "a table without b fails" -body {
    hdr::read_table [makeFile "# d\na 1.5\n" table_short.txt]
} -returnCodes error -match glob -result {*no b*}

test table-twice "a table that gives a twice fails" -body {
    hdr::read_table [makeFile "a 1.5\na 1.6\nb 0.1\n" table_twice.txt]
} -returnCodes error -match glob -result {*unreadable line 'a 1.6'*}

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

# the G measurement

test scan-known "the last release before the first trip" -body {
    hdr::scan_release {{380 1.2} {381 1.1} {382 0.9} {383 0.1} {384 1.2}} 0.6
} -result 382

test scan-first-trips "a first step that trips is a window edge" -body {
    hdr::scan_release {{380 0.1} {381 1.1}} 0.6
} -returnCodes error -match glob -result {*first step at count 380 trips*}

test scan-never-trips "a window that never trips is a window edge" -body {
    hdr::scan_release {{380 1.2} {381 1.1} {382 0.9}} 0.6
} -returnCodes error -match glob -result {*every step of the scan releases*}

test scan-gap "counts that skip fail" -body {
    hdr::scan_release {{380 1.2} {382 0.1}} 0.6
} -returnCodes error -match glob -result {*not one apart*}

test scan-garbled "a count that is not a whole count fails" -body {
    hdr::scan_release {{380.5 1.2} {381.5 0.1}} 0.6
} -returnCodes error -match glob -result {*scan count 380.5*}

test scan-step "the held ramp's fall for each one-clock release" -body {
    fixed [hdr::scan_step {{380 1.2 2.05 2.0700} {381 1.2 2.05 2.0690} {382 0.1 2.05 2.0675}}]
} -result 1.2500

test scan-step-one "one step gives no step size" -body {
    hdr::scan_step {{380 1.2 2.05 2.07}}
} -returnCodes error -match glob -result {*needs two steps*}

test g-trial-known "G_L plus the droop term scaled to N_TH - N* and rounded" -body {
    lmap value [hdr::g_trial 406 391 401 270 650] {fixed $value}
} -result {20.0000 15.0000 4.7963}

test g-trial-scale "the droop term doubles with N_TH - N* and halves with N0" -body {
    list [fixed [lindex [hdr::g_trial 406 391 401 259 650] 2]] \
        [fixed [lindex [hdr::g_trial 406 132 401 259 650] 2]] \
        [fixed [lindex [hdr::g_trial 406 391 401 518 650] 2]]
} -result {5.0000 10.0000 2.5000}

test g-trial-sign "a droop code above k_L lowers G" -body {
    lindex [hdr::g_trial 406 391 411 259 650] 0
} -result 10

test g-trial-clip "G is clipped to 0..63 as the logic's field" -body {
    list [lindex [hdr::g_trial 500 391 400 259 650] 0] [lindex [hdr::g_trial 380 391 390 259 650] 0]
} -result {63 0}

test g-trial-no-n0 "a droop reset at count 0 fails" -body {
    hdr::g_trial 406 391 401 0 650
} -returnCodes error -match glob -result {*droop reset count 0*}

# whole runs (tests/cases/make_hdr_runs.tcl)

test figures-g "the scan's N*, k_L, k'', G from the trial and against the threshold's" -body {
    lmap name {scan_count g_low_code g_droop_code g_low_codes g_droop_codes g_trial_codes g_codes g_trial_err_codes scan_step_mv} {
        fixed [figure $name]
    }
} -result {391.0000 406.0000 401.0000 15.0000 4.7963 20.0000 20.5000 -0.5000 1.0000}

test figures-instrument "codes per mV, the merged node and the threshold" -body {
    lmap name {codes_per_mv merged_ff threshold_v delay_a delay_b} {fixed [figure $name]}
} -result {1.0000 100.0000 1.7795 1.5000 0.1000}

test figures-phases "the phase columns a third of a clock apart, judged from 20.53 clocks" -body {
    lmap name {phase_2048_c5 phase_2048_c6 phase_2048_c7 time_2048_c5 err_2048_c5 err_2048_c6 err_2048_c7} {
        fixed [figure $name]
    }
} -result {0.1000 0.4333 0.7667 20.5310 -1.9483 -0.3249 1.2990}

test figures-rows "every row's figure" -body {
    lmap name {e_time_err_pct e_linear_err_pct e_fit_residual_pct knee_step_pct crowd_release_clk
        dark_drift_mv reset_level_mv held_ramp_mv} {
        fixed [figure $name]
    }
} -result {-1.9483 0.5348 0.0000 -0.2814 1.0000 -0.4000 -4.0000 0.7000}

test figures-dark-signal "0.4 mV on 100 fF over 4075 clocks in electrons a second" -body {
    fixed [expr {[figure dark_signal_eps] / 1e6}]
} -result 1.2253

test figures-counts "the knee's column one count late in the 4096 run, the table's count frame" -body {
    lmap name {n_2048_c11 n_4096_c11 n_2048_c9 n_4096_c9 knee_2048_codes} {fixed [figure $name] 2}
} -result {1780.00 3561.00 500.00 501.00 520.19}

test figures-run-order "runs read in the other order give the same worst figures" -body {
    set runs [runs hdr_runs]
    set swapped [dict create 4096 [dict get $runs 4096] 2048 [dict get $runs 2048]]
    set table [hdr::read_table $ideal]
    set one [hdr::figures $runs $table]
    set other [hdr::figures $swapped $table]
    lmap name {knee_step_pct reset_level_mv e_time_err_pct e_linear_err_pct held_ramp_mv} {
        expr {[fixed [dict get $one $name] 9] eq [fixed [dict get $other $name] 9]}
    }
} -result {1 1 1 1 1}

test figures-missing "a missing run fails" -body {
    hdr::read_runs [file join $cases nothing]
} -returnCodes error -match glob -result {*is missing*}

test figures-garbled "a garbled scan line fails" -body {
    runs hdr_garbled
} -returnCodes error -match glob -result {*unreadable line 'scan 385 1.2V*}

test figures-swapped "runs under the wrong T_INT fail" -body {
    makeDirectory swapped
    file copy -force [file join $cases hdr_runs hdr_2048.txt] [file join [temporaryDirectory] swapped hdr_4096.txt]
    file copy -force [file join $cases hdr_runs hdr_4096.txt] [file join [temporaryDirectory] swapped hdr_2048.txt]
    hdr::read_runs [file join [temporaryDirectory] swapped]
} -returnCodes error -match glob -result {*not 2048*}

test read-no-reset "a column without its R_rel conversion fails" -body {
    hdr::read_run [edited 2048 {^reset 9 .*$} ""]
} -returnCodes error -match glob -result {*column 9 has no reset*}

test read-unknown-role "a role that the bench does not know fails" -body {
    hdr::read_run [edited 2048 {^role 14 judged$} "role 14 bright"]
} -returnCodes error -match glob -result {*unreadable line 'role 14 bright'*}

test read-g-incomplete "a G measurement without its droop conversion fails" -body {
    hdr::read_run [edited 2048 {^g_droop_fall .*$} ""]
} -returnCodes error -match glob -result {*incomplete*}

test g-in-no-run "runs without the G measurement fail" -body {
    set runs [dict create 2048 [hdr::read_run [file join $cases hdr_runs hdr_4096.txt]] \
        4096 [hdr::read_run [file join $cases hdr_runs hdr_4096.txt]]]
    hdr::g_measurement $runs
} -returnCodes error -match glob -result {*0 runs hold the G measurement*}

test g-no-trip "a k_L conversion that never trips fails" -body {
    set runs [runs hdr_runs]
    dict set runs 2048 g_low_fall none
    hdr::g_measurement $runs
} -returnCodes error -match glob -result {*g_low_fall*}

test knee-one-side "a run with one released column near the knee fails" -body {
    set runs [runs hdr_runs]
    dict unset runs 4096 columns 10
    hdr::figures $runs [hdr::read_table $ideal]
} -returnCodes error -match glob -result {*4096 run has 1 released and 2 dim*}

test dark-released "a dark column that releases fails" -body {
    set runs [runs hdr_runs]
    dict set runs 2048 columns 16 rise [list [dict get $runs 2048 t_end] 1.78 1]
    hdr::figures $runs [hdr::read_table $ideal]
} -returnCodes error -match glob -result {*dark column released*}

# the d table's fit over corners

test delay-fit "the ideal runs as three corners give back their own delay" -body {
    set folder [makeDirectory corners]
    foreach corner {typ slow fast} {
        file mkdir [file join $folder $corner]
        foreach tInt {2048 4096} {
            file copy -force [file join $cases hdr_runs hdr_$tInt.txt] [file join $folder $corner]
        }
    }
    set text [hdr_delay::table [hdr_delay::points $folder {typ slow fast}] {typ slow fast}]
    set path [makeFile $text table_fitted.txt]
    list [string match "# Generated by make hdr_delay*" [lindex [split $text \n] 0]] \
        {*}[lmap value [hdr::read_table $path] {fixed $value 3}]
} -result {1 1.500 0.100}

test delay-fit-missing "a corner without its runs fails" -body {
    hdr_delay::points [file join $cases nothing] {typ}
} -returnCodes error -match glob -result {*is missing*}

cleanupTests
