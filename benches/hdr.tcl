# Figures of benches/hdr.sp from its two runs (T_INT 2048 and 4096) and the d table
#
#   tclsh benches/hdr.tcl RUN_FOLDER [DELAY_TABLE]

namespace eval hdr {
    variable runs {2048 4096}
    variable defaultTable [file join [file dirname [file dirname [file normalize [info script]]]] benches hdr_delay.txt]
    # conversions used for the code against FD line
    variable fitLow 1.7
    variable fitHigh 2.4
    # the accurate range starts where the measured time reaches this many clocks
    variable shortest 20.0
    # judged columns near the knee lie within this factor of it
    variable kneeFactor 1.5
    variable roles {fit phase judged read capacitance dark}
    variable scalars {t_rel t_int clk n_th t0 t_end t_signal t_reset t_reset2 ramp_t0 ramp_top ramp_bottom ramp_end}
    variable gScalars {comp_half g_low_start g_low_fall n_zero g_droop_start g_droop_fall}
}

proc hdr::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# One run's file, as a dict of its scalars, its columns and its scan steps
proc hdr::read_run {path} {
    variable scalars
    variable gScalars
    variable roles
    if {![file exists $path]} {
        error "hdr: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set run [dict create columns [dict create] scan {}]
    set shapes {iph 1 fd_start 2 fd_end 2 fd_fall 1 rise {1 3} signal 2 reset 2 reset2 2}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "role"} {
            lassign $words - column role
            if {[llength $words] != 3 || ![string is integer -strict $column] || $role ni $roles} {
                error "hdr: $path: unreadable line '$line'"
            }
            dict set run columns $column role $role
            continue
        }
        foreach word [lrange $words 1 end] {
            if {$word ne "none" && ![is_number $word]} {
                error "hdr: $path: unreadable line '$line'"
            }
        }
        if {$key in $scalars || $key in $gScalars} {
            if {[llength $words] != 2 || ([lindex $words 1] eq "none" && $key ni {g_low_fall g_droop_fall})} {
                error "hdr: $path: unreadable line '$line'"
            }
            dict set run $key [lindex $words 1]
            continue
        }
        if {$key eq "scan"} {
            if {[llength $words] != 5 || "none" in $words} {
                error "hdr: $path: unreadable line '$line'"
            }
            dict lappend run scan [lrange $words 1 end]
            continue
        }
        if {![dict exists $shapes $key]} {
            error "hdr: $path: unknown line '$line'"
        }
        set column [lindex $words 1]
        if {![string is integer -strict $column]} {
            error "hdr: $path: unreadable line '$line'"
        }
        set values [lrange $words 2 end]
        if {[llength $values] ni [dict get $shapes $key]} {
            error "hdr: $path: unreadable line '$line'"
        }
        dict set run columns $column $key $values
    }
    foreach key $scalars {
        if {![dict exists $run $key]} {
            error "hdr: $path: no $key"
        }
    }
    if {[dict size [dict get $run columns]] == 0} {
        error "hdr: $path: no columns"
    }
    dict for {column fields} [dict get $run columns] {
        foreach key {role iph fd_start fd_end fd_fall rise signal reset reset2} {
            if {![dict exists $fields $key]} {
                error "hdr: $path: column $column has no $key"
            }
        }
    }
    set present [lmap key $gScalars {dict exists $run $key}]
    if {1 in $present && 0 in $present} {
        error "hdr: $path: the G measurement is incomplete"
    }
    if {(1 in $present) != ([llength [dict get $run scan]] > 0)} {
        error "hdr: $path: the G measurement has no scan, or a scan without the rest"
    }
    return $run
}

# Code that the logic latches for COMP's fall at tEvent in a conversion whose ramp
# left at tStart (count 0). The first flop takes the new level on the first edge
# after tEvent, the second one edge later, and the count of that edge is latched.
proc hdr::count {tEvent tStart clk} {
    if {$clk <= 0} {
        error "hdr: clock period $clk"
    }
    if {$tEvent < $tStart} {
        error "hdr: event at $tEvent comes before its start at $tStart"
    }
    return [expr {int(floor(($tEvent - $tStart) / $clk)) + 2}]
}

# Time count in the logic's frame: whole clocks from t0 to COMP's crossing at the
# first flop, so the synchroniser's latency stays out of it
proc hdr::time_count {tEvent t0 clk} {
    if {$clk <= 0} {
        error "hdr: clock period $clk"
    }
    if {$tEvent < $t0} {
        error "hdr: release at $tEvent comes before t0 at $t0"
    }
    return [expr {int(floor(($tEvent - $t0) / $clk))}]
}

# Weighted least-squares line through x, y, weight triples, as slope and intercept
proc hdr::fit_weighted {points} {
    set count [expr {[llength $points] / 3}]
    if {$count < 2} {
        error "hdr: a line needs two points, got $count"
    }
    set sw 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y w} $points {
        if {$w <= 0} {
            error "hdr: weight $w"
        }
        set sw [expr {$sw + $w}]
        set sx [expr {$sx + $w * $x}]
        set sy [expr {$sy + $w * $y}]
        set sxx [expr {$sxx + $w * $x * $x}]
        set sxy [expr {$sxy + $w * $x * $y}]
    }
    set det [expr {$sw * $sxx - $sx * $sx}]
    if {abs($det) < 1e-12 * $sw * $sxx} {
        error "hdr: the points of a line all share one x"
    }
    set slope [expr {($sw * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $sw}]]
}

# Least-squares line through x, y pairs
proc hdr::fit_line {points} {
    set weighted {}
    foreach {x y} $points {
        lappend weighted $x $y 1.0
    }
    return [fit_weighted $weighted]
}

# Release delay d = a + b sqrt(n), fitted on n, d pairs. A delay error of e clocks
# moves E by e / n, so each point is weighted by 1 / n^2 and the fit holds the
# reconstruction's relative error, not the delay, to least squares.
proc hdr::fit_delay {points} {
    set roots {}
    foreach {n d} $points {
        if {$n <= 0} {
            error "hdr: count $n"
        }
        lappend roots [expr {sqrt($n)}] $d [expr {1.0 / ($n * $n)}]
    }
    lassign [fit_weighted $roots] b a
    return [list $a $b]
}

# The d table: '# ...' lines, then 'a VALUE' and 'b VALUE' in clocks
proc hdr::read_table {path} {
    if {![file exists $path]} {
        error "hdr: the d table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words key value
        if {[llength $words] != 2 || $key ni {a b} || ![is_number $value] || [dict exists $table $key]} {
            error "hdr: $path: unreadable line '$line'"
        }
        dict set table $key $value
    }
    foreach key {a b} {
        if {![dict exists $table $key]} {
            error "hdr: $path: no $key"
        }
    }
    return [list [dict get $table a] [dict get $table b]]
}

proc hdr::delay {table n} {
    lassign $table a b
    if {$n < 0} {
        error "hdr: count $n"
    }
    return [expr {$a + $b * sqrt($n)}]
}

# Light in codes of a released pixel
proc hdr::released_light {nTh g reset tInt n d} {
    set time [expr {$n + 0.5 - $d}]
    if {$time <= 0} {
        error "hdr: release count $n with delay $d leaves no time"
    }
    return [expr {($nTh + $g - $reset) * double($tInt) / $time}]
}

# The worst of a list of signed values, by magnitude; the first wins a tie
proc hdr::worst {values} {
    if {[llength $values] == 0} {
        error "hdr: nothing to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc hdr::mean {values} {
    if {[llength $values] == 0} {
        error "hdr: nothing to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The scan's last released count N*. Steps are {count comp ...}, one count apart
# from the window's start; COMP above half means released. The scan ends at the first
# trip, so a first step that trips or a window that never trips is a window edge.
proc hdr::scan_release {steps half} {
    if {[llength $steps] == 0} {
        error "hdr: the scan has no steps"
    }
    set previous ""
    set found ""
    foreach item $steps {
        lassign $item count comp
        if {![string is integer -strict $count]} {
            if {![is_number $count] || $count != round($count)} {
                error "hdr: scan count $count"
            }
            set count [expr {int(round($count))}]
        }
        if {$previous ne "" && $count != $previous + 1} {
            error "hdr: scan counts $previous and $count are not one apart"
        }
        set previous $count
        if {$comp > $half} {
            set found $count
        } elseif {$found eq ""} {
            error "hdr: the scan's first step at count $count trips: window edge"
        } else {
            return $found
        }
    }
    error "hdr: every step of the scan releases, up to count $previous: window edge"
}

# Mean fall of the held ramp at the far end of the line for each one-clock release
# of the scan, in mV
proc hdr::scan_step {steps} {
    if {[llength $steps] < 2} {
        error "hdr: a scan step needs two steps"
    }
    set first [lindex $steps 0]
    set last [lindex $steps end]
    return [expr {1000.0 * ([lindex $first 3] - [lindex $last 3]) / ([lindex $last 0] - [lindex $first 0])}]
}

# G from the trial, as the logic forms it: G_L = k_L - N*, and the droop term
# k_L - k'' of a conversion whose reset opened at count nZero, scaled to the logic's
# N0 = N_TH - N* and rounded to a code. G is clipped to 0..63.
proc hdr::g_trial {kLow nStar kDroop nZero nTh} {
    if {$nZero <= 0} {
        error "hdr: droop reset count $nZero"
    }
    set gLow [expr {$kLow - $nStar}]
    set droop [expr {($kLow - $kDroop) * double($nTh - $nStar) / $nZero}]
    set g [expr {$gLow + round($droop)}]
    set g [expr {min(63, max(0, $g))}]
    return [list $g $gLow $droop]
}

# Every conversion code of a run: {column {signal code reset code reset2 code}}
proc hdr::codes {run} {
    set clk [dict get $run clk]
    set codes [dict create]
    dict for {column fields} [dict get $run columns] {
        foreach {key start} [list signal [dict get $run t_signal] reset [dict get $run t_reset] \
                reset2 [dict get $run t_reset2]] {
            lassign [dict get $fields $key] fd time
            if {$time ne "none"} {
                dict set codes $column $key [count $time $start $clk]
            }
        }
    }
    return $codes
}

# Columns of a run with one role
proc hdr::with_role {run role} {
    set found {}
    dict for {column fields} [dict get $run columns] {
        if {[dict get $fields role] eq $role} {
            lappend found $column
        }
    }
    return $found
}

# The G measurement of the run that holds it: N*, k_L, k'', and G from the trial
proc hdr::g_measurement {runs} {
    set holders {}
    dict for {tInt run} $runs {
        if {[dict exists $run g_low_start]} {
            lappend holders $tInt
        }
    }
    if {[llength $holders] != 1} {
        error "hdr: [llength $holders] runs hold the G measurement, not one"
    }
    set run [dict get $runs [lindex $holders 0]]
    set clk [dict get $run clk]
    foreach key {g_low_fall g_droop_fall} {
        if {[dict get $run $key] eq "none"} {
            error "hdr: the reference never tripped in its $key conversion"
        }
    }
    set kLow [count [dict get $run g_low_fall] [dict get $run g_low_start] $clk]
    set kDroop [count [dict get $run g_droop_fall] [dict get $run g_droop_start] $clk]
    set steps [dict get $run scan]
    set nStar [scan_release $steps [dict get $run comp_half]]
    lassign [g_trial $kLow $nStar $kDroop [dict get $run n_zero] [dict get $run n_th]] g gLow droop
    return [dict create g $g g_low $gLow droop $droop n_star $nStar k_low $kLow k_droop $kDroop \
        step_mv [scan_step $steps]]
}

# The instrument: codes per volt from every conversion between fitLow and fitHigh,
# the merged node's capacitance from the capacitance column of the longest run, and
# the threshold's G from FD at COMP's rise on the released column with the largest
# count of the longest run, where FD moves slowest
proc hdr::instrument {runs} {
    variable fitLow
    variable fitHigh
    set points {}
    dict for {tInt run} $runs {
        dict for {column byKey} [codes $run] {
            dict for {key code} $byKey {
                set fd [lindex [dict get $run columns $column $key] 0]
                if {$fd >= $fitLow && $fd <= $fitHigh} {
                    lappend points $fd $code
                }
            }
        }
    }
    lassign [fit_line $points] slope intercept
    if {$slope >= 0} {
        error "hdr: codes do not fall with FD (slope $slope codes/V)"
    }

    set longest [lindex [lsort -integer [dict keys $runs]] end]
    set run [dict get $runs $longest]
    set reference [with_role $run capacitance]
    if {[llength $reference] != 1} {
        error "hdr: the $longest run has [llength $reference] capacitance columns, not one"
    }
    set fields [dict get $run columns [lindex $reference 0]]
    if {[dict get $fields rise] ne "none"} {
        error "hdr: the capacitance column released"
    }
    set ta [lindex [dict get $fields fd_start] 0]
    set tb [lindex [dict get $fields fd_end] 0]
    set swing [lindex [dict get $fields fd_fall] 0]
    if {$swing <= 0} {
        error "hdr: the capacitance column has no swing"
    }
    set capacitance [expr {[lindex [dict get $fields iph] 0] * ($tb - $ta) / $swing}]

    set clk [dict get $run clk]
    set slowest ""
    dict for {column fields} [dict get $run columns] {
        set rise [dict get $fields rise]
        if {$rise eq "none"} {
            continue
        }
        set n [time_count [lindex $rise 0] [dict get $run t0] $clk]
        if {$slowest eq "" || $n > [lindex $slowest 0]} {
            set slowest [list $n [lindex $rise 1]]
        }
    }
    if {$slowest eq ""} {
        error "hdr: no column released in the $longest run"
    }
    set threshold [lindex $slowest 1]
    set g [expr {$intercept + $slope * $threshold - [dict get $run n_th]}]
    return [dict create gain [expr {-$slope}] capacitance $capacitance threshold $threshold g_threshold $g]
}

# Light that a column's photocurrent gives in codes over a run's exposure
proc hdr::truth {run column gain capacitance} {
    set iph [lindex [dict get $run columns $column iph] 0]
    return [expr {$gain * $iph * [dict get $run t_int] * [dict get $run clk] / $capacitance}]
}

# Each released column's own delay, {tInt column n d}, for the d table's fit
proc hdr::own_delays {runs g instrument {role fit}} {
    set gain [dict get $instrument gain]
    set capacitance [dict get $instrument capacitance]
    set found {}
    dict for {tInt run} $runs {
        set codes [codes $run]
        set nTh [dict get $run n_th]
        foreach column [with_role $run $role] {
            set rise [dict get $run columns $column rise]
            if {$rise eq "none"} {
                continue
            }
            if {![dict exists $codes $column reset]} {
                error "hdr: column $column of the $tInt run has no R_rel code"
            }
            set n [time_count [lindex $rise 0] [dict get $run t0] [dict get $run clk]]
            set truth [truth $run $column $gain $capacitance]
            set reset [dict get $codes $column reset]
            lappend found [list $tInt $column $n [expr {$n + 0.5 - ($nTh + $g - $reset) * $tInt / $truth}]]
        }
    }
    return $found
}

# Every run's file under a folder, keyed by T_INT
proc hdr::read_runs {folder} {
    variable runs
    set found [dict create]
    foreach tInt $runs {
        set path [file join $folder hdr_$tInt.txt]
        set run [read_run $path]
        if {[dict get $run t_int] != $tInt} {
            error "hdr: $path holds T_INT [dict get $run t_int], not $tInt"
        }
        dict set found $tInt $run
    }
    return $found
}

# Every figure of the bench, from the runs keyed by T_INT and the d table {a b}
proc hdr::figures {runs table} {
    variable shortest
    variable kneeFactor
    set figures [dict create]

    set instrument [instrument $runs]
    set gain [dict get $instrument gain]
    set capacitance [dict get $instrument capacitance]
    dict set figures codes_per_mv [expr {$gain / 1000.0}]
    dict set figures merged_ff [expr {$capacitance * 1e15}]
    dict set figures threshold_v [dict get $instrument threshold]
    dict set figures g_codes [dict get $instrument g_threshold]

    set trial [g_measurement $runs]
    set g [dict get $trial g]
    dict set figures g_trial_codes $g
    dict set figures g_low_codes [dict get $trial g_low]
    dict set figures g_droop_codes [dict get $trial droop]
    dict set figures scan_count [dict get $trial n_star]
    dict set figures g_low_code [dict get $trial k_low]
    dict set figures g_droop_code [dict get $trial k_droop]
    dict set figures scan_step_mv [dict get $trial step_mv]
    dict set figures g_trial_err_codes [expr {$g - [dict get $instrument g_threshold]}]
    lassign $table a b
    dict set figures delay_a $a
    dict set figures delay_b $b

    # Every column's light: a released one's with R_rel and the table's d, a dim
    # one's as S - R_dim
    set released {}
    set dim {}
    set fitErrors {}
    set timeErrors {}
    set linearErrors {}
    dict for {tInt run} $runs {
        set clk [dict get $run clk]
        set nTh [dict get $run n_th]
        set codes [codes $run]
        dict for {column fields} [dict get $run columns] {
            set role [dict get $fields role]
            if {$role in {capacitance dark}} {
                continue
            }
            set truth [truth $run $column $gain $capacitance]
            set rise [dict get $fields rise]
            if {$rise ne "none"} {
                lassign $rise tRise fdRise stays
                if {$stays != 1} {
                    error "hdr: column $column of the $tInt run falls back after its release"
                }
                if {![dict exists $codes $column reset]} {
                    error "hdr: column $column of the $tInt run has no R_rel code"
                }
                set n [time_count $tRise [dict get $run t0] $clk]
                set d [delay $table $n]
                set light [released_light $nTh $g [dict get $codes $column reset] $tInt $n $d]
                set time [expr {$n + 0.5 - $d}]
                dict set figures n_${tInt}_c$column $n
                dict set figures time_${tInt}_c$column $time
                if {$role eq "phase"} {
                    set phase [expr {($tRise - [dict get $run t0]) / $clk}]
                    dict set figures phase_${tInt}_c$column [expr {$phase - floor($phase)}]
                }
            } else {
                foreach key {signal reset2} {
                    if {![dict exists $codes $column $key]} {
                        error "hdr: dim column $column of the $tInt run has no $key code"
                    }
                }
                set light [expr {[dict get $codes $column signal] - [dict get $codes $column reset2]}]
            }
            set error [expr {100.0 * ($light / $truth - 1)}]
            dict set figures e_${tInt}_c$column $light
            dict set figures err_${tInt}_c$column $error
            if {$role eq "fit"} {
                if {$rise ne "none" && $time >= $shortest && $n <= $tInt} {
                    lappend fitErrors $error
                }
                continue
            }
            if {$rise ne "none"} {
                lappend released [list $tInt $column $truth $error]
                if {$time >= $shortest && $n <= $tInt} {
                    lappend timeErrors $error
                }
            } else {
                lappend dim [list $tInt $column $truth $error]
                lappend linearErrors $error
            }
        }
    }
    dict set figures e_time_err_pct [worst $timeErrors]
    dict set figures e_linear_err_pct [worst $linearErrors]
    dict set figures e_fit_residual_pct [worst $fitErrors]

    # Step at the knee, each run: the judged released columns within kneeFactor of the
    # knee's light (N_TH + G - R_rel, the light that releases at T_INT) against the
    # dim ones, each side as its mean
    set steps {}
    dict for {tInt run} $runs {
        set codes [codes $run]
        set swings {}
        dict for {column byKey} $codes {
            if {[dict exists $byKey reset]} {
                lappend swings [expr {[dict get $run n_th] + $g - [dict get $byKey reset]}]
            }
        }
        set knee [mean $swings]
        set upper {}
        set lower {}
        foreach item $released {
            lassign $item itemRun column truth error
            if {$itemRun == $tInt && $truth <= $kneeFactor * $knee} {
                lappend upper $error
            }
        }
        foreach item $dim {
            lassign $item itemRun column truth error
            if {$itemRun == $tInt && $truth >= $knee / $kneeFactor} {
                lappend lower $error
            }
        }
        if {[llength $upper] < 2 || [llength $lower] < 2} {
            error "hdr: the $tInt run has [llength $upper] released and [llength $lower] dim columns within $kneeFactor of the knee, not two of each"
        }
        dict set figures knee_${tInt}_codes $knee
        lappend steps [expr {[mean $upper] - [mean $lower]}]
    }
    dict set figures knee_step_pct [worst $steps]

    # read column with the row's 127 other pixels releasing (longest run) and alone
    set order [lsort -integer [dict keys $runs]]
    set shortestRun [lindex $order 0]
    set longest [lindex $order end]
    set read [with_role [dict get $runs $longest] read]
    if {[llength $read] != 1} {
        error "hdr: [llength $read] read columns, not one"
    }
    foreach tInt [list $shortestRun $longest] {
        if {![dict exists $figures n_${tInt}_c$read]} {
            error "hdr: the read column did not release in the $tInt run"
        }
    }
    dict set figures crowd_release_clk [expr {[dict get $figures n_${longest}_c$read] - [dict get $figures n_${shortestRun}_c$read]}]

    # The dark column: its merged node's drift over the longest exposure, the dark
    # signal that this stands for, and in each run its level 1 us after t0 against
    # the FD level that R_rel converts
    set levels {}
    dict for {tInt run} $runs {
        set dark [with_role $run dark]
        if {[llength $dark] != 1} {
            error "hdr: the $tInt run has [llength $dark] dark columns, not one"
        }
        set fields [dict get $run columns [lindex $dark 0]]
        if {[dict get $fields rise] ne "none"} {
            error "hdr: the dark column released"
        }
        lassign [dict get $fields fd_start] ta va
        set tb [lindex [dict get $fields fd_end] 0]
        set fall [lindex [dict get $fields fd_fall] 0]
        lappend levels [expr {1000.0 * ($va - [lindex [dict get $fields reset] 0])}]
        if {$tInt == $longest} {
            dict set figures dark_drift_mv [expr {-1000.0 * $fall}]
            dict set figures dark_signal_eps [expr {$fall * $capacitance / 1.602176634e-19 / ($tb - $ta)}]
        }
    }
    dict set figures reset_level_mv [worst $levels]

    # held ramp over each exposure
    set moves {}
    dict for {tInt run} $runs {
        set base [dict get $run ramp_t0]
        lappend moves [expr {1000 * max(abs([dict get $run ramp_top] - $base), abs([dict get $run ramp_bottom] - $base))}]
    }
    dict set figures held_ramp_mv [tcl::mathfunc::max {*}$moves]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/hdr.tcl RUN_FOLDER \[DELAY_TABLE\]"
        exit 2
    }
    set tablePath [expr {[llength $argv] == 2 ? [lindex $argv 1] : $hdr::defaultTable}]
    if {[catch {hdr::figures [hdr::read_runs [lindex $argv 0]] [hdr::read_table $tablePath]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
