# Whole slice on transistors: the model's search gives trim_in, the fine search
# runs on transistors, then an image conversion of a 200 mV photo step with
# digital CDS and one bright HDR row at T_INT = 512, after a G measurement on
# transistors around the model's G_L. `tclsh benches/slice.tcl whole` runs the whole
# search on transistors instead (make fullcal), `hdr` runs the slice in HDR mode
# with a dim and a bright row (make hdr), and `dark` converts with no photo
# charge (make dark).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $root model model.tcl]

proc fail {message} {
    puts stderr "slice: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)

set cosim [file join $root build cosim atrip_cosim.so]
if {![file exists $cosim]} {
    fail "no logic model at $cosim; run make cosim"
}
file delete -force [file join $dir atrip_cosim.so]
file link -symbolic [file join $dir atrip_cosim.so] $cosim

set rtl [file join $root rtl atrip_ctrl.sv]
set clock 50e-9

# Bench timing. The supplies ramp up from zero, so that the circuit starts from
# a plain operating point, and rst_n is held until 2 us after they are valid.
# The photo charge is placed after the logic's first park (which resets the
# photodiode) and before the search, so it waits on PD until transfer.
set supplyStart 1e-6
set supplyRamp 10e-6
set resetRelease 13e-6
set photoStart 20e-6
set photoWidth 5e-6
# 200 mV on FD after charge sharing with the 50 fF photodiode
set fdCapacitance 45e-15
set pdCapacitance 50e-15
set photoCurrent [expr {0.200 * ($fdCapacitance + $pdCapacitance) / $photoWidth}]

# Requests wait while the logic is busy, so the image conversion is asked for
# during the search and each HDR row during the job before it or while the logic
# is idle. The fine search ends near 209 us and the image conversion near 243 us.
# Each HDR row has its own photocurrent, which starts once the rows before it
# have ended; the merged reset holds the node until its own exposure starts.
set mode [lindex $argv 0]
set search fine
set window ""
set tint 512
set tintCode {low low}
set lnRequest 100e-6
# {request time, photocurrent (A), time at which the logic takes it} for each
# HDR row; a row taken at "" follows the one before it
# The bright row releases near n = 25 at T_INT = 512, where the model's release
# delay matters most, and the dim row stays under the knee
set bright 42e-9
set dim 0.7e-9
set hdrRows [list [list 230e-6 $bright 243.1e-6]]
set stopTime ""
switch -- $mode {
    "" {}
    whole {
        set search whole
        set hdrRows [list [list 430e-6 $bright 430.2e-6]]
    }
    hdr {
        # a dim row as the search ends and a bright row after it
        set lnRequest ""
        set hdrRows [list [list 100e-6 $dim 209.0e-6] [list "" $bright ""]]
    }
    dark {
        # the image conversion with no photo charge, and no HDR row
        set photoCurrent 0.0
        set hdrRows {}
        set stopTime 280e-6
    }
    window {
        # A window of the slice alone, for timing: tclsh benches/slice.tcl window SECONDS
        set window [lindex $argv 1]
        if {![string is double -strict $window] || $window <= 0} {
            fail "window needs a time in seconds"
        }
        set stopTime $window
        set lnRequest ""
        set hdrRows {}
    }
    default {
        fail "unknown mode '$mode'"
    }
}

# The model, fitted from block runs at this corner, makes the whole search and,
# for the HDR rows, its own G measurement. The scan's window is in the scan's own
# G, so the logic takes the model's G_L as g_in: the model's G adds its droop
# term of about 5 codes, which would set the transistors' G_L at the window's foot.
set gModel ""
if {$window eq ""} {
    if {[catch {
        lassign [model::prepare $dir $vddd hdr] modelRuns params
        set modelImage [model::compile $dir]
        lassign [model::search $modelImage $params] trimModel
        if {[llength $hdrRows] > 0} {
            lassign [model::hdr_rows $modelImage $params $dir {{0.0 512 1 "" ""}}] - measured
            set gModel [lindex $measured 0]
        }
    } message]} {
        fail "model: $message"
    }
} else {
    set trimModel 0
}

# Timing of the logic at the calibrated trim (rtl/atrip_ctrl.sv). The G
# measurement runs from the edge that takes the request to the reference's park
# before the row: k_L near code 401, a scan from g_in + 4 of at most eight steps
# of 84 clocks, and k'' a few codes under k_L. From that park the merged reset
# starts after 35 clocks, t0 follows after 695, and the row ends 1,233 clocks
# after its exposure (the signal ramp held at N_TH + 64 and both R conversions
# stopped early). The rows are timed for the longest scan, whose merged reset
# starts 1.75 us after the park, while the shortest one's t0 comes 5.35 us after
# it, so the photocurrent starts 2.5 us after that park.
set gIn [expr {$gModel eq "" ? 0 : [dict get $gModel g_low]}]
if {$gIn < 0 || $gIn > 63} {
    fail "the model's G_L of $gIn lies outside the 6 bits of g_in"
}
set gMeasurement [expr {(2028 - $gIn) * $clock}]
set rows {}
set rowEnd ""
foreach row $hdrRows {
    lassign $row requestTime current taken
    set park [expr {$taken eq "" ? $rowEnd : $taken + ([llength $rows] == 0 ? $gMeasurement : 0)}]
    if {$requestTime eq ""} {
        set requestTime [expr {$rowEnd - 20e-6}]
    }
    set rowEnd [expr {$park + (695 + $tint + 1233) * $clock}]
    lappend rows [list $requestTime [expr {$park + 2.5e-6}] $current]
}
set hdrRows $rows
if {$stopTime eq ""} {
    set stopTime [expr {$rowEnd + 6e-6}]
}

# The result field shows each code through the run, then each other field in
# the order of result_sel for 300 ns at the end
set fields {code cds hdr_count status g_low g_droop hdr_reset hdr_signal}
set showStart [expr {$stopTime - 2.4e-6}]
set showTimes [lmap index {1 2 3 4 5 6 7} {expr {$showStart + ($index - 1) * 300e-9}}]

# Fine-search window around trim_in, as the logic computes it
set windowEnds [measure::fine_window $trimModel [measure::fine_bits $rtl]]
set trimLoad [expr {$search eq "fine" && $window eq "" ? "high" : "low"}]
set trimBits [lmap bit {7 6 5 4 3 2 1 0} {expr {($trimModel >> $bit) & 1 ? "high" : "low"}}]

# Requests: a 1 us pulse on conv, with hdr high around the HDR ones
proc pulses {times width level} {
    set points {0 0}
    foreach time $times {
        lappend points $time 0 [expr {$time + 2e-9}] $level [expr {$time + $width}] $level [expr {$time + $width + 2e-9}] 0
    }
    return $points
}
set hdrTimes [lmap row $hdrRows {lindex $row 0}]
set requestTimes [lsort -real [concat $lnRequest $hdrTimes]]
set convPoints [pulses $requestTimes 1e-6 $vddd]
set hdrPoints [pulses [lmap time $hdrTimes {expr {$time - 1e-6}}] 3e-6 $vddd]
if {$requestTimes eq ""} {
    set convPoints {0 0 1 0}
    set hdrPoints {0 0 1 0}
}

# Photocurrent: the image conversion's 200 mV step, then each HDR row's own
set photoPoints [list 0 0 $photoStart 0 [expr {$photoStart + 10e-9}] $photoCurrent \
    [expr {$photoStart + $photoWidth}] $photoCurrent [expr {$photoStart + $photoWidth + 10e-9}] 0]
foreach row $hdrRows {
    lassign $row - from current
    lappend photoPoints $from [lindex $photoPoints end] [expr {$from + 10e-9}] $current
}

# Result select, three bits: code through the run, then each field at the end
set selectPoints {}
foreach bit {2 1 0} {
    set points {0 0}
    set level 0
    foreach time $showTimes index {1 2 3 4 5 6 7} {
        set next [expr {($index >> $bit) & 1 ? $vddd : 0}]
        if {$next != $level} {
            lappend points $time $level [expr {$time + 2e-9}] $next
            set level $next
        }
    }
    lappend selectPoints $points
}

# G: measured on transistors before the first HDR row, around the model's G_L
set gAuto [expr {[llength $hdrRows] > 0 ? "high" : "low"}]
set gLoad $gAuto
set gBits [lmap bit {5 4 3 2 1 0} {expr {($gIn >> $bit) & 1 ? "high" : "low"}}]

# d_cosim vectors, most significant bit first (rtl/atrip_cosim.sv)
set logicIn {d_clk d_rst_n d_comp d_conv d_hdr d_tint1 d_tint0 d_g_req d_g_auto d_trim_load d_early_stop
    d_g_load d_select2 d_select1 d_select0 d_g_in5 d_g_in4 d_g_in3 d_g_in2 d_g_in1 d_g_in0
    d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0}
set logicOut [concat [lreverse [measure::bus_names trim 8]] \
    {ramp_rstb ramp_hold rstb_img txb_img rstb_ref rstb_rows} [lreverse [measure::bus_names rd_sel 4]] \
    [lreverse [measure::bus_names code 12]]]
set recorded [concat $logicOut d_comp]

set deck [string map [list \
    @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
    @VDD@ $vdd @VDDD@ $vddd @RELEASE@ $resetRelease @STOP@ $stopTime \
    @UP0@ $supplyStart @UP1@ [expr {$supplyStart + $supplyRamp}] \
    @PHOTO_POINTS@ $photoPoints @CONV_POINTS@ $convPoints @HDR_POINTS@ $hdrPoints \
    @SELECT2@ [lindex $selectPoints 0] @SELECT1@ [lindex $selectPoints 1] @SELECT0@ [lindex $selectPoints 2] \
    @PDC@ $pdCapacitance @LOGIC_IN@ [join $logicIn] @LOGIC_OUT@ [join $logicOut] \
    @RECORDED@ [join $recorded] @TINT@ [join $tintCode] @G_AUTO@ $gAuto @G_LOAD@ $gLoad \
    @G_IN@ [join $gBits] @TRIM_LOAD@ $trimLoad @TRIM_IN@ [join $trimBits]] {* atrip slice at one corner
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/ramp_gen.spice
.include @ROOT@/spice/atrip_slice.spice
.include @ROOT@/benches/column_load.spice
.param vddd=@VDDD@

* supplies and bench levels come up together, each through its source impedance
vdda vdda_s 0 pwl(0 0 @UP0@ 0 @UP1@ @VDD@)
rdda vdda_s vdda 0.5
vrow vrow_s 0 pwl(0 0 @UP0@ 0 @UP1@ @VDD@)
rrow vrow_s vdda_row 0.5
vddd vddd_s 0 pwl(0 0 @UP0@ 0 @UP1@ @VDDD@)
rddd vddd_s vddd 0.5
ibias vdda ibias pwl(0 0 @UP0@ 0 @UP1@ 10u)
ribias vdda ibias 100meg
vstart vstart_s 0 pwl(0 0 @UP0@ 0 @UP1@ 2.45)
rstart vstart_s vstart 100
vrst vrst_s 0 pwl(0 0 @UP0@ 0 @UP1@ 2.3)
rrst vrst_s vrst 100
vrefh vrefh_s 0 pwl(0 0 @UP0@ 0 @UP1@ 2.3)
rrefh vrefh_s vrefh 100
vrefl vrefl_s 0 pwl(0 0 @UP0@ 0 @UP1@ 2.044)
rrefl vrefl_s vrefl 100

xslice vdda vddd 0 ibias vstart vrst vrefh vrefl
+ t0 t1 t2 t3 t4 t5 t6 t7 a_ramp_rstb a_ramp_hold a_rstb_img a_txb_img a_rstb_ref a_rstb_rows a_sel0 a_sel1 a_sel2 a_sel3 compx
+ ramp rampx col line rd pd pd_ref fd fd_ref rows_rstba vbn vbnc vcas vbp atrip_slice

* ramp line, the other 127 columns and the column's other 126 rows
xload ramp rampx col line rd rows_rstba colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load

* photodiodes: 50 fF each. The image pixel's photocurrent (vphoto, in amperes)
* dies away as the diode empties near 0 V, as the hdr deck's does, so a bright
* pixel stops there rather than going negative.
cpd pd 0 @PDC@
vphoto photo 0 pwl(@PHOTO_POINTS@)
bph pd 0 i=v(photo) * (1 - exp(-max(v(pd), 0) / 50m))
cpdref pd_ref 0 @PDC@

* logic inputs with real edges. The clock is a sine: unlike a pulse it sets no
* breakpoints, so the step limit of the transient, not the clock's edges, sets
* the number of timepoints.
vclk clk_s 0 sin({@VDDD@ / 2} {@VDDD@ / 2} 20meg 0 0 -90)
rclk clk_s clk 1k
vrstn rstn_s 0 pwl(0 0 @RELEASE@ 0 {@RELEASE@ + 2n} @VDDD@)
rrstn rstn_s rst_n 1k
vconv conv_s 0 pwl(@CONV_POINTS@)
rconv conv_s conv 1k
vhdr hdr_s 0 pwl(@HDR_POINTS@)
rhdr hdr_s hdr 1k
vselect2 select2_s 0 pwl(@SELECT2@)
rselect2 select2_s select2 1k
vselect1 select1_s 0 pwl(@SELECT1@)
rselect1 select1_s select1 1k
vselect0 select0_s 0 pwl(@SELECT0@)
rselect0 select0_s select0 1k
vlow low 0 0
vhigh high 0 @VDDD@

aadc [clk rst_n compx conv hdr @TINT@ low @G_AUTO@ @TRIM_LOAD@ high @G_LOAD@ select2 select1 select0 @G_IN@
+ @TRIM_IN@]
+ [@LOGIC_IN@] bridge_in
.model bridge_in adc_bridge(in_low={@VDDD@ / 2} in_high={@VDDD@ / 2} rise_delay=10p fall_delay=10p)

alogic [@LOGIC_IN@]
+ [@LOGIC_OUT@] logic
.model logic d_cosim(simulation="./atrip_cosim.so" delay=200p)

adac [trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ramp_rstb ramp_hold rstb_img txb_img rstb_ref rstb_rows rd_sel0 rd_sel1 rd_sel2 rd_sel3]
+ [t0 t1 t2 t3 t4 t5 t6 t7 a_ramp_rstb a_ramp_hold a_rstb_img a_txb_img a_rstb_ref a_rstb_rows a_sel0 a_sel1 a_sel2 a_sel3] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=@VDDD@ out_undef={@VDDD@ / 2} t_rise=100p t_fall=100p)

* XSPICE sets trtol to 1 by default; the step limit of 10 ns bounds the error in
* each clock and comparator edge that the bridges see to a fifth of a count
.option xtrtol=7
* A shunt of 1e15 Ohm on every node (22 uV of droop on FD over the run) takes the
* solver through the ramp buffer's wake-up near 17 us, where the typical run once
* stopped with its time step too small.
.option rshunt=1e15
* KLU: at slow, Sparse 1.3 spent 95 of 213 s of a 40 us window in factoring,
* KLU 7 of 105 s, with the same timepoints and iterations
.option klu
.tran 5n @STOP@ 0 10n
.control
save v(fd) v(fd_ref) v(pd) v(ramp) v(rampx) v(line) i(vdda) i(vddd)
run
rusage everything
wrdata analog.txt v(fd) v(fd_ref) v(pd) v(ramp) v(rampx) v(line) i(vdda) i(vddd)
eprvcd @RECORDED@ > events.vcd
.endc
.end
}]

set channel [open [file join $dir slice.sp] w]
puts $channel $deck
close $channel

# Run ngspice; any error voids the run
set log [file join $dir slice.log]
cd $dir
if {[catch {exec ngspice -b slice.sp >& $log} result options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        fail "ngspice failed: see $log"
    }
}
set channel [open $log r]
set text [read $channel]
close $channel
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|could not find} $line]} {
        fail "ngspice: $line"
    }
}
foreach {key name} {timepoints {Transient timepoints} iterations {Transient iterations} cpu {Total analysis time \(seconds\)}} {
    if {![regexp "$name = (\\S+)" $text -> value]} {
        fail "no '$name' in $log"
    }
    set run($key) $value
}

if {$window ne ""} {
    puts "window_us = [expr {$window * 1e6}]"
    puts "timepoints = $run(timepoints)"
    puts "iterations = $run(iterations)"
    puts "cpu_s = $run(cpu)"
    exit 0
}

set events [measure::read_vcd events.vcd]
set analog [measure::read_wrdata analog.txt {fd fd_ref pd ramp rampx line idda iddd}]
set records [measure::conversions $events $resetRelease]

# The result field at the end, each field read 50 ns before its window ends
set field [measure::bus_names code 12]
set shown {}
foreach name [lrange $fields 1 end] time $showTimes {
    dict set shown $name [measure::bus_at $events $field [expr {$time + 250e-9}]]
}
set cdsLogic [measure::signed_field [dict get $shown cds] 12]
set countLogic [dict get $shown hdr_count]
set status [hdr::status [dict get $shown status]]
if {![dict get $status cal_done] || [dict get $status busy]} {
    fail "the logic ends with cal_done [dict get $status cal_done] and busy [dict get $status busy]"
}

# The first row after calibration starts with a conversion from VRST, and the
# trim stays from then on
set doneTime ""
foreach record $records {
    if {[dict get $record rd_sel] == 1} {
        set doneTime [dict get $record start]
        break
    }
}
if {$doneTime eq ""} {
    fail "no conversion from VRST after the search"
}
set trim [measure::bus_at $events [measure::bus_names trim 8] $doneTime]

# A fine search that ends at either end of its window may have missed the best trim
if {$search eq "fine" && $trim in $windowEnds} {
    fail "the fine search ended at trim $trim, an end of its window [join $windowEnds { to }] around trim_in $trimModel"
}

# Span at the found trim, per real diffusion step before each ramp
lassign [measure::reference_pair $records $trim] high low
set codeHigh [dict get $high code]
set codeLow [dict get $low code]
set fdHigh [measure::value_at [dict get $analog fd_ref] [dict get $high start]]
set fdLow [measure::value_at [dict get $analog fd_ref] [dict get $low start]]
set span [measure::codes_per_step $codeHigh $codeLow $fdHigh $fdLow 256]

# Every reference pair of the search, with FD before each ramp
foreach first [lrange $records 0 end-1] second [lrange $records 1 end] {
    if {[dict get $first rd_sel] == 2 && [dict get $second rd_sel] == 4} {
        set gap [expr {1000 * ([measure::value_at [dict get $analog fd_ref] [dict get $first start]]
                              - [measure::value_at [dict get $analog fd_ref] [dict get $second start]])}]
        puts [format "pair at trim %3d: VREFH %3d, VREFL %3d, codes %3d, FD gap %.2f mV" \
            [dict get $first trim] [dict get $first code] [dict get $second code] \
            [expr {[dict get $second code] - [dict get $first code]}] $gap]
    }
}

puts "span_codes = [format %.2f $span]"
puts "$search search on transistors"
puts "trim_model = $trimModel"
if {$search eq "fine"} {
    puts "trim_in = $trimModel"
    puts "fine_window_low = [lindex $windowEnds 0]"
    puts "fine_window_high = [lindex $windowEnds 1]"
}
puts "span_raw_codes = [expr {$codeLow - $codeHigh}]"
puts "trim_final = $trim"
puts "code_vrefh = $codeHigh"
puts "code_vrefl = $codeLow"
puts "fd_vrefh_v = [format %.5f $fdHigh]"
puts "fd_vrefl_v = [format %.5f $fdLow]"
puts "fd_gap_mv = [format %.2f [expr {1000 * ($fdHigh - $fdLow)}]]"

# HDR rows: each threshold hold of the ramp (t0 follows it within 16 clocks, where
# a step of the G scan or the held signal ramp has none), the exposure from t0
# (rstb_img rising) to txb_img rising, and the conversions after it (S, R_dim and
# R_rel in every row)
set imageOpens [measure::changes_to [dict get $events rstb_img] 1]
set holdTimes {}
foreach time [measure::changes_to [dict get $events ramp_hold] 1] {
    if {$time <= $resetRelease} {
        continue
    }
    foreach open $imageOpens {
        if {$open > $time && $open <= $time + 16 * $clock} {
            lappend holdTimes $time
            break
        }
    }
}
if {[llength $holdTimes] != [llength $hdrRows]} {
    fail "[llength $holdTimes] threshold holds of the ramp for [llength $hdrRows] HDR rows"
}

# Image conversion: the two conversions from VRST before the first hold (the G
# measurement's conversions come from VREFL)
set firstHold [expr {[llength $holdTimes] ? [lindex $holdTimes 0] : $stopTime}]
set image [lmap record $records {expr {[dict get $record start] >= $doneTime && [dict get $record end] < $firstHold
    && [dict get $record rd_sel] == 1 ? $record : [continue]}}]
if {$lnRequest ne ""} {
    if {[llength $image] != 2} {
        fail "[llength $image] conversions after calibration, not the 2 of one image conversion"
    }
    lassign $image reset signal
    if {[dict get $signal code] >= 880 || [dict get $reset code] >= 880} {
        fail "the image conversion overflowed"
    }
    set fdReset [measure::value_at [dict get $analog fd] [dict get $reset start]]
    set fdSignal [measure::value_at [dict get $analog fd] [dict get $signal start]]
    set cdsRaw [expr {[dict get $signal code] - [dict get $reset code]}]

    # The model converts the FD levels that the transistors held before each ramp,
    # at its own calibrated trim
    if {[catch {model::convert $modelImage $params $dir [list [list $fdReset $fdSignal]]} modelCodes]} {
        fail "model: $modelCodes"
    }
    lassign [lindex $modelCodes 0] modelReset modelSignal cdsModel modelOverflow
    if {$modelOverflow} {
        fail "the model's conversion of the measured FD levels overflowed"
    }

    # FD across the transfer pulse
    set transfer [lindex [lmap time [measure::changes_to [dict get $events txb_img] 0] {expr {$time > [dict get $reset end] ? $time : [continue]}}] 0]
    if {$transfer eq ""} {
        fail "no transfer pulse after the reset conversion"
    }
    set transferEnd [lindex [lmap time [measure::changes_to [dict get $events txb_img] 1] {expr {$time > $transfer ? $time : [continue]}}] 0]
    set fdBeforeTransfer [measure::value_at [dict get $analog fd] [expr {$transfer - 20e-9}]]
    set fdAfterTransfer [measure::value_at [dict get $analog fd] [expr {$transferEnd + 500e-9}]]

    # Analog power: VDDA with the bias current, over the image conversion
    set supply [measure::average [dict get $analog idda] [expr {[dict get $reset start] - 2e-6}] [dict get $signal end]]
    set power [expr {-$supply * $vdd * 1e6}]

    # A dark conversion has no step to scale by, so it gives the raw codes alone
    if {$mode ne "dark"} {
        set cds [measure::codes_per_step [dict get $reset code] [dict get $signal code] $fdReset $fdSignal 200]
        set modelError [measure::model_error_pct $cdsModel $cdsRaw]
        puts "cds_code = [format %.2f $cds]"
        puts "model_error_pct = [format %.3f [expr {abs($modelError)}]]"
        puts "model_error_signed_pct = [format %.3f $modelError]"
    }
    puts "cds_raw_codes = $cdsRaw"
    puts "cds_model_codes = $cdsModel"
    puts "code_reset_model = $modelReset"
    puts "code_signal_model = $modelSignal"
    puts "fd_step_mv = [format %.2f [expr {1000 * ($fdReset - $fdSignal)}]]"
    puts "fd_before_transfer_v = [format %.5f $fdBeforeTransfer]"
    puts "fd_after_transfer_v = [format %.5f $fdAfterTransfer]"
    puts "code_reset = [dict get $reset code]"
    puts "code_signal = [dict get $signal code]"
    puts "power_uw = [format %.1f $power]"
}

# FD droop over each reference ramp at the found trim, against the ramp's own fall.
# The image pixel is parked during calibration, so it shows a parked row's droop.
foreach name {vrefh vrefl} record [list $high $low] {
    set start [dict get $record start]
    set end [dict get $record end]
    puts "droop_${name}_mv = [format %.2f [expr {1000 * ([measure::value_at [dict get $analog fd_ref] $start] - [measure::value_at [dict get $analog fd_ref] $end])}]]"
    puts "droop_parked_${name}_mv = [format %.2f [expr {1000 * ([measure::value_at [dict get $analog fd] $start] - [measure::value_at [dict get $analog fd] $end])}]]"
    puts "ramp_fall_${name}_mv = [format %.1f [expr {1000 * ([measure::value_at [dict get $analog rampx] $start] - [measure::value_at [dict get $analog rampx] $end])}]]"
}
puts "first_row_us = [format %.1f [expr {$doneTime * 1e6}]]"
puts "conversions = [llength $records]"

# HDR rows
if {[llength $hdrRows] > 0} {
    if {[catch {model::hdr_constants $modelImage $params $dir} constants]} {
        fail "model: $constants"
    }
    puts "hdr_g_model = [dict get $gModel g]"
    puts "hdr_g_low_model = [dict get $gModel g_low]"
    puts "hdr_g_droop_model = [dict get $gModel g_droop]"
    puts "hdr_g_edge_model = [dict get $gModel g_edge]"
    puts "hdr_latency_model = [dict get $constants latency]"
    puts "hdr_d20_model = [format %.3f [dict get $constants d_20]]"
    if {[catch {hdr::delay_table [file join $root benches hdr_delay.txt]} delayTable]} {
        fail $delayTable
    }
    set fitted [model::read_parameters $params]
    set mergedCapacitance [dict get $fitted merged_capacitance]
    set codesPerVolt [expr {($codeLow - $codeHigh) / ($fdHigh - $fdLow)}]
    puts "hdr_delay_a = [dict get $delayTable a]"
    puts "hdr_delay_b = [dict get $delayTable b]"
    puts "hdr_merged_ff = [format %.2f [expr {$mergedCapacitance * 1e15}]]"
}
set lastEnd 0
set index 0
foreach holdTime $holdTimes row $hdrRows {
    incr index
    set prefix [expr {[llength $hdrRows] > 1 ? "hdr${index}_" : "hdr_"}]
    lassign $row requestTime currentFrom current
    set t0 [lindex [lmap time [measure::changes_to [dict get $events rstb_img] 1] {expr {$time > $holdTime ? $time : [continue]}}] 0]
    if {$t0 eq ""} {
        fail "no exposure after the hold at [format %.2f [expr {$holdTime * 1e6}]] us"
    }
    set exposureEnd [lindex [lmap time [measure::changes_to [dict get $events txb_img] 1] {expr {$time > $t0 ? $time : [continue]}}] 0]
    if {$exposureEnd eq ""} {
        fail "no end of the exposure that started at [format %.2f [expr {$t0 * 1e6}]] us"
    }
    if {$currentFrom >= $t0 || $currentFrom <= $lastEnd} {
        fail "the photocurrent of HDR row $index starts at [format %.1f [expr {$currentFrom * 1e6}]] us, outside\
            [format %.1f [expr {$lastEnd * 1e6}]] to [format %.1f [expr {$t0 * 1e6}]] us"
    }
    set exposure [expr {round(($exposureEnd - $t0) / $clock)}]
    if {$exposure != $tint} {
        fail "HDR row $index exposed for $exposure clocks, not $tint"
    }

    # The held ramp's record, and the conversions before the next row's hold
    set nextHold [lindex [lmap time $holdTimes {expr {$time > $holdTime ? $time : [continue]}}] 0]
    if {$nextHold eq ""} {
        set nextHold $stopTime
    }
    set heldRecord ""
    set after {}
    foreach record $records {
        if {[dict get $record start] < $holdTime && [dict get $record end] > $holdTime} {
            set heldRecord $record
        } elseif {[dict get $record start] > $exposureEnd && [dict get $record end] < $nextHold} {
            lappend after $record
        }
    }
    if {$heldRecord eq "" || [llength $after] != 3} {
        fail "HDR row $index has [llength $after] conversions after its exposure, not S, R_dim and R_rel"
    }
    lassign $after signalRecord dimRecord releasedRecord

    # The status at the end gives the last row's flag. An earlier row's comes from
    # its signal ramp, which a pixel that has not released trips before the hold
    # at N_TH + 64, since G is under 64.
    set signalOverflow [expr {[dict get $signalRecord code] >= 880}]
    if {$index == [llength $hdrRows]} {
        if {[dict get $status early]} {
            fail "the last HDR row's pixel was early"
        }
        set flag [expr {[dict get $status released] ? "released" : "dim"}]
        if {$flag eq "dim" && $signalOverflow} {
            fail "the logic's status has the last row dim, but its signal ramp did not trip"
        }
    } else {
        set flag [expr {$signalOverflow ? "released" : "dim"}]
        if {$flag eq "released"} {
            fail "HDR row $index released, but only the last row's time count is read"
        }
    }
    set resetRecord [expr {$flag eq "released" ? $releasedRecord : $dimRecord}]
    set codeReset [dict get $resetRecord code]
    set codeSignal [expr {$flag eq "dim" ? [dict get $signalRecord code] : ""}]
    set count [expr {$flag eq "released" ? $countLogic : ""}]
    set lastEnd [dict get $releasedRecord end]

    # The last row's R and S as the logic shows them
    if {$index == [llength $hdrRows]} {
        if {[dict get $shown hdr_reset] != $codeReset || [dict get $shown hdr_signal] != [dict get $signalRecord code]} {
            fail "the logic shows R [dict get $shown hdr_reset] and S [dict get $shown hdr_signal],\
                the conversions $codeReset and [dict get $signalRecord code]"
        }
    }

    # The light as a host reconstructs it: the logic's own G and the one delay table
    set g [dict get $status g]
    set delay [expr {$flag eq "released" ? [hdr::table_delay $delayTable $count] : ""}]
    set light [hdr::light $flag $count $codeReset $codeSignal $g $delay $tint]

    # The model's row at the same photocurrent, from the levels that the
    # transistors held: the merged node at t0 and FD before the reset conversion.
    # The reset switch's kick comes just after t0, when a bright node already
    # falls fast, so the merged node's start is its level at t0 plus the model's
    # own merged kick.
    set fdMerged [expr {[measure::value_at [dict get $analog fd] $t0] + [dict get $fitted merged_kick]}]
    set fdReset [measure::value_at [dict get $analog fd] [dict get $resetRecord start]]
    if {[catch {model::hdr_row $modelImage $params $dir $current $tint $fdMerged $fdReset $delayTable} modelRow]} {
        fail "model: $modelRow"
    }
    set error [measure::model_error_pct [dict get $modelRow E] $light]

    # Against the light itself, I T_INT / C in codes, with C the merged node that
    # the model's hdr block run gives at this corner and the codes per volt of
    # the reference pair at the found trim
    set truth [expr {$current * $tint * $clock / $mergedCapacitance * $codesPerVolt}]
    set truthError [expr {100.0 * ($light / $truth - 1.0)}]

    # Held ramp and analog power over the row
    set rampHeld [measure::value_at [dict get $analog rampx] [expr {$t0 + 100e-9}]]
    set rampMove [expr {1000 * ([measure::value_at [dict get $analog rampx] [expr {$exposureEnd - 100e-9}]] - $rampHeld)}]
    set power [expr {-[measure::average [dict get $analog idda] [expr {[dict get $heldRecord start] - 2e-6}] $lastEnd] * $vdd * 1e6}]

    puts "${prefix}flag = $flag"
    puts "${prefix}released = [expr {$flag eq "released"}]"
    if {$flag eq "released"} {
        set compRise [lindex [lmap time [measure::changes_to [dict get $events d_comp] 1] {expr {$time > $t0 ? $time : [continue]}}] 0]
        if {$compRise eq ""} {
            fail "HDR row $index released, but comp did not rise after t0"
        }
        puts "${prefix}n = $count"
        puts "${prefix}comp_rise_ns = [format %.2f [expr {1e9 * ($compRise - $t0)}]]"
        puts "${prefix}d = [format %.3f $delay]"
    }
    puts "${prefix}code_signal = [dict get $signalRecord code]"
    puts "${prefix}code_reset = $codeReset"
    puts "${prefix}code_reset_dim = [dict get $dimRecord code]"
    puts "${prefix}code_reset_released = [dict get $releasedRecord code]"
    puts "${prefix}g = $g"
    puts "${prefix}light_codes = [format %.2f $light]"
    puts "${prefix}light_model_codes = [format %.2f [dict get $modelRow E]]"
    puts "${prefix}model_flag = [dict get $modelRow flag]"
    puts "${prefix}model_n = [dict get $modelRow n]"
    puts "${prefix}model_release_ns = [format %.2f [dict get $modelRow release_ns]]"
    puts "${prefix}model_code_reset = [dict get $modelRow R]"
    puts "${prefix}expected_codes = [format %.2f [dict get $modelRow expected]]"
    puts "${prefix}truth_codes = [format %.2f $truth]"
    puts "${prefix}truth_error_pct = [format %.3f [expr {abs($truthError)}]]"
    puts "${prefix}truth_error_signed_pct = [format %.3f $truthError]"
    puts "${prefix}error_pct = [format %.3f [expr {abs($error)}]]"
    puts "${prefix}error_signed_pct = [format %.3f $error]"
    puts "${prefix}photocurrent_na = [format %.3f [expr {$current * 1e9}]]"
    puts "${prefix}fd_merged_v = [format %.5f $fdMerged]"
    puts "${prefix}fd_reset_v = [format %.5f $fdReset]"
    puts "${prefix}ramp_held_v = [format %.5f $rampHeld]"
    puts "${prefix}ramp_move_mv = [format %.3f $rampMove]"
    puts "${prefix}power_uw = [format %.1f $power]"
    puts "${prefix}t0_us = [format %.2f [expr {$t0 * 1e6}]]"
}
if {$gAuto eq "high"} {
    puts "g_in = $gIn"
    puts "g_logic = [dict get $status g]"
    puts "g_low = [measure::signed_field [dict get $shown g_low] 12]"
    puts "g_droop = [measure::signed_field [dict get $shown g_droop] 12]"
    puts "g_edge = [dict get $status g_edge]"
}
puts "cds_logic = $cdsLogic"
puts "timepoints = $run(timepoints)"
puts "iterations = $run(iterations)"
puts "cpu_s = $run(cpu)"
lassign [model::print_runs $modelRuns "model block run"] modelCpu
puts "model_cpu_s = [format %.1f $modelCpu]"
