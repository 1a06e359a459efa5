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
    foreach name {dynamic_range_db_4096 g_model hdr_cpu_s} {
        if {![dict exists $figures $name $corner]} {
            puts stderr "hdr_report: no $name in $log"
            exit 1
        }
    }
    foreach name {hold hdr} {
        if {![dict exists $runs $name $corner]} {
            puts stderr "hdr_report: no $name block run in $log"
            exit 1
        }
    }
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
    set rule "[string repeat = 52] [string repeat = 10] [string repeat = 10] [string repeat = 10]"
    puts $rule
    puts [format "%-52s %-10s %-10s %-10s" figure {*}$corners]
    puts $rule
    foreach row $rows {
        lassign $row label variable name scale format
        upvar #0 $variable data
        set cells [lmap corner $corners {cell $data $name $corner $scale $format}]
        puts [format "%-52s %-10s %-10s %-10s" $label {*}$cells]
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
puts "count and a conversion code at the same FD, and d the release delay in clocks. On"
puts "the model G comes from the logic's own search (model/model.tcl, model::hdr_constants)"
puts "and d is the logic's latency plus the fitted delay base + root sqrt(t), t the time"
puts "from the exposure's start."
puts ""
puts "Written by scripts/hdr_report.tcl from \`$command\`. Every figure is from the"
puts "real-number model fitted at its corner from block runs of the schematic with the"
puts "extracted DAC array (model/blocks.tcl: the hold run for the held ramp, the hdr run"
puts "for the merged node, the static trip and the release delay). The noise floor is an"
puts "estimate, as said below."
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
puts "================================ ================================================================ ======================================="
puts ""
puts "The hold run (model/blocks.tcl) releases the ramp generator at trim 192 from a"
puts "settled DAC under the row load and holds it at count 650 through the hold switch's"
puts "level shifter. The hdr run holds a ramp at 1.80 V through the ramp line, with five"
puts "columns side by side, each with its own pixel, parked rows and a photocurrent that"
puts "releases it near 20, 80, 320, 1280 and 3200 clocks into the exposure. The merged"
puts "nodes are reset to VRST through RD while the ramp falls at 20 mV/us and holds, as in"
puts "the logic's row. Each node's fall gives the capacitance and the kick, and the node's"
puts "level when comp rises gives the static trip level and the release delay by least"
puts "squares over the columns. The static trip shift is the held level less the moving"
puts "trip level (trip_offset, trip_gain, trip_bow) at that node level, and it is the"
puts "part of G that the moving ramp's trip does not carry. The time held counts from the"
puts "exposure's start, since the hold before it is the same in every row."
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
puts "   # G from the logic's search on the model, the latency and the fitted delay"
puts "   set constants \[model::hdr_constants \$image \$parameters \$folder\]"
puts "   set d \[hdr::delay_clocks \[dict get \$constants latency\] \[dict get \$constants base\] \\"
puts "       \[dict get \$constants root\] \$n\]"
puts "   # one row at 2 nA and T_INT = 512, from the merged node's and FD's reset"
puts "   # levels that a transistor run measured (\"\" for the model's own)"
puts "   set row \[model::hdr_row \$image \$parameters \$folder 2e-9 512 2.3055 2.3094\]"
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
    {"G from the logic's search on the model (codes)" figures g_model 1 %.0f}
    {"G search ended at a window's end" figures g_edge 1 %.0f}
    {"logic latency (clocks)" figures latency_clocks 1 %.0f}
    {"d at n = 20 (clocks)" figures d_20_clocks 1 %.2f}
    {"d at n = 4096 (clocks)" figures d_4096_clocks 1 %.2f}
}

heading "Transfer curve and dynamic range"
puts "Eight decades of photocurrent, 20 points a decade, are swept on the model at"
puts "T_INT = 4096 and 2048 clocks, and each E is compared with I T_INT / C at the"
puts "model's calibrated gain and fitted C (doc/hdr_transfer.png). The accurate range is"
puts "measured: the longest run of neighbouring released points with n from 20 clocks"
puts "to T_INT whose E lies within 5 %. The linear range is the largest dim E over the"
puts "noise floor, and the floor is estimated from .noise (the CDS pair of doc/noise.rst)"
puts "with the kTC noise of the two resets that HDR does not cancel, the merged node's"
puts "before S and the FD's before R. The dynamic range runs from the floor's photocurrent"
puts "at T_INT to the top of the accurate range, so it is an estimate too."
puts ""
table {
    {"accurate range at 4096, measured (dB)" figures accurate_db_4096 1 %.1f}
    {"accurate range at 4096, from (A)" figures accurate_from_a_4096 1 %.3g}
    {"accurate range at 4096, to (A)" figures accurate_to_a_4096 1 %.3g}
    {"worst error inside it at 4096 (%)" figures accurate_worst_pct_4096 1 %.2f}
    {"points with n inside, beyond 5 %, at 4096" figures accurate_misses_4096 1 %.0f}
    {"accurate range at 2048, measured (dB)" figures accurate_db_2048 1 %.1f}
    {"worst error inside it at 2048 (%)" figures accurate_worst_pct_2048 1 %.2f}
    {"points with n inside, beyond 5 %, at 2048" figures accurate_misses_2048 1 %.0f}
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
foreach name {hold hdr} {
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
    {"every block run of the corner, CPU (s)" figures cpu_s 1 %.1f}
}
