# Known answers for model/hdr.tcl and the HDR fits of model/fit.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root model fit.tcl]
source [file join $root model hdr.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# status and flags

test status-fields "each field of the status word" -body {
    # cal_done, busy low, ovf low, released, early low, g_edge, G = 23
    set fields [hdr::status [expr {(1 << 11) | (1 << 8) | (1 << 6) | 23}]]
    list [dict get $fields cal_done] [dict get $fields busy] [dict get $fields released] \
        [dict get $fields early] [dict get $fields g_edge] [dict get $fields g]
} -result {1 0 1 0 1 23}

test status-wide "a status beyond 12 bits fails" -body {
    hdr::status 4096
} -returnCodes error -match glob -result {*not a count*}

test status-garbled "a garbled status fails" -body {
    hdr::status 0x1z
} -returnCodes error -match glob -result {*not a count*}

test flag-each "released, early and dim" -body {
    list [hdr::flag [expr {1 << 8}]] [hdr::flag [expr {1 << 7}]] [hdr::flag 0]
} -result {released early dim}

test flag-both "released and early at once fails" -body {
    hdr::flag [expr {(1 << 8) | (1 << 7)}]
} -returnCodes error -match glob -result {*both released and early*}

test exposure-codes "hdr_tint gives 512 to 4096 clocks and back" -body {
    list [hdr::exposure 0] [hdr::exposure 3] [hdr::tint 2048] [hdr::tint 512]
} -result {512 4096 2 0}

test exposure-odd "a T_INT that the logic cannot run fails" -body {
    hdr::tint 3000
} -returnCodes error -match glob -result {*not 512*}

# light

test light-dim "a dim pixel gives S - R" -body {
    hdr::light dim 0 150 420 23 1.5 2048
} -result 270

test light-released "a released pixel gives (N_TH + G - R) T_INT / (n + 1/2 - d)" -body {
    # (650 + 23 - 150) 2048 / (99 + 0.5 - 1.5)
    format %.3f [hdr::light released 99 150 "" 23 1.5 2048]
} -result 10929.633

test light-g-sign "G adds to the threshold's distance" -body {
    expr {[hdr::light released 99 150 "" 23 1.5 2048] > [hdr::light released 99 150 "" 0 1.5 2048]}
} -result 1

test light-early "an early pixel gives no light" -body {
    hdr::light early 0 150 "" 23 1.5 2048
} -returnCodes error -match glob -result {*early pixel*}

test light-delay-beyond "a delay that reaches the count fails" -body {
    hdr::light released 3 150 "" 23 4.0 2048
} -returnCodes error -match glob -result {*n + 1/2 - d*}

test light-garbled "a garbled count fails" -body {
    hdr::light released 9x 150 "" 23 1.5 2048
} -returnCodes error -match glob -result {*not a count*}

# release delay and latency

test delay-known "latency plus base + root sqrt(t), t from the count" -body {
    # t = (100 + 0.5 - 2) 50 ns = 4.925 us; (50 ns + 1e-4 sqrt(t)) / 50 ns = 5.4384
    format %.4f [hdr::delay_clocks 2 50e-9 1e-4 100]
} -result 7.4385

test delay-grows "the delay grows with the count" -body {
    expr {[hdr::delay_clocks 1 20e-9 3e-4 4000] > [hdr::delay_clocks 1 20e-9 3e-4 20]}
} -result 1

test delay-garbled "a garbled root fails" -body {
    hdr::delay_clocks 1 20e-9 abc 20
} -returnCodes error -match glob -result {*not a number*}

test latency-known "count less the whole clocks before comp rose" -body {
    # comp at 503 ns follows 10 whole clocks, at 548 ns also 10
    list [hdr::latency 12 503.0] [hdr::latency 13 503.0] [hdr::latency 12 548.0] [hdr::latency 12 553.0]
} -result {2 3 2 1}

test latency-outside "a release at or before the start fails" -body {
    hdr::latency 12 0.0
} -returnCodes error -match glob -result {*not inside the exposure*}

# delay table

test table-known "a and b of the table, and d = a + b sqrt(n)" -body {
    set table [hdr::delay_table [file join $cases hdr_delay_standin.txt]]
    list [dict get $table a] [dict get $table b] [format %.3f [hdr::table_delay $table 100]] \
        [format %.3f [hdr::table_delay $table 0]]
} -result {0.59 0.41 4.690 0.590}

test table-grows "d grows with n" -body {
    set table [dict create a 0.5 b 0.4]
    expr {[hdr::table_delay $table 400] - [hdr::table_delay $table 100]}
} -result 4.0

test table-no-b "a table without b fails" -body {
    hdr::delay_table [file join $cases hdr_delay_no_b.txt]
} -returnCodes error -match glob -result {*gives no b*}

test table-garbled "a garbled value fails" -body {
    hdr::delay_table [file join $cases hdr_delay_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test table-twice "a value given twice fails" -body {
    hdr::delay_table [file join $cases hdr_delay_twice.txt]
} -returnCodes error -match glob -result {*gives a twice*}

test table-comment-after "a comment after the values fails" -body {
    hdr::delay_table [file join $cases hdr_delay_comment_after.txt]
} -returnCodes error -match glob -result {*comment after its values*}

test table-missing "a missing table fails" -body {
    hdr::delay_table [file join $cases no_such_delay.txt]
} -returnCodes error -match glob -result {*no delay table*}

test table-count-garbled "a count that is no count fails" -body {
    hdr::table_delay {a 0.5 b 0.4} 2.5
} -returnCodes error -match glob -result {*not a count*}

# accurate range

test range-known "the range runs from the knee to a measured time of 20 clocks" -body {
    set points {
        {1e-10 dim 0 {} {}} {2e-10 released 4000 3975.0 1.0} {1e-9 released 800 788.0 -2.0}
        {1e-8 released 80 75.0 3.0} {4e-8 released 24 20.5 4.5} {4.4e-8 released 22 19.6 1.0}
        {1e-7 released 8 6.0 30.0}
    }
    set range [hdr::accurate_range $points 4096]
    list [dict get $range least] [dict get $range greatest] [format %.2f [dict get $range db]] \
        [dict get $range worst_pct] [dict get $range misses] [dict get $range shortest_n] \
        [dict get $range shortest_time]
} -result {2e-10 4e-8 46.02 4.5 0 24 20.5}

test range-time-not-count "a point with n over 20 but a measured time under 20 is outside" -body {
    set range [hdr::accurate_range {{1e-9 released 800 795.0 1.0} {3e-8 released 21 18.0 1.0}} 4096 5.0 20.0]
    dict get $range points
} -returnCodes error -match glob -result {*fewer than 2*}

test range-worst-first "the worst error is kept when it comes first" -body {
    set range [hdr::accurate_range {{1e-9 released 800 795.0 -4.0} {2e-9 released 400 395.0 1.0} {3e-9 released 300 295.0 0.5}} 4096]
    dict get $range worst_pct
} -result -4.0

test range-worst-last "the worst error is kept when it comes last, given in another order" -body {
    set range [hdr::accurate_range {{3e-9 released 300 295.0 -4.0} {1e-9 released 800 795.0 1.0} {2e-9 released 400 395.0 0.5}} 4096]
    dict get $range worst_pct
} -result -4.0

test range-miss "a point beyond 5 % ends the run, and the wider run is kept" -body {
    set points {
        {1e-10 released 4000 3995 1.0} {2e-10 released 2000 1995 1.0} {3e-10 released 1400 1395 8.0}
        {1e-9 released 400 395 1.0} {2e-9 released 200 195 1.0} {3e-9 released 130 125 1.0} {4e-9 released 100 95 2.0}
    }
    set range [hdr::accurate_range $points 4096]
    list [dict get $range least] [dict get $range greatest] [dict get $range misses]
} -result {1e-9 4e-9 1}

test range-wider-fewer "a wider run of fewer points wins over a narrow run of many" -body {
    set points {
        {1e-10 released 4000 3995 1.0} {1e-9 released 400 395 1.0} {3e-9 released 130 125 9.0}
        {1.0e-8 released 40 35 1.0} {1.1e-8 released 36 31 1.0} {1.2e-8 released 33 28 1.0} {1.3e-8 released 30 25 1.0}
    }
    set range [hdr::accurate_range $points 4096]
    list [dict get $range least] [dict get $range greatest]
} -result {1e-10 1e-9}

test range-short "fewer than two points inside fails" -body {
    hdr::accurate_range {{1e-9 released 800 795 1.0} {1e-7 released 5 2.0 1.0}} 4096
} -returnCodes error -match glob -result {*fewer than 2*}

test range-garbled "a garbled flag fails" -body {
    hdr::accurate_range {{1e-9 lit 800 795 1.0} {2e-9 released 400 395 1.0}} 4096
} -returnCodes error -match glob -result {*unknown flag*}

test range-old-points "a point without its measured time fails" -body {
    hdr::accurate_range {{1e-9 released 800 1.0} {2e-9 released 400 1.0}} 4096
} -returnCodes error -match glob -result {*is not {current flag n time error_pct}*}

test range-time-garbled "a garbled measured time fails" -body {
    hdr::accurate_range {{1e-9 released 800 79x 1.0} {2e-9 released 400 395 1.0}} 4096
} -returnCodes error -match glob -result {*not a number*}

# noise

test ktc-known "kTC of 95 fF at 27 C" -body {
    format %.4f [expr {1e3 * [hdr::ktc 95e-15 27]}]
} -result 0.2089

test ktc-cold "kTC falls with temperature" -body {
    expr {[hdr::ktc 95e-15 -20] < [hdr::ktc 95e-15 85]}
} -result 1

test electrons-known "0.39 mV on 46 fF" -body {
    format %.1f [hdr::electrons 0.39e-3 46e-15]
} -result 112.0

test noise-figure "the CDS pair's figure is read from its row" -body {
    list [hdr::noise_figure [file join $cases hdr_noise.rst] "CDS pair (two conversions)"] \
        [hdr::noise_figure [file join $cases hdr_noise.rst] "one conversion, root sum of squares"]
} -result {0.390 0.276}

test noise-figure-garbled "a row that ends in no figure fails" -body {
    hdr::noise_figure [file join $cases hdr_noise_garbled.rst] "CDS pair (two conversions)"
} -returnCodes error -match glob -result {*not a figure*}

test noise-figure-missing-row "a missing row fails" -body {
    hdr::noise_figure [file join $cases hdr_noise.rst] "CDS pair (three conversions)"
} -returnCodes error -match glob -result {*has no row*}

test noise-figure-missing-file "a missing report fails" -body {
    hdr::noise_figure [file join $cases no_such_noise.rst] "CDS pair (two conversions)"
} -returnCodes error -match glob -result {*no noise report*}

test temperature-known "the header's .temp" -body {
    hdr::header_temperature [file join $cases hdr_header.spice]
} -result 27

test temperature-two "a header with two .temp lines fails" -body {
    hdr::header_temperature [file join $cases hdr_header_two.spice]
} -returnCodes error -match glob -result {*no single .temp*}

# crossings

test rising-known "a rising crossing is interpolated" -body {
    format %.3f [fit::rising_crossing {0 1 2 3} {0 0 1 1} 0.25 0]
} -result 1.250

test rising-falling "a falling series has no rising crossing" -body {
    fit::rising_crossing {0 1 2 3} {1 1 0 0} 0.5 0
} -returnCodes error -match glob -result {*no rise*}

test value-at "a value between two samples" -body {
    format %.3f [fit::value_at {0 1 2} {0 10 30} 1.5]
} -result 20.000

# hold fit, from a ramp drawn at the deck's times

proc hold_rows {step drift hold_works} {
    set times [blocks::hold_times]
    set release [expr {[dict get $times release] + 1e-9}]
    set hold [expr {[dict get $times hold] + 1e-9}]
    set stop [dict get $times stop]
    set sample [list $hold [expr {$hold + 1e-12}]]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 25e-9}]} {
        lappend sample $time
    }
    set rows {}
    foreach time [lsort -real $sample] {
        if {$time < $release} {
            set level 2.45
        } elseif {$time <= $hold || !$hold_works} {
            set level [expr {2.45 - 20e3 * ($time - $release)}]
        } else {
            set level [expr {2.45 - 20e3 * ($hold - $release) + $step + $drift * ($time - $hold)}]
        }
        lappend rows [list $time $level]
    }
    return $rows
}

test hold-known "the step and drift of a held ramp" -body {
    set hold [fit::hold [hold_rows 1e-3 2.0 1] [blocks::hold_times]]
    list [near [dict get $hold step] 1e-3 1e-5] [near [dict get $hold drift] 2.0 1e-3] \
        [near [dict get $hold at_hold] 1.80 1e-4]
} -result {1 1 1}

test hold-negative "a step down reads negative" -body {
    set hold [fit::hold [hold_rows -2e-3 0.0 1] [blocks::hold_times]]
    near [dict get $hold step] -2e-3 1e-5
} -result 1

test hold-not-held "a ramp that goes on falling fails" -body {
    fit::hold [hold_rows 0.0 0.0 0] [blocks::hold_times]
} -returnCodes error -match glob -result {*did not hold*}

test hold-flat "a ramp that never fell fails" -body {
    set rows {}
    foreach row [hold_rows 0.0 0.0 1] {
        lappend rows [list [lindex $row 0] 2.45]
    }
    fit::hold $rows [blocks::hold_times]
} -returnCodes error -match glob -result {*not a ramp*}

# hdr fit, from merged nodes drawn at the deck's times with a known capacitance,
# kick, static trip level and release delay

proc hdr_rows {capacitance kick static base root held_times vddd {early 0} {late {}}} {
    set times [blocks::hdr_times]
    set start [expr {[dict get $times start] + 1e-9}]
    set stop [dict get $times stop]
    set level [expr {2.3 + $kick}]
    set currents {}
    set releases {}
    set index 0
    foreach held $held_times {
        set speed [expr {($level - $static) / ($held - $base - $root * sqrt($held))}]
        lappend currents [expr {$speed * $capacitance}]
        lappend releases [expr {$start + $held + ([dict exists $late $index] ? [dict get $late $index] : 0.0)}]
        incr index
    }
    set sample {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 0.25e-6}]} {
        lappend sample $time
    }
    foreach release $releases {
        lappend sample [expr {$release - 1e-12}] [expr {$release + 1e-12}]
    }
    set rows {}
    foreach time [lsort -real -unique $sample] {
        set row [list $time 1.8]
        foreach current $currents release $releases {
            set fd [expr {$time < $start ? $level : $level - $current / $capacitance * ($time - $start)}]
            set comp [expr {$time > $release || ($early && $time > 1e-6) ? $vddd : 0.0}]
            lappend row $time $fd $time $comp
        }
        lappend rows $row
    }
    return [list $rows $currents]
}

test hdr-known "capacitance, kick, static level and delay are recovered" -body {
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 {1e-6 5e-6 20e-6 80e-6 160e-6} 1.2] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    list [near [dict get $fit capacitance] 95e-15 1e-19] [near [dict get $fit kick] 6e-3 1e-6] \
        [near [dict get $fit static] 1.79 1e-6] [near [dict get $fit base] 20e-9 1e-11] \
        [near [dict get $fit root] 3e-4 1e-8] [near [dict get $fit held] 1.8 1e-9]
} -result {1 1 1 1 1 1}

test hdr-double "twice the capacitance is read as such" -body {
    lassign [hdr_rows 190e-15 -3e-3 1.80 10e-9 1e-4 {1e-6 5e-6 20e-6 80e-6} 1.2] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    list [near [dict get $fit capacitance] 190e-15 1e-19] [near [dict get $fit kick] -3e-3 1e-6] \
        [near [dict get $fit root] 1e-4 1e-8]
} -result {1 1 1}

test hdr-early "a column released before the exposure fails" -body {
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 {1e-6 5e-6 20e-6} 1.2 1] rows currents
    fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3
} -returnCodes error -match glob -result {*released before the exposure*}

test hdr-current "a photocurrent that is no number fails" -body {
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 {1e-6 5e-6 20e-6} 1.2] rows currents
    fit::hdr $rows [blocks::hdr_times] [lreplace $currents 1 1 abc] 1.2 2.3
} -returnCodes error -match glob -result {*not a positive number*}

test release-delay-known "base + root sqrt(t), t the release's own time" -body {
    # sqrt(t) = (1e-4 + sqrt(1e-8 + 4 (1 us + 20 ns))) / 2 = 1.0611874e-3, so the
    # delay is 20 ns + 106.119 ns and t = 1.126119 us = 1.0611874e-3 ^ 2
    set delay [fit::release_delay 1e-6 20e-9 1e-4]
    list [format %.3f [expr {1e9 * $delay}]] [format %.6f [expr {1e6 * (1e-6 + $delay)}]]
} -result {126.119 1.126119}

test release-model-known "the model's release from its start level, static level and slope" -body {
    # 0.5 V at 0.5 V/us crosses after 1 us
    format %.3f [expr {1e9 * [fit::model_release 2.3 1.8 100e-15 50e-9 20e-9 1e-4]}]
} -result 1126.119

test hdr-residuals-exact "a model run gives each column the model's own release" -body {
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 {1.01e-6 1.027e-6 1.043e-6 5e-6 20e-6 80e-6 160e-6} 1.2] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    set worst 0.0
    foreach column [dict get $fit columns] {
        set worst [expr {max($worst, abs([dict get $column residual_clocks]))}]
    }
    list [expr {$worst < 2e-3}] [lmap column [dict get $fit columns] {dict get $column n}]
} -result {1 {20 20 20 100 400 1600 3200}}

test hdr-residuals-late-first "a column released ten clocks late, which the fit shares with the others, is the worst, listed first" -body {
    set times {160e-6 1.01e-6 1.027e-6 1.043e-6 2e-6 5e-6 20e-6 80e-6}
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 $times 1.2 0 {0 500e-9}] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    set late [lindex [dict get $fit columns] 0]
    list [expr {[dict get $fit release_worst_clocks] == [dict get $late residual_clocks]}] \
        [format %.1f [dict get $late residual_clocks]] [dict get $late n] [dict get $late model_n]
} -result {1 -5.3 3210 3204}

test hdr-residuals-late-last "the same column is the worst when listed last" -body {
    set times {1.01e-6 1.027e-6 1.043e-6 2e-6 5e-6 20e-6 80e-6 160e-6}
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 $times 1.2 0 {7 500e-9}] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    set late [lindex [dict get $fit columns] end]
    list [expr {[dict get $fit release_worst_clocks] == [dict get $late residual_clocks]}] \
        [format %.1f [dict get $late residual_clocks]] [dict get $late n] [dict get $late model_n]
} -result {1 -5.3 3210 3204}

test hdr-residuals-short "a short column released a clock late reads about a clock late" -body {
    set times {1.01e-6 1.027e-6 1.043e-6 2e-6 5e-6 20e-6 80e-6 160e-6}
    lassign [hdr_rows 95e-15 6e-3 1.79 20e-9 3e-4 $times 1.2 0 {1 50e-9}] rows currents
    set fit [fit::hdr $rows [blocks::hdr_times] $currents 1.2 2.3]
    set late [lindex [dict get $fit columns] 1]
    list [expr {[dict get $late residual_clocks] < -0.5 && [dict get $late residual_clocks] > -1.0}] \
        [dict get $late n] [dict get $late model_n]
} -result {1 21 20}

test hdr-missing "a folder without HDR results fails" -body {
    fit::hdr_all [file join $scratch no_such_runs] {trip_offset 0 trip_gain 1 trip_bow 0} 1.2
} -returnCodes error -match glob -result {*no file*}

# operating points of the block decks

test fallback-after-stepping "the transient operating point after failed stepping is found" -body {
    set channel [open [file join $cases ngspice_fallback.log] r]
    set text [read $channel]
    close $channel
    blocks::fallback $text
} -result 1

test fallback-direct "a transient operating point started directly is not the fallback" -body {
    set channel [open [file join $cases ngspice_optran.log] r]
    set text [read $channel]
    close $channel
    blocks::fallback $text
} -result 0

test fallback-gmin "gmin stepping that completes is not the fallback" -body {
    set channel [open [file join $cases ngspice_gmin.log] r]
    set text [read $channel]
    close $channel
    blocks::fallback $text
} -result 0

test fallback-order "a failed stepping after the transient operating point is not the fallback" -body {
    blocks::fallback "Note: Transient op started\nNote: Transient op finished successfully\nWarning: source stepping failed"
} -result 0

test optran-direct "a block deck goes from Newton to the transient operating point without stepping" -body {
    list [blocks::optran] [blocks::optran 1]
} -result {{optran 1 0 0 100n 10u 0} {optran 1 1 0 100n 10u 0}}

# A stand-in ngspice that prints a log from tests/cases
proc fake_ngspice {log} {
    global scratch
    set bin [file join $scratch fake_bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat '$log'"
    close $channel
    file attributes $path -permissions 0755
    return $bin
}

proc run_fake {log} {
    global env scratch
    set saved $env(PATH)
    set env(PATH) "[fake_ngspice $log]:$saved"
    set folder [file join $scratch fake_run]
    file mkdir $folder
    set status [catch {blocks::run_deck $folder fake "* fake deck\n.end"} result]
    set env(PATH) $saved
    return -code [expr {$status ? "error" : "ok"}] $result
}

test run-deck-fallback "a run whose log shows the fallback fails" -body {
    run_fake [file join $cases ngspice_fallback.log]
} -returnCodes error -match glob -result {*transient fallback after failed stepping*}

test run-deck-direct "a run started on the transient operating point passes" -body {
    dict get [run_fake [file join $cases ngspice_optran.log]] cpu
} -result 21.3

# report

proc report {folder} {
    global root
    exec tclsh [file join $root scripts hdr_report.tcl] $folder "signoff sim sweeps/hdr_model.toml hdr_model"
}

test report-rows "each corner's figure lands in its own column" -body {
    set text [report [file join $cases hdr_record]]
    list [regexp -line {^dynamic range at 4096, estimated \(dB\)\s+111\.0\s+109\.1\s+110\.8\s*$} $text] \
        [regexp -line {^held ramp step at the hold \(mV\)\s+-0\.800\s+-0\.700\s+1\.200\s*$} $text] \
        [regexp -line {^merged node, FD with photodiode \(fF\)\s+96\.00\s+100\.00\s+92\.00\s*$} $text] \
        [regexp -line {^hold run, CPU \(s\)\s+10\.2\s+15\.1\s+8\.0\s*$} $text]
} -result {1 1 1 1}

test report-release "each column's counts and residual land in their corner's column" -body {
    set text [report [file join $cases hdr_record]]
    list [regexp -line {^column 1, 53.4 nA: n, run / model\s+20 / 20\s+21 / 21\s+19 / 19\s*$} $text] \
        [regexp -line {^column 2, 0.297 nA: residual \(clocks\)\s+-0\.825\s+-1\.641\s+\+0\.412\s*$} $text] \
        [regexp -line {^droop run, CPU \(s\)\s+37\.4\s+38\.0\s+35\.1\s*$} $text] \
        [regexp -line {^   d = 0.55 \+ 0.42 sqrt\(n\) clocks$} $text] \
        [regexp {tests/cases/hdr_delay_standin.txt} $text] [regexp -line {^   # Stand-in for benches/hdr_delay.txt} $text]
} -result {1 1 1 1 1 1}

test report-tables "corners that used different delay tables fail" -body {
    report [file join $cases hdr_record_tables]
} -returnCodes error -match glob -result {*different delay tables*}

test report-missing-table "a delay table that is not there fails" -body {
    report [file join $cases hdr_record_missing_table]
} -returnCodes error -match glob -result {*no delay table*}

test report-no-droop "a corner without its droop run fails" -body {
    report [file join $cases hdr_record_no_droop]
} -returnCodes error -match glob -result {*no droop block run*}

test report-missing-run "a corner without its hdr block run fails" -body {
    report [file join $cases hdr_record_short]
} -returnCodes error -match glob -result {*no hdr block run*}

test report-missing-folder "a missing record fails" -body {
    report [file join $cases no_such_record]
} -returnCodes error -match glob -result {*no *command.log*}

cleanupTests
