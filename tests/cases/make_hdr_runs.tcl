# Writes tests/cases/hdr_runs/: two runs of benches/hdr.sp as an ideal pixel array
# would give them, for tests/hdr.test. Generated files; rerun this to change them.
#
# Codes follow 2450 - 1000 FD, the threshold sits at FD 1.78 V (code 670, G = 20),
# every merged node is 100 fF and starts at 2.3 V (code 150), and each release comes
# d = 1.5 + 0.1 sqrt(n) clocks late, with COMP's edge half a clock after an edge.
# Column 4 of the 4096 run releases one clock later than its delay says, and the
# read column (6) one count later in the 4096 run than in the 2048 run. A dim pixel's
# signal level is the one that its whole code stands for, lifted 10 mV by the
# transfer gate's turn-off, which the reset with the reset switch opened first
# (reset2, code 140) carries too and the one with the transfer gate first (reset,
# code 150) does not.

set here [file dirname [file normalize [info script]]]
set folder [file join $here hdr_runs]
file mkdir $folder

set clk 50e-9
set cap 100e-15
set swing 0.52
set tRel 20e-6
set t0 [expr {$tRel + 654 * $clk}]

# release counts of the released columns; the others are dim, by their swing at 4096
set counts {1 20 2 28 3 45 4 100 5 200 6 500 7 1200 8 2000 9 3000}
set dimSwings {10 0.45 11 0.3 12 0.15}

proc delay {n} {
    return [expr {1.5 + 0.1 * sqrt($n)}]
}

foreach tInt {2048 4096} {
    set tEnd [expr {$t0 + $tInt * $clk}]
    set tSignal [expr {$tEnd + 40 * $clk}]
    set tReset [expr {$tSignal + 769 * $clk}]
    set tReset2 [expr {$tReset + 299 * $clk}]
    set lines [list "t_rel $tRel" "t_int $tInt" "clk $clk" "n_th 650" "t0 $t0" "t_end $tEnd" \
        "t_signal $tSignal" "t_reset $tReset" "t_reset2 $tReset2"]
    if {$tInt == 2048} {
        lappend lines "ramp_t0 1.8" "ramp_top 1.8004" "ramp_bottom 1.7998" "ramp_end 1.8001"
    } else {
        lappend lines "ramp_t0 1.8" "ramp_top 1.8002" "ramp_bottom 1.7993" "ramp_end 1.7995"
    }
    set columns {}
    foreach {column n} $counts {
        set tTrue [expr {($n + 0.5 - [delay $n]) * $clk}]
        lappend columns $column [expr {$cap * $swing / $tTrue}] $n
    }
    foreach {column dimSwing} $dimSwings {
        lappend columns $column [expr {$cap * $dimSwing / (4096 * $clk)}] ""
    }
    foreach {column iph n} $columns {
        set ta [expr {$t0 + 10 * $clk}]
        set tb [expr {$tEnd - $clk}]
        lappend lines "iph $column $iph"
        lappend lines "fd_start $column $ta [expr {2.3 - $iph * 10 * $clk / $cap}]"
        set fall [expr {$iph * ($tb - $t0) / $cap}]
        if {$n ne "" && $n <= $tInt} {
            set edge [expr {$n - 2}]
            if {$tInt == 4096 && $column == 4} {
                incr edge
            }
            if {$tInt == 4096 && $column == 6} {
                incr edge
            }
            lappend lines "fd_end $column $tb 0.9"
            lappend lines "rise $column [expr {$t0 + ($edge + 0.5) * $clk}] 1.78 1"
            lappend lines "signal $column 0.9 none"
        } else {
            set fdEnd [expr {2.3 - $fall}]
            set fdSignal [expr {2.3 - $iph * $tInt * $clk / $cap}]
            set code [expr {round(2450 - 1000 * $fdSignal) - 10}]
            set fdSignal [expr {(2450 - $code) / 1000.0}]
            lappend lines "fd_end $column $tb $fdEnd"
            lappend lines "rise $column none"
            lappend lines "signal $column $fdSignal [expr {$tSignal + ($code - 2 + 0.5) * $clk}]"
        }
        lappend lines "reset $column 2.3 [expr {$tReset + (150 - 2 + 0.5) * $clk}]"
        lappend lines "reset2 $column 2.31 [expr {$tReset2 + (140 - 2 + 0.5) * $clk}]"
    }
    set channel [open [file join $folder hdr_$tInt.txt] w]
    puts $channel [join $lines \n]
    close $channel
}
