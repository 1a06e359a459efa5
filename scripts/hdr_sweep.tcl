# HDR transfer curve on the model at one corner: block runs with the HDR runs,
# the fit, G, then eight decades of photocurrent at T_INT = 4096 and 2048,
# reconstructed with the delay table (a command bench of sweeps/hdr_model.toml)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
if {![namespace exists ::model]} {
    source [file join $root model model.tcl]
}

proc fail {message} {
    puts stderr "hdr_sweep: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set exposures {4096 2048}
set perDecade 20
set decades {-13 -5}
set photodiode 50e-15

# The top of the accurate range lies near 45 nA, so the decade below 100 nA
# is swept five times finer
set finePerDecade 100
set fineDecade -8

# One delay table for every corner, benches/hdr_delay.txt unless HDR_DELAY
# names another (relative to the project's root)
set tableName benches/hdr_delay.txt
if {[info exists env(HDR_DELAY)] && $env(HDR_DELAY) ne ""} {
    set tableName $env(HDR_DELAY)
}
set tablePath [file join $root $tableName]

# Photocurrents, evenly spaced in log
set currents {}
for {set step 0} {$step <= $perDecade * ([lindex $decades 1] - [lindex $decades 0])} {incr step} {
    lappend currents [format %.4e [expr {10.0 ** ([lindex $decades 0] + $step / double($perDecade))}]]
}
for {set step 1} {$step < $finePerDecade} {incr step} {
    lappend currents [format %.4e [expr {10.0 ** ($fineDecade + $step / double($finePerDecade))}]]
}
set currents [lsort -real -unique $currents]

if {[catch {
    set table [hdr::delay_table $tablePath]
    lassign [model::prepare $folder $env(SIGNOFF_VDDD) hdr] runs parameters fitted residuals
    set image [model::compile $folder]
    set constants [model::hdr_constants $image $parameters $folder]
    set temperature [hdr::header_temperature $env(SIGNOFF_HEADER)]
    set cdsNoise [hdr::noise_figure [file join $root doc noise.rst] "CDS pair (two conversions)"]
} message]} {
    fail $message
}
set g [dict get $constants g]
set latency [dict get $constants latency]
set base [dict get $fitted hold_release_base]
set rootDelay [dict get $fitted hold_release_root]
set capacitance [dict get $fitted merged_capacitance]
set fdCapacitance [expr {$capacitance - $photodiode}]

# The model's own release delay against the fit's: a row at each hdr column's
# photocurrent, whose comp rises base + root sqrt(t) after its crossing
set rows {}
foreach current $blocks::hdrCurrents {
    lappend rows [list $current 4096 0 "" ""]
}
if {[catch {model::hdr_rows $image $parameters $folder $rows} result]} {
    fail $result
}
set delayCheck 0.0
foreach row [lindex $result 1] {
    if {[dict get $row flag] ne "released"} {
        fail "the model's row at [dict get $row current] A was not released"
    }
    set crossing [expr {[dict get $row cross_ns] * 1e-9}]
    set expected [fit::release_delay $crossing $base $rootDelay]
    set difference [expr {[dict get $row release_ns] - [dict get $row cross_ns] - 1e9 * $expected}]
    if {abs($difference) > abs($delayCheck)} {
        set delayCheck $difference
    }
}
if {abs($delayCheck) > 0.05} {
    fail "the model's release delay differs from the fit's by [format %.3f $delayCheck] ns"
}

# Noise floor of E = S - R: the CDS pair's estimate with the two resets that
# HDR does not cancel, the merged node's (S) and the FD's (R)
set ktcMerged [hdr::ktc $capacitance $temperature]
set ktcFd [hdr::ktc $fdCapacitance $temperature]
set floorMv [expr {sqrt($cdsNoise ** 2 + (1e3 * $ktcMerged) ** 2 + (1e3 * $ktcFd) ** 2)}]

set data [open [file join $folder hdr_transfer.dat] w]
puts $data "# photocurrent (A), T_INT (clocks), flag, n, R, S, E (codes), I T_INT / C (codes), error (%), d and n + 1/2 - d (clocks); model, scripts/hdr_sweep.tcl"
set summary [dict create]
foreach exposure $exposures {
    set rows [list [list 0.0 $exposure 1 "" ""]]
    foreach current $currents {
        lappend rows [list $current $exposure 0 "" ""]
    }
    if {[catch {model::hdr_rows $image $parameters $folder $rows} result]} {
        fail $result
    }
    lassign $result perVolt results
    set search [lindex $results 0]
    if {[dict get $search g] != $g} {
        fail "G is [dict get $search g] before the T_INT = $exposure sweep, [dict get $constants g] before"
    }
    set points {}
    set knee 0.0
    foreach row [lrange $results 1 end] {
        set current [dict get $row current]
        set flag [dict get $row flag]
        set n [dict get $row count]
        set reset [dict get $row code]
        set signal [expr {$flag eq "dim" ? $reset + [dict get $row cds] : ""}]
        set expected [expr {$current * $exposure * $hdr::clock / $capacitance * $perVolt}]
        set light ""
        set error ""
        set d ""
        set time ""
        if {$flag eq "released"} {
            set d [hdr::table_delay $table $n]
            set time [expr {$n + 0.5 - $d}]
        }
        if {$flag eq "dim" || ($flag eq "released" && $time > 0)} {
            set light [hdr::light $flag $n $reset $signal $g $d $exposure]
            set error [expr {100.0 * ($light / $expected - 1.0)}]
        } elseif {$flag eq "released" && $n >= 20} {
            fail "n = $n at [format %.3e $current] A leaves n + 1/2 - d at or below zero"
        }
        if {$flag eq "dim"} {
            set knee [expr {max($knee, $light)}]
        }
        if {$flag eq "released" && $light ne ""} {
            lappend points [list $current $flag $n $time $error]
        }
        puts $data [format "%.4e %d %s %d %d %s %s %.4f %s %s %s" $current $exposure $flag $n $reset \
            [expr {$signal eq "" ? "-" : $signal}] [expr {$light eq "" ? "-" : [format %.3f $light]}] \
            $expected [expr {$error eq "" ? "-" : [format %.3f $error]}] \
            [expr {$d eq "" ? "-" : [format %.3f $d]}] [expr {$time eq "" ? "-" : [format %.3f $time]}]]
    }
    if {[catch {hdr::accurate_range $points $exposure} range]} {
        fail $range
    }
    if {$knee <= 0} {
        fail "no dim row at T_INT = $exposure"
    }
    set floorCodes [expr {$floorMv * 1e-3 * $perVolt}]
    set floorCurrent [expr {$floorCodes / $perVolt * $capacitance / ($exposure * $hdr::clock)}]
    dict set summary $exposure [dict create range $range knee $knee floor $floorCodes perVolt $perVolt \
        linear [expr {20.0 * log10($knee / $floorCodes)}] \
        dynamic [expr {20.0 * log10([dict get $range greatest] / $floorCurrent)}]]
}
close $data

dict for {name value} $fitted {
    puts [format "parameter %s %.6g" $name $value]
}
lassign [model::print_runs $runs] cpu points
set hdrCpu 0.0
set hdrPoints 0
foreach {name seconds timepoints} $runs {
    if {$name in {hold hdr droop}} {
        set hdrCpu [expr {$hdrCpu + $seconds}]
        incr hdrPoints $timepoints
    }
}
set index 0
foreach current $blocks::hdrCurrents {
    incr index
    puts "hdr column $index: [format %.4g $current] A"
}
puts "delay table: $tableName"
dict for {name value} $residuals {
    puts [format "%s = %.4g" $name $value]
}
puts "merged_capacitance_ff = [format %.2f [expr {1e15 * $capacitance}]]"
puts "fd_capacitance_ff = [format %.2f [expr {1e15 * $fdCapacitance}]]"
puts "g_model = $g"
puts "g_edge = [dict get $constants g_edge]"
puts "latency_clocks = $latency"
puts "release_delay_check_ns = [format %.4f $delayCheck]"
puts "d_model_20_clocks = [format %.3f [hdr::delay_clocks $latency $base $rootDelay 20]]"
puts "d_model_4096_clocks = [format %.3f [hdr::delay_clocks $latency $base $rootDelay 4096]]"
puts "delay_table_a = [dict get $table a]"
puts "delay_table_b = [dict get $table b]"
puts "d_table_20_clocks = [format %.3f [hdr::table_delay $table 20]]"
puts "d_table_4096_clocks = [format %.3f [hdr::table_delay $table 4096]]"
puts "codes_per_volt = [format %.2f [dict get $summary 4096 perVolt]]"
foreach exposure $exposures {
    set figures [dict get $summary $exposure]
    set range [dict get $figures range]
    puts "accurate_db_$exposure = [format %.2f [dict get $range db]]"
    puts "accurate_from_a_$exposure = [format %.4g [dict get $range least]]"
    puts "accurate_to_a_$exposure = [format %.4g [dict get $range greatest]]"
    puts "accurate_top_n_$exposure = [dict get $range shortest_n]"
    puts "accurate_top_time_$exposure = [format %.3f [dict get $range shortest_time]]"
    puts "accurate_worst_pct_$exposure = [format %.3f [dict get $range worst_pct]]"
    puts "accurate_misses_$exposure = [dict get $range misses]"
    puts "knee_codes_$exposure = [format %.1f [dict get $figures knee]]"
    puts "linear_db_$exposure = [format %.2f [dict get $figures linear]]"
    puts "dynamic_range_db_$exposure = [format %.2f [dict get $figures dynamic]]"
}
puts "noise_cds_mv = [format %.3f $cdsNoise]"
puts "ktc_merged_mv = [format %.3f [expr {1e3 * $ktcMerged}]]"
puts "ktc_fd_mv = [format %.3f [expr {1e3 * $ktcFd}]]"
puts "floor_codes = [format %.3f [dict get $summary 4096 floor]]"
puts "noise_ln_electrons = [format %.1f [hdr::electrons [expr {1e-3 * $cdsNoise}] $fdCapacitance]]"
puts "noise_hdr_electrons = [format %.1f [hdr::electrons [expr {1e-3 * $floorMv}] $capacitance]]"
puts "hdr_cpu_s = [format %.1f $hdrCpu]"
puts "hdr_timepoints = $hdrPoints"
puts "cpu_s = [format %.1f $cpu]"
puts "timepoints = $points"
