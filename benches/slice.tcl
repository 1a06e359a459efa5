# Whole slice on transistors: the model's search gives trim_in, the fine search
# runs on transistors, then an image conversion of a 200 mV photo step with
# digital CDS. `tclsh benches/slice.tcl whole` runs the whole search on
# transistors instead (make fullcal).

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

# The fine search ends near 213 us and the whole search near 410 us, and the
# image conversion's signal ramp then ends by 246 us or 440 us (slow)
set search fine
set stopTime 275e-6
if {[lindex $argv 0] eq "whole"} {
    set search whole
    set stopTime 460e-6
}

# A window of the slice alone, for timing: tclsh benches/slice.tcl window SECONDS
set window ""
if {[lindex $argv 0] eq "window"} {
    set window [lindex $argv 1]
    if {![string is double -strict $window] || $window <= 0} {
        fail "window needs a time in seconds"
    }
    set stopTime $window
}
# the logic's own CDS is shown for the last microsecond
set showCds 1e-6

# The model, fitted from block runs at this corner, makes the whole search
if {$window eq ""} {
    if {[catch {
        lassign [model::prepare $dir $vddd] modelRuns params
        set modelImage [model::compile $dir]
        lassign [model::search $modelImage $params] trimModel
    } message]} {
        fail "model: $message"
    }
} else {
    set trimModel 0
}

# Fine-search window around trim_in, as the logic computes it
set windowEnds [measure::fine_window $trimModel [measure::fine_bits [file join $root rtl atrip_ctrl.sv]]]
set trimLoad [expr {$search eq "fine" && $window eq "" ? "high" : "low"}]
set trimBits [lmap bit {7 6 5 4 3 2 1 0} {expr {($trimModel >> $bit) & 1 ? "high" : "low"}}]

# d_cosim vectors, most significant bit first (rtl/atrip_cosim.sv)
set logicIn {d_clk d_rst_n d_comp d_conv d_trim_load d_early_stop d_show_code
    d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0}
set logicOut [concat [lreverse [measure::bus_names trim 8]] \
    {ramp_rstb rstb_img txb_img rstb_ref rstb_rows} [lreverse [measure::bus_names rd_sel 4]] \
    {cal_done busy ovf} [lreverse [measure::bus_names code 11]]]
set recorded $logicOut

set deck [string map [list \
    @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
    @VDD@ $vdd @VDDD@ $vddd @RELEASE@ $resetRelease @STOP@ $stopTime \
    @UP0@ $supplyStart @UP1@ [expr {$supplyStart + $supplyRamp}] \
    @PHOTO_START@ $photoStart @PHOTO_END@ [expr {$photoStart + $photoWidth}] @PHOTO@ $photoCurrent \
    @PDC@ $pdCapacitance @LOGIC_IN@ [join $logicIn] @LOGIC_OUT@ [join $logicOut] \
    @LOGIC_IN_BUT_CONV@ [join [lsearch -all -inline -not $logicIn d_conv]] \
    @RECORDED@ [join $recorded] @SHOW_END@ [expr {$stopTime - $showCds}] \
    @TRIM_LOAD@ $trimLoad @TRIM_IN@ [join $trimBits]] {* atrip slice at one corner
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

* photodiodes: 50 fF each, the image pixel's with a photo charge
cpd pd 0 @PDC@
iph pd 0 pwl(0 0 @PHOTO_START@ 0 {@PHOTO_START@ + 10n} @PHOTO@ @PHOTO_END@ @PHOTO@ {@PHOTO_END@ + 10n} 0)
cpdref pd_ref 0 @PDC@

* logic inputs with real edges; the result field shows each code, then the CDS at the end.
* The clock is a sine: unlike a pulse it sets no breakpoints, so the step limit of
* the transient, not the clock's edges, sets the number of timepoints.
vclk clk_s 0 sin({@VDDD@ / 2} {@VDDD@ / 2} 20meg 0 0 -90)
rclk clk_s clk 1k
vrstn rstn_s 0 pwl(0 0 @RELEASE@ 0 {@RELEASE@ + 2n} @VDDD@)
rrstn rstn_s rst_n 1k
vshow show_s 0 pwl(0 @VDDD@ @SHOW_END@ @VDDD@ {@SHOW_END@ + 2n} 0)
rshow show_s show_code 1k
vlow low 0 0
vhigh high 0 @VDDD@

aadc [clk rst_n compx @TRIM_LOAD@ high show_code @TRIM_IN@]
+ [@LOGIC_IN_BUT_CONV@] bridge_in

* the system asks for one image conversion when calibration ends: a 1 us pulse
adone cal_done cal_done_late request_delay
.model request_delay d_buffer(rise_delay=1u fall_delay=1u)
alate cal_done_late cal_done_early request_invert
.model request_invert d_inverter(rise_delay=1n fall_delay=1n)
arequest [cal_done cal_done_early] d_conv request_and
.model request_and d_and(rise_delay=1n fall_delay=1n)
.model bridge_in adc_bridge(in_low={@VDDD@ / 2} in_high={@VDDD@ / 2} rise_delay=10p fall_delay=10p)

alogic [@LOGIC_IN@]
+ [@LOGIC_OUT@] logic
.model logic d_cosim(simulation="./atrip_cosim.so" delay=200p)

adac [trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ramp_rstb rstb_img txb_img rstb_ref rstb_rows rd_sel0 rd_sel1 rd_sel2 rd_sel3]
+ [t0 t1 t2 t3 t4 t5 t6 t7 a_ramp_rstb a_rstb_img a_txb_img a_rstb_ref a_rstb_rows a_sel0 a_sel1 a_sel2 a_sel3] bridge_out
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

# The search must have ended
set calDone [dict get $events cal_done]
set doneTimes [lmap time [measure::changes_to $calDone 1] {expr {$time > $resetRelease ? $time : [continue]}}]
if {[llength $doneTimes] != 1} {
    fail "cal_done rose [llength $doneTimes] times after rst_n"
}
set doneTime [lindex $doneTimes 0]
set trim [measure::bus_at $events [measure::bus_names trim 8] $doneTime]
set records [measure::conversions $events $resetRelease]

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

# Image conversion: the two conversions after calibration
set image {}
foreach record $records {
    if {[dict get $record start] > $doneTime} {
        lappend image $record
    }
}
if {[llength $image] != 2} {
    fail "[llength $image] conversions after calibration, not the 2 of one image conversion"
}
lassign $image reset signal

# The result field turns to the CDS for the last microsecond, so the signal code
# must have been latched before then
if {[dict get $signal end] + 200e-9 > $stopTime - $showCds} {
    fail "the signal conversion ended at [format %.2f [expr {[dict get $signal end] * 1e6}]] us, too close to the CDS display at [format %.2f [expr {($stopTime - $showCds) * 1e6}]] us"
}
if {[measure::level_at [dict get $events ovf] [expr {$stopTime - 100e-9}]] ne "0"} {
    fail "the image conversion overflowed"
}
set fdReset [measure::value_at [dict get $analog fd] [dict get $reset start]]
set fdSignal [measure::value_at [dict get $analog fd] [dict get $signal start]]
set cdsRaw [expr {[dict get $signal code] - [dict get $reset code]}]
set cds [measure::codes_per_step [dict get $reset code] [dict get $signal code] $fdReset $fdSignal 200]

# The model converts the FD levels that the transistors held before each ramp,
# at its own calibrated trim
if {[catch {model::convert $modelImage $params $dir [list [list $fdReset $fdSignal]]} modelCodes]} {
    fail "model: $modelCodes"
}
lassign [lindex $modelCodes 0] modelReset modelSignal cdsModel modelOverflow
if {$modelOverflow} {
    fail "the model's conversion of the measured FD levels overflowed"
}
set modelError [measure::model_error_pct $cdsModel $cdsRaw]

# FD across the transfer pulse
set transfer [measure::changes_to [dict get $events txb_img] 0]
set transfer [lindex [lmap time $transfer {expr {$time > [dict get $reset end] ? $time : [continue]}}] 0]
if {$transfer eq ""} {
    fail "no transfer pulse after the reset conversion"
}
set transferEnd [lindex [lmap time [measure::changes_to [dict get $events txb_img] 1] {expr {$time > $transfer ? $time : [continue]}}] 0]
set fdBeforeTransfer [measure::value_at [dict get $analog fd] [expr {$transfer - 20e-9}]]
set fdAfterTransfer [measure::value_at [dict get $analog fd] [expr {$transferEnd + 500e-9}]]

# Analog power: VDDA with the bias current, over the image conversion
set window [list [expr {[dict get $reset start] - 2e-6}] [dict get $signal end]]
set supply [measure::average [dict get $analog idda] {*}$window]
set power [expr {-$supply * $vdd * 1e6}]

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

# FD droop over each reference ramp at the found trim, against the ramp's own fall.
# The image pixel is parked during calibration, so it shows a parked row's droop.
set droop {}
foreach {name record} [list vrefh $high vrefl $low] {
    set start [dict get $record start]
    set end [dict get $record end]
    dict set droop $name [list \
        [expr {1000 * ([measure::value_at [dict get $analog fd_ref] $start] - [measure::value_at [dict get $analog fd_ref] $end])}] \
        [expr {1000 * ([measure::value_at [dict get $analog fd] $start] - [measure::value_at [dict get $analog fd] $end])}] \
        [expr {1000 * ([measure::value_at [dict get $analog rampx] $start] - [measure::value_at [dict get $analog rampx] $end])}]]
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
puts "cds_code = [format %.2f $cds]"
puts "cds_raw_codes = $cdsRaw"
set cdsLogic [measure::bus_at $events [measure::bus_names code 11] [expr {$stopTime - 100e-9}]]
if {$cdsLogic >= 1024} {
    incr cdsLogic -2048
}
puts "cds_logic = $cdsLogic"
puts "cds_model_codes = $cdsModel"
puts "code_reset_model = $modelReset"
puts "code_signal_model = $modelSignal"
puts "model_error_pct = [format %.3f [expr {abs($modelError)}]]"
puts "model_error_signed_pct = [format %.3f $modelError]"
puts "fd_step_mv = [format %.2f [expr {1000 * ($fdReset - $fdSignal)}]]"
puts "fd_before_transfer_v = [format %.5f $fdBeforeTransfer]"
puts "fd_after_transfer_v = [format %.5f $fdAfterTransfer]"
puts "code_reset = [dict get $reset code]"
puts "code_signal = [dict get $signal code]"
puts "power_uw = [format %.1f $power]"
foreach name {vrefh vrefl} {
    lassign [dict get $droop $name] referenceMv parkedMv fallMv
    puts "droop_${name}_mv = [format %.2f $referenceMv]"
    puts "droop_parked_${name}_mv = [format %.2f $parkedMv]"
    puts "ramp_fall_${name}_mv = [format %.1f $fallMv]"
}
puts "cal_done_us = [format %.1f [expr {$doneTime * 1e6}]]"
puts "conversions = [llength $records]"
puts "timepoints = $run(timepoints)"
puts "iterations = $run(iterations)"
puts "cpu_s = $run(cpu)"
lassign [model::print_runs $modelRuns "model block run"] modelCpu
puts "model_cpu_s = [format %.1f $modelCpu]"
