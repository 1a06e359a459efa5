# doc/hdr_model.rst from the hdr_model bench's logs at each corner
#
#   tclsh scripts/hdr_report.tcl RUNS_FOLDER COMMAND [NOTE] > doc/hdr_model.rst

lassign $argv folder command note
if {$folder eq "" || $command eq ""} {
    puts stderr "usage: tclsh scripts/hdr_report.tcl RUNS_FOLDER COMMAND \[NOTE\]"
    exit 2
}
set corners {typ slow fast}
set figures [dict create]
set parameters [dict create]
set runs [dict create]
set columns [dict create]
set tables {}
foreach corner $corners {
    set log [file join $folder $corner command.log]
    if {![file readable $log]} {
        puts stderr "hdr_report: no $log"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach {- name value} [regexp -all -line -inline {^parameter (\S+) (\S+)$} $text] {
        dict set parameters $name $corner $value
    }
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $name $corner $value
    }
    foreach {- name cpu points} [regexp -all -line -inline {^block run (\S+): (\S+) s CPU, (\d+) timepoints$} $text] {
        dict set runs $name $corner [list $cpu $points]
    }
    foreach {- index current} [regexp -all -line -inline {^hdr column (\d+): (\S+) A$} $text] {
        dict set columns $index $corner $current
    }
    if {![regexp -line {^delay table: (\S+)$} $text -> name]} {
        puts stderr "hdr_report: no delay table in $log"
        exit 1
    }
    lappend tables $name
    foreach name {dynamic_range_db_4096 g_model hdr_cpu_s delay_table_a delay_table_b} {
        if {![dict exists $figures $name $corner]} {
            puts stderr "hdr_report: no $name in $log"
            exit 1
        }
    }
    foreach name {hold hdr droop} {
        if {![dict exists $runs $name $corner]} {
            puts stderr "hdr_report: no $name block run in $log"
            exit 1
        }
    }
}
if {[llength [lsort -unique $tables]] != 1} {
    puts stderr "hdr_report: the corners used different delay tables: [lsort -unique $tables]"
    exit 1
}
set table [lindex $tables 0]
set tablePath [file join [file dirname [file dirname [file normalize [info script]]]] $table]
if {![file readable $tablePath]} {
    puts stderr "hdr_report: no delay table $tablePath"
    exit 1
}
set channel [open $tablePath r]
set tableNotes [lmap line [split [read $channel] \n] {expr {[string index $line 0] eq "#" ? $line : [continue]}}]
close $channel
foreach name {delay_table_a delay_table_b} {
    if {[llength [lsort -unique [dict values [dict get $figures $name]]]] != 1} {
        puts stderr "hdr_report: $name differs between the corners"
        exit 1
    }
}
if {[dict size $columns] == 0} {
    puts stderr "hdr_report: no hdr columns in the logs"
    exit 1
}

proc cell {dictionary name corner {scale 1.0} {format %.4g}} {
    if {![dict exists $dictionary $name $corner]} {
        return "-"
    }
    set value [dict get $dictionary $name $corner]
    if {![string is double -strict $value]} {
        return $value
    }
    return [format $format [expr {$value * $scale}]]
}

# One table: rows of {label variable name scale format}, each variable a
# global dict of name, corner and value
proc table {rows} {
    global corners
    set rule "[string repeat = 52] [string repeat = 12] [string repeat = 12] [string repeat = 12]"
    puts $rule
    puts [string trimright [format "%-52s %-12s %-12s %-12s" figure {*}$corners]]
    puts $rule
    foreach row $rows {
        lassign $row label variable name scale format
        upvar #0 $variable data
        set cells [lmap corner $corners {cell $data $name $corner $scale $format}]
        puts [string trimright [format "%-52s %-12s %-12s %-12s" $label {*}$cells]]
    }
    puts $rule
    puts ""
}

proc heading {title {mark -}} {
    puts $title
    puts [string repeat $mark [string length $title]]
    puts ""
}

heading "HDR mode on the model" =
puts "In an HDR row the ramp is released with the merged node (FD and the photodiode,"
puts "transfer gate on) held at VRST, and it is held 650 counts later near 1.80 V. The"
puts "exposure starts when the reset opens, and the column stays tripped while the node"
puts "lies above the held ramp. A bright pixel falls below it and releases the column,"
puts "and the logic latches the time count n. A dim pixel is converted as usual when the"
puts "exposure ends. The light in codes is then"
puts ""
puts "   E = (N_TH + G - R) T_INT / (n + 1/2 - d)   (released pixel)"
puts ""
puts "   E = S - R   (dim pixel)"
puts ""
puts "with N_TH = 650, R the reset code, S the signal code, G the offset between a hold"
puts "count and a conversion code at the same FD, and d the release delay in clocks. G is"
puts "the model's own, from the logic's search on the model (model/model.tcl,"
puts "model::hdr_constants). d = a + b sqrt(n) comes from one table for every corner and"
puts "supply, in the logic's count frame, as a chip would use it, so the curves at slow"
puts "and fast carry the error of a table that was not made at their corner."
puts ""
puts "Written by scripts/hdr_report.tcl from \`$command\`. Every figure is from the"
puts "real-number model fitted at its corner from block runs of the schematic with the"
puts "extracted DAC array (model/blocks.tcl: the hold run for the held ramp, the hdr run"
puts "for the merged node, the static trip and the release delay, the droop run for"
puts "trip_droop). The noise floor is an estimate, as said below."
if {$note ne ""} {
    puts ""
    puts $note
}
puts ""

heading "The model's HDR parts"
puts "The model (model/atrip_model.sv) responds only to the logic's outputs. While"
puts "txb_img is on and rstb_img off, the merged node integrates the bench's photocurrent"
puts "(photo_current). A hold computes the held level once, and each start or end of an"
puts "exposure computes when the node will cross the static trip level and schedules comp's"
puts "rise a release delay later. A node that lies below that level when the exposure"
puts "starts releases the column at once, so the logic sees the early case."
puts ""
puts "================================ ================================================================ ======================================="
puts "Part                             Equation                                                         Parameters"
puts "================================ ================================================================ ======================================="
puts "merged node                      V = V0 - I t / C, V0 = VRST + kick when its reset opens          merged_capacitance, merged_kick"
puts "held ramp                        the ramp at the hold, plus a step, then a drift                  hold_step, hold_drift"
puts "static trip                      released while held >= trip_level(V) + shift                     static_trip_shift"
puts "release                          comp rises base + root sqrt(t) after the crossing                hold_release_base, hold_release_root"
puts "droop                            a reset opened at ramp level V_set trips droop (V0 - V_set) high trip_droop"
puts "================================ ================================================================ ======================================="
puts ""
puts "In the release, t is the release's own time from the exposure's start, so the model"
puts "solves t = crossing + base + root sqrt(t) for sqrt(t). The sweep checks that the"
puts "model's delay after its crossing equals the fit's expression at every column of the"
puts "hdr run (release_delay_check_ns, the largest difference)."
puts ""
puts "The hold run (model/blocks.tcl) releases the ramp generator at trim 192 from a"
puts "settled DAC under the row load and holds it at count 650 through the hold switch's"
puts "level shifter. The hdr run holds a ramp at 1.80 V through the ramp line, with eight"
puts "columns side by side, each with its own pixel, parked rows and a photocurrent. The"
puts "first three release near n = 20, a third of a clock apart at typical, and the others"
puts "near 40, 80, 320, 1280 and 3200 clocks into the exposure. The merged nodes are reset"
puts "to VRST through RD while the ramp falls at 20 mV/us and holds, and the exposure starts"
puts "eight clocks after the hold, as in the logic's row. Each node's fall gives the"
puts "capacitance and the kick. The model's node, VRST plus the mean kick falling at I / C,"
puts "must lie at the static level less the fall during the delay when comp rises, and"
puts "least squares in volts over the columns give the static level, base and root. A"
puts "column's error in volts is its error in time times I / C, so each column counts as the"
puts "relative error of its light does, and the short counts weigh most. The static trip"
puts "shift is the held level less the moving trip level (trip_offset, trip_gain,"
puts "trip_bow) at the static level, and it is the part of G that the moving ramp's trip"
puts "does not carry."
puts ""
puts "The droop run powers up the ramp generator at the trim of the model's own search at"
puts "its corner and converts a reference-style reset through RD to VREFL twice: once"
puts "opened before the ramp, as in a calibration conversion, and once held through the"
puts "ramp's release and opened at count 264, after which RD is parked at VSS and the"
puts "ramp runs on. The second trips higher, in FD terms through the trip's gain and bow,"
puts "by the droop that its FD missed, and trip_droop is that shift over the ramp's fall"
puts "before the reset opened. The model does not read trip_droop yet, so the fit writes it"
puts "to the parameter file as a comment line and the model's conversions stand as they were."
puts ""
puts "Every block deck that runs a transient starts its supplies from zero, and ngspice"
puts "goes from Newton straight to its transient operating point, with no gmin or source"
puts "stepping (\`optran 1 0 0 100n 10u 0\`). The transient fallback after failed"
puts "stepping leaves about 4 pS to ground on every floating node, and model/blocks.tcl"
puts "fails a run whose log shows it."
puts ""
puts "A bench asks for the HDR runs with the mode hdr of model::prepare (the slice and"
puts "make hdr_model do, the inl bench does not), and calls the model like this:"
puts ""
puts ".. code-block:: tcl"
puts ""
puts "   source model/model.tcl"
puts "   set folder \$env(SIGNOFF_DIR)"
puts "   lassign \[model::prepare \$folder \$env(SIGNOFF_VDDD) hdr\] runs parameters fitted residuals"
puts "   set image \[model::compile \$folder\]"
puts "   # G from the logic's search on the model"
puts "   set constants \[model::hdr_constants \$image \$parameters \$folder\]"
puts "   set table \[hdr::delay_table benches/hdr_delay.txt\]"
puts "   set d \[hdr::table_delay \$table \$n\]"
puts "   # one row at 2 nA and T_INT = 512, from the merged node's and FD's reset"
puts "   # levels that a transistor run measured (\"\" for the model's own), with d"
puts "   # from the table (or from the model's own fit when the table is left out)"
puts "   set row \[model::hdr_row \$image \$parameters \$folder 2e-9 512 2.3055 2.3094 \$table\]"
puts "   # dict: flag n R S cds g g_edge d E expected"
puts ""
puts "model::hdr_row measures G before its row, as a row with g_req does, and computes E"
puts "with the same formula as the transistors' (hdr::light). expected is I T_INT / C in"
puts "codes at the model's calibrated gain, with the fitted C."
puts ""

heading "Fitted HDR parameters"
table {
    {"merged node, FD with photodiode (fF)" parameters merged_capacitance 1e15 %.2f}
    {"merged node's kick at its reset (mV)" parameters merged_kick 1e3 %.2f}
    {"held ramp step at the hold (mV)" parameters hold_step 1e3 %.3f}
    {"held ramp drift (mV over 204.8 us)" parameters hold_drift 0.2048 %.3f}
    {"static trip less the moving trip (mV)" parameters static_trip_shift 1e3 %.2f}
    {"release delay base (ns)" parameters hold_release_base 1e9 %.1f}
    {"release delay root (ns per root us)" parameters hold_release_root 1e6 %.1f}
    {"release fit, worst residual (mV of node)" figures release_worst_mv 1 %.3f}
    {"model's delay less the fit's, worst (ns)" figures release_delay_check_ns 1 %.4f}
    {"G from the logic's search on the model (codes)" figures g_model 1 %.0f}
    {"G search ended at a window's end" figures g_edge 1 %.0f}
    {"logic latency (clocks)" figures latency_clocks 1 %.0f}
    {"model's own d at n = 20 (clocks)" figures d_model_20_clocks 1 %.2f}
    {"model's own d at n = 4096 (clocks)" figures d_model_4096_clocks 1 %.2f}
    {"trip_droop, fitted (not read by the model)" figures trip_droop 1 %.4f}
    {"droop run: shift in FD terms (mV)" figures droop_shift_mv 1 %.2f}
    {"droop run: ramp's fall before the reset (mV)" figures droop_fall_mv 1 %.1f}
    {"droop run: trim of the model's search" figures droop_trim 1 %.0f}
}

heading "The model's release against the hdr run"
puts "Each column of the hdr run against the model's release under the run's own"
puts "conditions (the held ramp at 1.80 V, the merged node from VRST plus the fitted kick at"
puts "the fitted C). n is the logic's count, the whole clocks from the exposure's start to"
puts "comp's rise, and the residual is the model's release less the column's, in clocks."
puts ""
set columnRows {}
set releaseTable [dict create]
foreach index [lsort -integer [dict keys $columns]] {
    set currents [lsort -unique [dict values [dict get $columns $index]]]
    if {[llength $currents] != 1} {
        puts stderr "hdr_report: column $index has photocurrents $currents at the corners"
        exit 1
    }
    set label "column $index, [format %.3g [expr {1e9 * [lindex $currents 0]}]] nA"
    foreach corner $corners {
        foreach {key name} [list n release_n_$index model_n release_model_n_$index residual release_residual_clocks_$index] {
            if {[dict exists $figures $name $corner]} {
                dict set releaseTable ${key}_$index $corner [dict get $figures $name $corner]
            }
        }
        if {[dict exists $releaseTable n_$index $corner] && [dict exists $releaseTable model_n_$index $corner]} {
            dict set releaseTable counts_$index $corner "[dict get $releaseTable n_$index $corner] / [dict get $releaseTable model_n_$index $corner]"
        }
    }
    lappend columnRows [list "$label: n, run / model" releaseTable counts_$index 1 %s]
    lappend columnRows [list "$label: residual (clocks)" releaseTable residual_$index 1 %+.3f]
}
lappend columnRows {"worst residual (clocks)" figures release_worst_clocks 1 %+.3f}
table $columnRows

heading "Delay table"
puts "Every corner reconstructs with the table in $table:"
puts ""
puts "   d = [dict get $figures delay_table_a typ] + [dict get $figures delay_table_b typ] sqrt(n) clocks"
puts ""
puts "Its own lines say where it comes from:"
puts ""
puts "::"
puts ""
foreach line $tableNotes {
    puts "   $line"
}
puts ""
table {
    {"table's d at n = 20 (clocks)" figures d_table_20_clocks 1 %.2f}
    {"table's d at n = 4096 (clocks)" figures d_table_4096_clocks 1 %.2f}
    {"model's own d at n = 20 (clocks)" figures d_model_20_clocks 1 %.2f}
    {"model's own d at n = 4096 (clocks)" figures d_model_4096_clocks 1 %.2f}
}

heading "Transfer curve and dynamic range"
puts "Eight decades of photocurrent, 20 points a decade and 100 a decade from 10 to"
puts "100 nA, are swept on the model at T_INT = 4096 and 2048 clocks, and each E is"
puts "compared with I T_INT / C at the model's calibrated gain and fitted C"
puts "(doc/hdr_transfer.png, with the error in its lower panel). No time count finer than"
puts "a clock is built, so the accurate range starts where the measured time n + 1/2 - d"
puts "reaches 20 clocks, and quantisation stays within 2.5 % there. It is measured: the"
puts "widest run of neighbouring released points with a measured time from 20 clocks to"
puts "T_INT whose E lies within 5 %. The linear range is the largest dim E over the noise"
puts "floor, and the floor is estimated from .noise (the CDS pair of doc/noise.rst) with"
puts "the kTC noise of the two resets that HDR does not cancel, the merged node's before S"
puts "and the FD's before R. The dynamic range runs from the floor's photocurrent at T_INT"
puts "to the top of the accurate range, so it is an estimate too. The plot leaves out the"
puts "released points whose measured time is under 8 clocks."
puts ""
table {
    {"accurate range at 4096, measured (dB)" figures accurate_db_4096 1 %.1f}
    {"accurate range at 4096, from (A)" figures accurate_from_a_4096 1 %.3g}
    {"accurate range at 4096, to (A)" figures accurate_to_a_4096 1 %.3g}
    {"n at its top, 4096" figures accurate_top_n_4096 1 %.0f}
    {"measured time at its top, 4096 (clocks)" figures accurate_top_time_4096 1 %.2f}
    {"worst error inside it at 4096 (%)" figures accurate_worst_pct_4096 1 %.2f}
    {"points inside, beyond 5 %, at 4096" figures accurate_misses_4096 1 %.0f}
    {"accurate range at 2048, measured (dB)" figures accurate_db_2048 1 %.1f}
    {"accurate range at 2048, to (A)" figures accurate_to_a_2048 1 %.3g}
    {"worst error inside it at 2048 (%)" figures accurate_worst_pct_2048 1 %.2f}
    {"points inside, beyond 5 %, at 2048" figures accurate_misses_2048 1 %.0f}
    {"largest dim E at 4096, measured (codes)" figures knee_codes_4096 1 %.0f}
    {"noise floor of E, estimated (codes rms)" figures floor_codes 1 %.3f}
    {"linear range at 4096, estimated (dB)" figures linear_db_4096 1 %.1f}
    {"dynamic range at 4096, estimated (dB)" figures dynamic_range_db_4096 1 %.1f}
    {"dynamic range at 2048, estimated (dB)" figures dynamic_range_db_2048 1 %.1f}
}

heading "Noise in electrons"
puts "The CDS pair's estimate of doc/noise.rst is taken at every corner. The FD"
puts "capacitance is the fitted merged node less the bench photodiode's 50 fF."
puts ""
table {
    {"FD capacitance (fF)" figures fd_capacitance_ff 1 %.2f}
    {"kTC of the merged node (mV rms)" figures ktc_merged_mv 1 %.3f}
    {"kTC of FD (mV rms)" figures ktc_fd_mv 1 %.3f}
    {"image conversion, CDS pair at FD (e- rms)" figures noise_ln_electrons 1 %.0f}
    {"HDR dim pixel, E = S - R at the merged node (e- rms)" figures noise_hdr_electrons 1 %.0f}
}

heading "Block runs"
set cpuTable [dict create]
foreach name {hold hdr droop} {
    foreach corner $corners {
        lassign [dict get $runs $name $corner] cpu points
        dict set cpuTable ${name}_cpu $corner $cpu
        dict set cpuTable ${name}_points $corner $points
    }
}
table {
    {"hold run, CPU (s)" cpuTable hold_cpu 1 %.1f}
    {"hold run, timepoints" cpuTable hold_points 1 %.0f}
    {"hdr run, CPU (s)" cpuTable hdr_cpu 1 %.1f}
    {"hdr run, timepoints" cpuTable hdr_points 1 %.0f}
    {"droop run, CPU (s)" cpuTable droop_cpu 1 %.1f}
    {"droop run, timepoints" cpuTable droop_points 1 %.0f}
    {"every block run of the corner, CPU (s)" figures cpu_s 1 %.1f}
    {"every block run of the corner, timepoints" figures timepoints 1 %.0f}
}
