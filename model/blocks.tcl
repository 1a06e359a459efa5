# Block runs for the model: ramp at several trims, DAC current per bit, trip and reset levels

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Ramp deck. The long ramp, at a trim held since power-up, sets the slope,
    # its shape and the buffer's offset. The DAC's output takes several
    # microseconds to settle after a trim step, so the short ramps at other
    # trims are only compared with the fit.
    variable longTrim 224
    variable shortTrims {192 160}
    variable settle 24e-6
    variable longRamp 40e-6
    variable shortRamp 4.5e-6
    variable rampReset 3e-6

    # DAC deck: every bit off in turn from 255
    variable dacTrims {255 254 253 251 247 239 223 191 127}

    # trip deck: three levels at two slopes (V/s)
    variable tripRuns {{2.3 20e3} {2.0 20e3} {1.7 20e3} {2.3 40e3} {2.0 40e3} {1.7 40e3}}
    variable tripStart 3.5e-6
    variable vstart 2.45
}

# PWL of a logic level through a list of {time level} states with 2 ns edges
proc blocks::pwl {states} {
    set points {}
    set last ""
    foreach {time level} $states {
        if {$last eq ""} {
            lappend points 0 $level
        } elseif {$level != $last} {
            lappend points [format %.9g $time] $last [format %.9g [expr {$time + 2e-9}]] $level
        }
        set last $level
    }
    return "pwl([join $points])"
}

# One PWL source per trim bit, through 1k into a kit buffer, from {time trim} states
proc blocks::trim_sources {states vddd} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set levels {}
        foreach {time trim} $states {
            lappend levels $time [expr {($trim >> $bit) & 1 ? $vddd : 0}]
        }
        lappend lines "vt$bit ts$bit 0 [pwl $levels]"
        lappend lines "rt$bit ts$bit ti$bit 1k"
        lappend lines "xbt$bit b$bit ti$bit vddd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# With ramped set, the supplies and bench levels come up from zero over 10 us,
# so that the transient starts from a plain operating point
proc blocks::header {name {ramped 0}} {
    variable root
    global env
    set deck "* atrip model block: $name
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/ramp_gen.spice
.include $root/benches/column_load.spice
.param vddd=$env(SIGNOFF_VDDD)
"
    if {$ramped} {
        append deck "
* supplies and bias, from zero
vdda vdda_s 0 pwl(0 0 1u 0 11u {vdd})
rdda vdda_s vdda 0.5
vrow vrow_s 0 pwl(0 0 1u 0 11u {vdd})
rrow vrow_s vdda_row 0.5
vddd vddd_s 0 pwl(0 0 1u 0 11u {vddd})
rddd vddd_s vddd 0.5
ibias vdda ibias pwl(0 0 1u 0 11u 10u)
ribias vdda ibias 100meg
vstart vstart_s 0 pwl(0 0 1u 0 11u 2.45)
rstart vstart_s vstart 100"
    } else {
        append deck "
* supplies and bias
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vrow vdda_row 0 {vdd}
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5
ibias vdda ibias 10u
vstart vstart_s 0 2.45
rstart vstart_s vstart 100"
    }
    return $deck
}

# Release and reset times of the ramp deck, as {release reset trim} triples
proc blocks::ramp_schedule {} {
    variable longTrim
    variable shortTrims
    variable settle
    variable longRamp
    variable shortRamp
    variable rampReset
    set schedule [list [list $settle [expr {$settle + $longRamp}] $longTrim]]
    set time [expr {$settle + $longRamp}]
    foreach trim $shortTrims {
        set release [expr {$time + $rampReset}]
        set time [expr {$release + $shortRamp}]
        lappend schedule [list $release $time $trim]
    }
    return $schedule
}

proc blocks::ramp_deck {vddd} {
    set schedule [ramp_schedule]
    set trims {}
    set release {0 0}
    foreach segment $schedule {
        lassign $segment on off trim
        # trim changes while the ramp is held, 200 ns after the reset
        if {$trims eq ""} {
            lappend trims 0 $trim
        } else {
            lappend trims [expr {$previousOff + 200e-9}] $trim
        }
        lappend release $on $vddd $off 0
        set previousOff $off
    }
    set stop [expr {[lindex $schedule end 1] + 0.5e-6}]
    return "[header {buffered ramp at several trims} 1]

[trim_sources $trims $vddd]

* ramp reset through a kit buffer and the slice's level shifter
vrr rr_s 0 [pwl $release]
rrr rr_s rr_in 1k
xbrr rr_d rr_in vddd 0 sg13g2_buf_1
xlrr rr_d rstb rstbb 0 vdda vddd 0 level_shifter

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 rstb 0 vdda ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* ramp line, the other 127 columns, the read column and its parked rows
xload ramp rampx col line 0 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload compx comp vddd 0 sg13g2_buf_1

* A shunt of 1e15 Ohm on every node takes the solver through the buffer's
* wake-up during power-up, as in the slice bench
.option rshunt=1e15

.control
save v(xramp.rampc) v(rampx)
tran 5n [format %.9g $stop] 0 50n
rusage everything
wrdata ramp.txt v(xramp.rampc) v(rampx)
.endc
.end
"
}

# Operating points, one for every state: the DAC's output settles over
# several microseconds after a large step, which a transient would have to wait out
proc blocks::dac_deck {vddd} {
    variable dacTrims
    set sources {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend sources "vt$bit ts$bit 0 dc $vddd" "rt$bit ts$bit ti$bit 1k" "xbt$bit b$bit ti$bit vddd 0 sg13g2_buf_1"
    }
    set control {}
    foreach trim $dacTrims {
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend control "alter vt$bit dc = [expr {($trim >> $bit) & 1 ? $vddd : 0}]"
        }
        lappend control "op" "let dac_$trim = i(vhold)" "print dac_$trim"
    }
    return "[header {DAC current per bit into the ramp core}]

[join $sources \n]

* the core's input mirror is the DAC's load; its switch is closed as between ramps
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
rbuf ibuf 0 100k
chand vhand 0 20f
xdac b0 b1 b2 b3 b4 b5 b6 b7 iout idac 0 dac_array
vhold iin iout 0
xcore iin rampc 0 0 vdda vstart icas vdda 0 ramp_core
xcol vstart col line comp vbn vbnc vcas vbp vdda vddd 0 column

* A shunt of 1e12 Ohm on every node (a few pA against the 67 nA unit) keeps the
* first Newton steps of each operating point off a singular matrix at VBN.
.option rshunt=1e12

.control
[join $control \n]
rusage everything
.endc
.end
"
}

proc blocks::trip_stop {level slope} {
    variable tripStart
    variable vstart
    return [expr {$tripStart + ($vstart - $level + 0.08) / $slope}]
}

# The read pixel is reset through RD to the level, the other rows are held in
# reset with RD back at VSS, and a PWL ramp runs through the ramp line
proc blocks::trip_deck {level slope vddd} {
    variable tripStart
    variable vstart
    set stop [trip_stop $level $slope]
    set end [expr {$vstart - $slope * ($stop - $tripStart)}]
    set map [list @T@ $tripStart @STOP@ [format %.9g $stop] @END@ [format %.6g $end] @VFD@ $level \
        @VDDD@ $vddd @BEFORE@ [format %.9g [expr {$tripStart - 10e-9}]]]
    return "[header "trip at FD $level V, ramp [expr {$slope / 1e3}] mV/us"]

[string map $map {* reset levels
vrst vrst_s 0 @VFD@
rrst vrst_s vrst 1k
vrefh vrefh_s 0 2.3
rrefh vrefh_s vrefh 1k
vrefl vrefl_s 0 2.044
rrefl vrefl_s vrefl 1k
rdac idac 0 300k
rcas icas 0 600k
rbuf ibuf 0 120k
chand vhand 0 20f
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias

* park every row, reset the read pixel to the level, then hold the other rows
* in reset with RD back at VSS through the ramp
vsel0 sel0_s 0 pwl(0 @VDDD@ 0.1u @VDDD@ 0.102u 0 1.65u 0 1.652u @VDDD@ 2.7u @VDDD@ 2.702u 0)
vsel3 sel3_s 0 pwl(0 0 0.15u 0 0.152u @VDDD@ 1.6u @VDDD@ 1.602u 0 2.75u 0 2.752u @VDDD@)
vrsti rsti_s 0 pwl(0 0 2.5u 0 2.502u @VDDD@)
vrstp rstp_s 0 pwl(0 0 1.5u 0 1.502u @VDDD@ 3.25u @VDDD@ 3.252u 0)
rsel0 sel0_s sel0_in 1k
rsel3 sel3_s sel3_in 1k
rrsti rsti_s rsti_in 1k
rrstp rstp_s rstp_in 1k
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrsti rsti_d rsti_in vddd 0 sg13g2_buf_1
xbrstp rstp_d rstp_in vddd 0 sg13g2_buf_1
xbtx tx_d vddd vddd 0 sg13g2_buf_1
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrsti rsti_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xlrstp rstp_d rstb_park rstb_parkb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xmux sel0 0 0 sel3 rd vrst vrefh vrefl vdda 0 rd_mux

* read pixel and its column
xpix rd rstb_img txb pd fd col line vdda 0 pixel
cpd pd 0 50f
xcol ramp_col col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload comp_x comp vddd 0 sg13g2_buf_1

* ramp line, the other 127 columns and the other 126 rows, parked
xload ramp0 ramp_col col line rd rstb_park colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
vramp ramp_s 0 pwl(0 2.45 @T@ 2.45 @STOP@ @END@)
rramp ramp_s ramp0 200

.control
save v(fd) v(ramp_col) v(comp)
tran 50n @STOP@
meas tran fd_before_v find v(fd) at=@BEFORE@
meas tran t_trip when v(comp)={@VDDD@ / 2} fall=1 td=@T@
meas tran ramp_trip_v find v(ramp_col) when v(comp)={@VDDD@ / 2} fall=1 td=@T@
rusage everything
.endc
.end
}]"
}

# Runs a deck with ngspice in a folder; any error or missing figure voids it.
# Returns the run's text, CPU seconds and timepoints.
proc blocks::run_deck {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        error "blocks: ngspice failed on $name, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|could not find|failed} $line]} {
            error "blocks: $name: $line"
        }
    }
    set run [dict create text $text]
    foreach {key pattern} {cpu {Total analysis time \(seconds\) = (\S+)} timepoints {Transient timepoints = (\S+)}} {
        if {![regexp $pattern $text -> value]} {
            error "blocks: no CPU figures in $log"
        }
        dict set run $key $value
    }
    return $run
}

# All block runs of one corner into a folder. Writes dac.txt (trim and current),
# trip.txt (one line a run: level, slope, FD before the ramp, ramp at the trip)
# and runs.txt (CPU seconds and timepoints of each deck), beside ramp.txt.
proc blocks::run_all {folder vddd} {
    variable tripRuns
    variable dacTrims
    file mkdir $folder
    set runs {}

    set run [run_deck $folder ramp [ramp_deck $vddd]]
    lappend runs ramp [dict get $run cpu] [dict get $run timepoints]
    set run [run_deck $folder dac [dac_deck $vddd]]
    lappend runs dac [dict get $run cpu] [dict get $run timepoints]
    set channel [open [file join $folder dac.txt] w]
    foreach trim $dacTrims {
        if {![regexp -line "^dac_$trim\\s*=\\s*(\\S+)" [dict get $run text] -> value] || ![string is double -strict $value]} {
            error "blocks: no current at trim $trim in the DAC deck"
        }
        puts $channel "$trim $value"
    }
    close $channel

    set trips {}
    foreach pair $tripRuns {
        lassign $pair level slope
        set name trip_[string map {. p} $level]_[expr {int($slope / 1e3)}]
        set run [run_deck $folder $name [trip_deck $level $slope $vddd]]
        set text [dict get $run text]
        foreach figure {fd_before_v ramp_trip_v} {
            if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
                error "blocks: no $figure in $name"
            }
            set found($figure) $value
        }
        lappend trips [list $level $slope $found(fd_before_v) $found(ramp_trip_v)]
        lappend runs $name [dict get $run cpu] [dict get $run timepoints]
    }

    set channel [open [file join $folder trip.txt] w]
    foreach line $trips {
        puts $channel [join $line]
    }
    close $channel
    set channel [open [file join $folder runs.txt] w]
    foreach {name cpu points} $runs {
        puts $channel "$name $cpu $points"
    }
    close $channel
    return $runs
}

# HDR runs, only for benches that ask for them (blocks::run_hdr)
namespace eval blocks {
    variable clock 50e-9
    variable thresholdCount 650

    # hdr deck: columns side by side, each with its own pixel and a photocurrent
    # that releases it near 20, 80, 320, 1280 and 3200 clocks into the exposure
    # (95 fF over 0.5 V); the ramp falls at the calibrated 20 mV/us and holds
    variable hdrCurrents {47.5e-9 11.9e-9 2.97e-9 0.742e-9 0.297e-9}
    variable hdrRelease 3.5e-6
    variable hdrSlope 20e3
    variable hdrExposure 175e-6

    # hold deck: the ramp generator released at trim 192 from a settled DAC,
    # held at the threshold count and left held
    variable holdTrim 192
    variable holdRelease 24e-6
    variable holdAfter 12e-6
}

# Exposure start of the hdr deck: a few clocks after the hold, as in the logic's row
proc blocks::hdr_times {} {
    variable hdrRelease
    variable clock
    variable thresholdCount
    variable hdrExposure
    set hold [expr {$hdrRelease + $thresholdCount * $clock}]
    set start [expr {$hold + 4 * $clock}]
    return [dict create release $hdrRelease hold $hold start $start stop [expr {$start + $hdrExposure}]]
}

# Every read pixel and the parked rows are reset through RD, the merged nodes
# (FD with the photodiode, txb_img on) to VRST while the ramp falls to the
# threshold and holds, then the exposure starts with RD back at VSS and the
# other rows held. The columns share RD, the bias and the held ramp line.
proc blocks::hdr_deck {vddd} {
    variable hdrCurrents
    variable hdrSlope
    variable vstart
    set times [hdr_times]
    set start [dict get $times start]
    set held [expr {$vstart - $hdrSlope * ([dict get $times hold] - [dict get $times release])}]
    set map [list @REL@ [dict get $times release] @HOLD@ [format %.9g [dict get $times hold]] \
        @HELD@ [format %.6g $held] @VDDD@ $vddd @STOP@ [format %.9g [dict get $times stop]] \
        @T0@ [format %.9g $start] @T0B@ [format %.9g [expr {$start + 2e-9}]] \
        @SELOFF@ [format %.9g [expr {$start + 50e-9}]] @SELOFFB@ [format %.9g [expr {$start + 52e-9}]] \
        @SELON@ [format %.9g [expr {$start + 100e-9}]] @SELONB@ [format %.9g [expr {$start + 102e-9}]] \
        @ROWS@ [format %.9g [expr {$start + 600e-9}]] @ROWSB@ [format %.9g [expr {$start + 602e-9}]]]
    set columns {}
    set saved {v(ramp_col)}
    set index 0
    foreach current $hdrCurrents {
        incr index
        lappend saved v(fd$index) v(comp$index)
        append columns "
xpix$index rd rstb_img txb pd$index fd$index col$index line$index vdda 0 pixel
cpd$index pd$index 0 50f
iph$index pd$index 0 [format %.6g $current]
xcol$index ramp_col col$index line$index comp$index vbn vbnc vcas vbp vdda vddd 0 column
xcompload$index comp${index}_x comp$index vddd 0 sg13g2_buf_1"
        if {$index > 1} {
            append columns "
xpark$index rd rstb_park vdda pdp$index fdp$index col$index line$index vdda 0 pixel m=126
cpdp$index pdp$index 0 {126 * 50f}
ccol$index col$index 0 250f
cline$index line$index 0 250f"
        }
    }
    return "[header "HDR release of [llength $hdrCurrents] columns against a held ramp"]

[string map $map {* reset levels
vrst vrst_s 0 2.3
rrst vrst_s vrst 1k
vrefh vrefh_s 0 2.3
rrefh vrefh_s vrefh 1k
vrefl vrefl_s 0 2.044
rrefl vrefl_s vrefl 1k
rdac idac 0 300k
rcas icas 0 600k
rbuf ibuf 0 120k
chand vhand 0 20f
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias

* park every row at VSS, reset the merged nodes to VRST through the ramp's
* fall, then start the exposure and hold the other rows with RD at VSS
vsel0 sel0_s 0 pwl(0 @VDDD@ 0.1u @VDDD@ 0.102u 0 1.65u 0 1.652u @VDDD@ @SELOFF@ @VDDD@ @SELOFFB@ 0)
vsel3 sel3_s 0 pwl(0 0 0.15u 0 0.152u @VDDD@ 1.6u @VDDD@ 1.602u 0 @SELON@ 0 @SELONB@ @VDDD@)
vrsti rsti_s 0 pwl(0 0 @T0@ 0 @T0B@ @VDDD@)
vrstp rstp_s 0 pwl(0 0 1.5u 0 1.502u @VDDD@ @ROWS@ @VDDD@ @ROWSB@ 0)
rsel0 sel0_s sel0_in 1k
rsel3 sel3_s sel3_in 1k
rrsti rsti_s rsti_in 1k
rrstp rstp_s rstp_in 1k
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrsti rsti_d rsti_in vddd 0 sg13g2_buf_1
xbrstp rstp_d rstp_in vddd 0 sg13g2_buf_1
xbtx tx_d 0 vddd 0 sg13g2_buf_1
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrsti rsti_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xlrstp rstp_d rstb_park rstb_parkb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xmux sel0 0 0 sel3 rd vrst vrefh vrefl vdda 0 rd_mux

* ramp line, the other 127 columns and the first column's parked rows
xload ramp0 ramp_col col1 line1 rd rstb_park colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
vramp ramp_s 0 pwl(0 2.45 @REL@ 2.45 @HOLD@ @HELD@)
rramp ramp_s ramp0 200
}]
* read columns, each with its pixel and photocurrent$columns

* Steps up to 250 ns: the nodes fall in straight lines between the edges, and
* the step control resolves comp's edges. Against a 50 ns limit the releases
* moved by under 3 ns at slow, for 40 % of the CPU.
.control
save [join $saved]
tran 50n [dict get $map @STOP@] 0 250n
rusage everything
wrdata hdr.txt [join $saved]
.endc
.end
"
}

# The ramp generator at a settled trim, released, held at the threshold count
# through the hold switch's level shifter, and left held
proc blocks::hold_times {} {
    variable holdRelease
    variable holdAfter
    variable clock
    variable thresholdCount
    set hold [expr {$holdRelease + $thresholdCount * $clock}]
    return [dict create release $holdRelease hold $hold stop [expr {$hold + $holdAfter}]]
}

proc blocks::hold_deck {vddd} {
    variable holdTrim
    set times [hold_times]
    set stop [dict get $times stop]
    return "[header {ramp generator held at the threshold count} 1]

[trim_sources [list 0 $holdTrim] $vddd]

* ramp reset and hold, each through a kit buffer and the slice's level shifter
vrr rr_s 0 [pwl [list 0 0 [dict get $times release] $vddd]]
rrr rr_s rr_in 1k
xbrr rr_d rr_in vddd 0 sg13g2_buf_1
xlrr rr_d rstb rstbb 0 vdda vddd 0 level_shifter
vhd hd_s 0 [pwl [list 0 0 [dict get $times hold] $vddd]]
rhd hd_s hd_in 1k
xbhd hd_d hd_in vddd 0 sg13g2_buf_1
xlhd hd_d hold holdb 0 vdda vddd 0 level_shifter

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 rstb hold holdb ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* ramp line, the other 127 columns, the read column and its parked rows
xload ramp rampx col line 0 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload compx comp vddd 0 sg13g2_buf_1

.option rshunt=1e15

.control
save v(rampx)
tran 5n [format %.9g $stop] 0 50n
rusage everything
wrdata hold.txt v(rampx)
.endc
.end
"
}

# The HDR runs of one corner into a folder beside the others: hdr.txt and
# hold.txt. Returns the runs as run_all does.
proc blocks::run_hdr {folder vddd} {
    file mkdir $folder
    set runs {}
    foreach name {hold hdr} {
        set run [run_deck $folder $name [${name}_deck $vddd]]
        lappend runs $name [dict get $run cpu] [dict get $run timepoints]
    }
    set channel [open [file join $folder runs_hdr.txt] w]
    foreach {name cpu points} $runs {
        puts $channel "$name $cpu $points"
    }
    close $channel
    return $runs
}
