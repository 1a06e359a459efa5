# Release counts, release delay, G and the reconstruction of the light from the
# two runs of benches/hdr.sp (T_INT 2048 and 4096)
#
#   tclsh benches/hdr.tcl RUN_FOLDER

namespace eval hdr {
    # d = a + b sqrt(n) is fitted on these columns and judged on the others
    variable fitColumns {1 3 5 7 9}
    # the row load's read column, which the other 127 columns join in the 4096 run
    variable crowdColumn 6
    variable runs {2048 4096}
    # conversions used for the code against FD line
    variable fitLow 1.7
    variable fitHigh 2.4
    variable scalars {t_rel t_int clk n_th t0 t_end t_signal t_reset t_reset2 ramp_t0 ramp_top ramp_bottom ramp_end}
}

# One run's file, as a dict of its scalars and a dict of columns
proc hdr::read_run {path} {
    variable scalars
    if {![file exists $path]} {
        error "hdr: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set run [dict create columns [dict create]]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        foreach word [lrange $words 1 end] {
            if {$word ne "none" && ![regexp $number $word]} {
                error "hdr: $path: unreadable line '$line'"
            }
        }
        if {$key in $scalars} {
            if {[llength $words] != 2 || [lindex $words 1] eq "none"} {
                error "hdr: $path: unreadable line '$line'"
            }
            dict set run $key [lindex $words 1]
            continue
        }
        set shapes {iph 1 fd_start 2 fd_end 2 rise {1 3} signal 2 reset 2 reset2 2}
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
        foreach key {iph fd_start fd_end rise signal reset reset2} {
            if {![dict exists $fields $key]} {
                error "hdr: $path: column $column has no $key"
            }
        }
    }
    return $run
}

# Count that the logic latches for a level change of COMP at tEvent. The start edge
# (release of the ramp, or t0) is count 0 and the counter steps on every clock edge.
# The first flop takes the new level on the first edge after tEvent, the second one
# edge later, and the count of that edge is latched.
proc hdr::count {tEvent tStart clk} {
    if {$clk <= 0} {
        error "hdr: clock period $clk"
    }
    if {$tEvent < $tStart} {
        error "hdr: event at $tEvent comes before its start at $tStart"
    }
    return [expr {int(floor(($tEvent - $tStart) / $clk)) + 2}]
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
# reconstruction's relative error, not the delay, to least squares. The long counts
# would otherwise pull the fit with proportional errors that no delay can mend.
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

# Light in codes of a released pixel
proc hdr::released_light {nTh g reset tInt n d} {
    set time [expr {$n + 0.5 - $d}]
    if {$time <= 0} {
        error "hdr: release count $n with delay $d leaves no time"
    }
    return [expr {($nTh + $g - $reset) * double($tInt) / $time}]
}

# The worst of a list of signed errors, by magnitude; the first wins a tie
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

# Every figure of the bench from the runs' files, keyed by T_INT
proc hdr::figures {files} {
    variable fitColumns
    variable crowdColumn
    variable fitLow
    variable fitHigh

    set runs [dict create]
    dict for {tInt path} $files {
        set run [read_run $path]
        if {[dict get $run t_int] != $tInt} {
            error "hdr: $path holds T_INT [dict get $run t_int], not $tInt"
        }
        dict set runs $tInt $run
    }
    set longest [lindex [lsort -integer [dict keys $runs]] end]
    set figures [dict create]

    # codes of every conversion, and the code against FD line. A released pixel's
    # R is the reset with the transfer gate opened first (reset), a dim pixel's the
    # one with the reset switch opened first (reset2), as each column's logic chooses.
    set points {}
    set codes [dict create]
    dict for {tInt run} $runs {
        set clk [dict get $run clk]
        dict for {column fields} [dict get $run columns] {
            foreach {key start} [list signal [dict get $run t_signal] reset [dict get $run t_reset] \
                    reset2 [dict get $run t_reset2]] {
                lassign [dict get $fields $key] fd time
                if {$time eq "none"} {
                    continue
                }
                set code [count $time $start $clk]
                dict set codes $tInt $column $key $code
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
    set gain [expr {-$slope}]
    dict set figures codes_per_mv [expr {$gain / 1000.0}]

    # merged node's capacitance from the dim column of the longest run with the largest swing
    set best ""
    dict for {column fields} [dict get $runs $longest columns] {
        if {[dict get $fields rise] ne "none"} {
            continue
        }
        lassign [dict get $fields fd_start] ta va
        lassign [dict get $fields fd_end] tb vb
        set swing [expr {$va - $vb}]
        if {$best eq "" || $swing > [lindex $best 1]} {
            set best [list $column $swing [expr {[lindex [dict get $fields iph] 0] * ($tb - $ta) / $swing}]]
        }
    }
    if {$best eq "" || [lindex $best 1] <= 0} {
        error "hdr: no dim column with a swing to measure the merged node"
    }
    set capacitance [lindex $best 2]
    dict set figures merged_ff [expr {$capacitance * 1e15}]

    # Threshold in FD terms: FD at COMP's rise on the released column with the largest
    # count of the longest run, where FD moves slowest. G is its code less N_TH.
    set run [dict get $runs $longest]
    set clk [dict get $run clk]
    set slowest ""
    dict for {column fields} [dict get $run columns] {
        set rise [dict get $fields rise]
        if {$rise eq "none"} {
            continue
        }
        set n [count [lindex $rise 0] [dict get $run t0] $clk]
        if {$slowest eq "" || $n > [lindex $slowest 0]} {
            set slowest [list $n [lindex $rise 1]]
        }
    }
    if {$slowest eq ""} {
        error "hdr: no column released in the $longest run"
    }
    set threshold [lindex $slowest 1]
    set nTh [dict get $run n_th]
    set g [expr {$intercept + $slope * $threshold - $nTh}]
    dict set figures threshold_v $threshold
    dict set figures g_codes $g

    # each released column's count, light and own delay
    set released {}
    dict for {tInt run} $runs {
        set clk [dict get $run clk]
        dict for {column fields} [dict get $run columns] {
            set iph [lindex [dict get $fields iph] 0]
            set truth [expr {$gain * $iph * $tInt * $clk / $capacitance}]
            set rise [dict get $fields rise]
            if {$rise eq "none"} {
                continue
            }
            lassign $rise tRise fdRise stays
            if {$stays != 1} {
                error "hdr: column $column of the $tInt run falls back after its release"
            }
            if {![dict exists $codes $tInt $column reset]} {
                error "hdr: column $column of the $tInt run has no reset code"
            }
            set reset [dict get $codes $tInt $column reset]
            set n [count $tRise [dict get $run t0] $clk]
            set own [expr {$n + 0.5 - ($nTh + $g - $reset) * $tInt / $truth}]
            lappend released [list $tInt $column $n $reset $truth $own]
            dict set figures n_${tInt}_c$column $n
            dict set figures d_${tInt}_c$column $own
        }
    }

    set fitPoints {}
    foreach item $released {
        lassign $item tInt column n reset truth own
        if {$column in $fitColumns} {
            lappend fitPoints $n $own
        }
    }
    lassign [fit_delay $fitPoints] a b
    dict set figures delay_a $a
    dict set figures delay_b $b

    set judged {}
    set residuals {}
    foreach item $released {
        lassign $item tInt column n reset truth own
        set d [expr {$a + $b * sqrt($n)}]
        set light [released_light $nTh $g $reset $tInt $n $d]
        set error [expr {100.0 * ($light / $truth - 1)}]
        dict set figures e_${tInt}_c$column $light
        dict set figures err_${tInt}_c$column $error
        if {$n < 20 || $n > $tInt} {
            continue
        }
        if {$column in $fitColumns} {
            lappend residuals $error
        } else {
            lappend judged $error
        }
    }
    dict set figures e_time_err_pct [worst $judged]
    dict set figures e_fit_residual_pct [worst $residuals]

    # dim columns: S - R against the truth
    set linear {}
    dict for {tInt run} $runs {
        set clk [dict get $run clk]
        dict for {column fields} [dict get $run columns] {
            if {[dict get $fields rise] ne "none"} {
                continue
            }
            foreach key {signal reset2} {
                if {![dict exists $codes $tInt $column $key]} {
                    error "hdr: dim column $column of the $tInt run has no $key code"
                }
            }
            set iph [lindex [dict get $fields iph] 0]
            set truth [expr {$gain * $iph * $tInt * $clk / $capacitance}]
            set light [expr {[dict get $codes $tInt $column signal] - [dict get $codes $tInt $column reset2]}]
            set error [expr {100.0 * ($light / $truth - 1)}]
            dict set figures e_${tInt}_c$column $light
            dict set figures err_${tInt}_c$column $error
            lappend linear [list $tInt $column $truth $error]
        }
    }
    dict set figures e_linear_err_pct [worst [lmap item $linear {lindex $item 3}]]

    # step at the knee: the released column with the largest count against the dim
    # column with the most light, in each run
    set steps {}
    foreach tInt [dict keys $runs] {
        set last ""
        foreach item $released {
            if {[lindex $item 0] == $tInt && ($last eq "" || [lindex $item 2] > [lindex $last 2])} {
                set last $item
            }
        }
        set first ""
        foreach item $linear {
            if {[lindex $item 0] == $tInt && ($first eq "" || [lindex $item 2] > [lindex $first 2])} {
                set first $item
            }
        }
        if {$last eq "" || $first eq ""} {
            error "hdr: the $tInt run has no pixel on one side of the knee"
        }
        set column [lindex $last 1]
        lappend steps [expr {[dict get $figures err_${tInt}_c$column] - [lindex $first 3]}]
    }
    dict set figures knee_step_pct [worst $steps]

    # read column released with the other 127 columns (longest run) and alone
    set shortest [lindex [lsort -integer [dict keys $runs]] 0]
    foreach tInt [list $shortest $longest] {
        if {![dict exists $figures n_${tInt}_c$crowdColumn]} {
            error "hdr: the read column did not release in the $tInt run"
        }
    }
    dict set figures crowd_release_clk [expr {[dict get $figures n_${longest}_c$crowdColumn] - [dict get $figures n_${shortest}_c$crowdColumn]}]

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
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/hdr.tcl RUN_FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    set files [dict create]
    foreach tInt $hdr::runs {
        dict set files $tInt [file join $folder hdr_$tInt.txt]
    }
    if {[catch {hdr::figures $files} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}
