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

    # Decks without the ramp generator bring their supplies up from zero in
    # 2 us, and start their sequence once the bias has settled. The transient
    # operating point does not converge with the supplies at their full level.
    variable supplyRamp 2e-6
    variable powerUp 5e-6

    # trip deck: three levels at two slopes (V/s)
    variable tripRuns {{2.3 20e3} {2.0 20e3} {1.7 20e3} {2.3 40e3} {2.0 40e3} {1.7 40e3}}
    variable tripStart [expr {$powerUp + 3.5e-6}]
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

# Control line that sends an operating point that Newton cannot find straight
# to ngspice's transient operating point, with no source stepping and, unless
# asked for, no gmin stepping. The transient fallback that follows failed
# stepping leaves about 4 pS to ground on every floating node for the whole run,
# which drains a merged node by several mV over an exposure.
proc blocks::optran {{gmin 0}} {
    return "optran 1 [expr {$gmin ? 1 : 0}] 0 100n 10u 0"
}

# PWL of a logic line from {time level} states, level 0 or 1 and each time
# after the first taken from the end of power-up
proc blocks::logic {states vddd} {
    variable powerUp
    set points {}
    foreach {time level} $states {
        lappend points [expr {[llength $points] ? $powerUp + $time : 0}] [expr {$level ? $vddd : 0}]
    }
    return [pwl $points]
}

# A bench level that comes up with the supplies over a ramp time
proc blocks::level {value ramp} {
    return "pwl(0 0 1u 0 [format %.9g [expr {1e-6 + $ramp}]] $value)"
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

# With a ramp time, the supplies and bias come up from zero over it, so that
# the transient starts from a plain operating point
proc blocks::header {name {ramp 0}} {
    variable root
    global env
    set deck "* atrip model block: $name
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/ramp_gen.spice
.include $root/benches/column_load.spice
.param vddd=$env(SIGNOFF_VDDD)
"
    if {$ramp > 0} {
        append deck "
* supplies and bias, from zero
vdda vdda_s 0 [level {{vdd}} $ramp]
rdda vdda_s vdda 0.5
vrow vrow_s 0 [level {{vdd}} $ramp]
rrow vrow_s vdda_row 0.5
vddd vddd_s 0 [level {{vddd}} $ramp]
rddd vddd_s vddd 0.5
ibias vdda ibias [level 10u $ramp]
ribias vdda ibias 100meg
vstart vstart_s 0 [level 2.45 $ramp]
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
    return "[header {buffered ramp at several trims} 10e-6]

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
[optran]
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

* The operating points here converge through gmin stepping, and a transient one
* would have to wait out the DAC's settling. A failed stepping fails the run.
.control
[optran 1]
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
    variable supplyRamp
    set stop [trip_stop $level $slope]
    set end [expr {$vstart - $slope * ($stop - $tripStart)}]
    set ramp "pwl(0 0 1u 0 [format %.9g [expr {1e-6 + $supplyRamp}]] $vstart $tripStart $vstart [format %.9g $stop] [format %.6g $end])"
    set map [list @OPTRAN@ [optran] @T@ $tripStart @STOP@ [format %.9g $stop] @VDDD@ $vddd \
        @BEFORE@ [format %.9g [expr {$tripStart - 10e-9}]] @RAMP@ $ramp \
        @VRST@ [level $level $supplyRamp] @VREFH@ [level 2.3 $supplyRamp] @VREFL@ [level 2.044 $supplyRamp] \
        @SEL0@ [logic {0 1 0.1e-6 0 1.65e-6 1 2.7e-6 0} $vddd] @SEL3@ [logic {0 0 0.15e-6 1 1.6e-6 0 2.75e-6 1} $vddd] \
        @RSTI@ [logic {0 0 2.5e-6 1} $vddd] @RSTP@ [logic {0 0 1.5e-6 1 3.25e-6 0} $vddd]]
    return "[header "trip at FD $level V, ramp [expr {$slope / 1e3}] mV/us" $supplyRamp]

[string map $map {* reset levels
vrst vrst_s 0 @VRST@
rrst vrst_s vrst 1k
vrefh vrefh_s 0 @VREFH@
rrefh vrefh_s vrefh 1k
vrefl vrefl_s 0 @VREFL@
rrefl vrefl_s vrefl 1k
rdac idac 0 300k
rcas icas 0 600k
rbuf ibuf 0 120k
chand vhand 0 20f
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias

* park every row, reset the read pixel to the level, then hold the other rows
* in reset with RD back at VSS through the ramp
vsel0 sel0_s 0 @SEL0@
vsel3 sel3_s 0 @SEL3@
vrsti rsti_s 0 @RSTI@
vrstp rstp_s 0 @RSTP@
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
vramp ramp_s 0 @RAMP@
rramp ramp_s ramp0 200

.control
@OPTRAN@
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

# True when a log shows ngspice's transient operating point after failed gmin
# or source stepping
proc blocks::fallback {text} {
    set failed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {gmin stepping failed|source stepping failed} $line]} {
            set failed 1
        } elseif {$failed && [regexp -nocase {transient op started} $line]} {
            return 1
        }
    }
    return 0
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
    if {[fallback $text]} {
        error "blocks: $name reached its operating point through the transient fallback after failed stepping, see $log"
    }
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
    # that releases it near 20, 40, 80, 320, 1280 and 3200 clocks into the
    # exposure (93 fF over 0.51 V); the ramp falls at the calibrated 20 mV/us and
    # holds. The first three release a third of a clock apart near n = 20 at
    # typical, so that the short counts are fitted at three phases of the clock.
    variable hdrCurrents {53.4e-9 52.5e-9 51.6e-9 23.8e-9 11.9e-9 2.97e-9 0.742e-9 0.297e-9}
    variable holdSettle 8
    variable hdrRelease [expr {$powerUp + 3.5e-6}]
    variable hdrSlope 20e3
    variable hdrExposure 175e-6

    # hold deck: the ramp generator released at trim 192 from a settled DAC,
    # held at the threshold count and left held
    variable holdTrim 192
    variable holdRelease 24e-6
    variable holdAfter 12e-6
}

# Exposure start of the hdr deck: the logic's settling clocks after the hold
proc blocks::hdr_times {} {
    variable hdrRelease
    variable clock
    variable thresholdCount
    variable hdrExposure
    variable holdSettle
    set hold [expr {$hdrRelease + $thresholdCount * $clock}]
    set start [expr {$hold + $holdSettle * $clock}]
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
    variable powerUp
    variable supplyRamp
    set times [hdr_times]
    set start [dict get $times start]
    set exposure [expr {$start - $powerUp}]
    set held [expr {$vstart - $hdrSlope * ([dict get $times hold] - [dict get $times release])}]
    set map [list @OPTRAN@ [optran] @REL@ [dict get $times release] @HOLD@ [format %.9g [dict get $times hold]] \
        @HELD@ [format %.6g $held] @STOP@ [format %.9g [dict get $times stop]] \
        @SEL0@ [logic [list 0 1 0.1e-6 0 1.65e-6 1 [expr {$exposure + 50e-9}] 0] $vddd] \
        @SEL3@ [logic [list 0 0 0.15e-6 1 1.6e-6 0 [expr {$exposure + 100e-9}] 1] $vddd] \
        @RSTI@ [logic [list 0 0 $exposure 1] $vddd] \
        @RSTP@ [logic [list 0 0 1.5e-6 1 [expr {$exposure + 600e-9}] 0] $vddd] \
        @VRST@ [level 2.3 $supplyRamp] @VREFH@ [level 2.3 $supplyRamp] @VREFL@ [level 2.044 $supplyRamp] \
        @RAMP@ "pwl(0 0 1u 0 [format %.9g [expr {1e-6 + $supplyRamp}]] $vstart [dict get $times release] $vstart [format %.9g [dict get $times hold]] [format %.6g $held])"]
    set columns {}
    set saved {v(ramp_col)}
    set index 0
    foreach current $hdrCurrents {
        incr index
        lappend saved v(fd$index) v(comp$index)
        append columns "
xpix$index rd rstb_img txb pd$index fd$index col$index line$index vdda 0 pixel
cpd$index pd$index 0 50f
iph$index pd$index 0 [level [format %.6g $current] $supplyRamp]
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
    return "[header "HDR release of [llength $hdrCurrents] columns against a held ramp" $supplyRamp]

[string map $map {* reset levels
vrst vrst_s 0 @VRST@
rrst vrst_s vrst 1k
vrefh vrefh_s 0 @VREFH@
rrefh vrefh_s vrefh 1k
vrefl vrefl_s 0 @VREFL@
rrefl vrefl_s vrefl 1k
rdac idac 0 300k
rcas icas 0 600k
rbuf ibuf 0 120k
chand vhand 0 20f
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias

* park every row at VSS, reset the merged nodes to VRST through the ramp's
* fall, then start the exposure and hold the other rows with RD at VSS
vsel0 sel0_s 0 @SEL0@
vsel3 sel3_s 0 @SEL3@
vrsti rsti_s 0 @RSTI@
vrstp rstp_s 0 @RSTP@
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
vramp ramp_s 0 @RAMP@
rramp ramp_s ramp0 200
}]
* read columns, each with its pixel and photocurrent$columns

* Steps up to 250 ns: the nodes fall in straight lines between the edges, and
* the step control resolves comp's edges. Against a 50 ns limit the releases
* moved by under 3 ns at slow, for 40 % of the CPU.
.control
[optran]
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
    return "[header {ramp generator held at the threshold count} 10e-6]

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
[optran]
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

# droop deck: the ramp generator at the trim of the model's own search, with
# the column and a reference-style pixel reset through RD to VREFL, once opened
# before the ramp and once at droopCount on the falling ramp
namespace eval blocks {
    variable droopCount 264
    variable droopLevel 2.044
}

# Times of the droop deck (s), each on a clock edge. The DAC settles from
# power-up until the first release, as in the hold deck.
proc blocks::droop_times {} {
    variable clock
    variable droopCount
    set early 24e-6
    set reset [expr {$early + 23e-6}]
    set late [expr {$reset + 40 * $clock}]
    set open [expr {$late + $droopCount * $clock}]
    return [dict create select [expr {$early - 4e-6}] early $early reset $reset late $late \
        open $open stop [expr {$open + 10e-6}]]
}

# PWL of a logic line from {time clocks level} states: one of the deck's times
# plus a count of clocks, and the level 0 or 1
proc blocks::clocked {states vddd} {
    variable clock
    set points {}
    foreach {time clocks level} $states {
        lappend points [expr {$time + $clocks * $clock}] [expr {$level ? $vddd : 0}]
    }
    return [pwl $points]
}

proc blocks::droop_deck {vddd trim} {
    variable droopLevel
    set times [droop_times]
    dict with times {}

    # Select VREFL: the rows let go a clock before RD leaves VSS, break before
    # make, RD settles; park: VREFL off, VSS on, the rows held once RD settles
    set sel2 [clocked [list 0 0 0 $select 2 1 $select 33 0 $reset 2 1 $open 1 0] $vddd]
    set sel3 [clocked [list 0 0 1 $select 1 0 $select 34 1 $reset 1 0 $open 2 1] $vddd]
    set rows [clocked [list 0 0 0 $select 0 1 $select 44 0 $reset 0 1 $open 12 0] $vddd]
    # The reset is on through the first select and pulse, then again from the
    # second select until droopCount clocks into the second ramp
    set image [clocked [list 0 0 0 $select 32 1 $reset 12 0 $open 0 1] $vddd]
    set ramp [clocked [list 0 0 0 $early 0 1 $reset 0 0 $late 0 1 $stop 0 0] $vddd]

    global env
    set map [list @OPTRAN@ [optran] @VDDD@ $vddd @HALF@ [expr {0.5 * $env(SIGNOFF_VDD)}] \
        @VRST@ [level 2.3 10e-6] @VREFH@ [level 2.3 10e-6] @VREFL@ [level $droopLevel 10e-6] \
        @EARLY@ [format %.9g $early] @BEFORE_EARLY@ [format %.9g [expr {$early - 10e-9}]] \
        @LATE@ [format %.9g $late] @BEFORE_LATE@ [format %.9g [expr {$late - 10e-9}]] \
        @OPEN@ [format %.9g $open] @AFTER_OPEN@ [format %.9g [expr {$open + 200e-9}]] \
        @STOP@ [format %.9g $stop] @SEL2@ $sel2 @SEL3@ $sel3 @ROWS@ $rows @IMAGE@ $image @RAMP@ $ramp]
    return "[header "FD droop after a late reset at trim $trim" 10e-6]

[trim_sources [list 0 $trim] $vddd]

[string map $map {* reset levels, from zero with the supplies
vrst vrst_s 0 @VRST@
rrst vrst_s vrst 1k
vrefh vrefh_s 0 @VREFH@
rrefh vrefh_s vrefh 1k
vrefl vrefl_s 0 @VREFL@
rrefl vrefl_s vrefl 1k

* RD, the read pixel's reset, the parked rows and the ramp reset, each through a
* kit buffer and the slice's level shifter
vsel2 sel2_s 0 @SEL2@
vsel3 sel3_s 0 @SEL3@
vrsti rsti_s 0 @IMAGE@
vrstp rstp_s 0 @ROWS@
vrr rr_s 0 @RAMP@
rsel2 sel2_s sel2_in 1k
rsel3 sel3_s sel3_in 1k
rrsti rsti_s rsti_in 1k
rrstp rstp_s rstp_in 1k
rrr rr_s rr_in 1k
xbsel2 sel2_d sel2_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrsti rsti_d rsti_in vddd 0 sg13g2_buf_1
xbrstp rstp_d rstp_in vddd 0 sg13g2_buf_1
xbrr rr_d rr_in vddd 0 sg13g2_buf_1
xbtx tx_d vddd vddd 0 sg13g2_buf_1
xlsel2 sel2_d sel2 sel2b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrsti rsti_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xlrstp rstp_d rstb_park rstb_parkb vdda vdda vddd 0 level_shifter
xlrr rr_d rstb rstbb 0 vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xmux 0 0 sel2 sel3 rd vrst vrefh vrefl vdda 0 rd_mux

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 rstb 0 vdda ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* read pixel and its column at the far end of the ramp line
xpix rd rstb_img txb pd fd col line vdda 0 pixel
cpd pd 0 50f
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload comp_x comp vddd 0 sg13g2_buf_1

* ramp line, the other 127 columns and the other 126 rows
xload ramp rampx col line rd rstb_park colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load

.option rshunt=1e15

.control
@OPTRAN@
save v(fd) v(rampx) v(comp) v(rstb_img)
tran 5n @STOP@ 0 50n
meas tran fd_early_v find v(fd) at=@BEFORE_EARLY@
meas tran ramp_trip_early_v find v(rampx) when v(comp)={@VDDD@ / 2} fall=1 td=@EARLY@
meas tran ramp_rest_v find v(rampx) at=@BEFORE_LATE@
meas tran comp_held_v min v(comp) from=@LATE@ to=@OPEN@
meas tran ramp_set_v find v(rampx) when v(rstb_img)=@HALF@ rise=1 td=@LATE@
meas tran ramp_trip_late_v find v(rampx) when v(comp)={@VDDD@ / 2} fall=1 td=@OPEN@
meas tran fd_late_v find v(fd) at=@AFTER_OPEN@
rusage everything
.endc
.end
}]"
}

# The droop run of one corner at its calibrated trim: droop.txt holds FD
# before the first ramp, the ramp at its trip, the ramp's rest level and its
# level when the late reset opened, and the ramp at the late trip. Returns
# the run as run_all does.
proc blocks::run_droop {folder vddd trim} {
    if {![string is integer -strict $trim] || $trim < 1 || $trim > 255} {
        error "blocks: trim '$trim' is not 1 to 255"
    }
    file mkdir $folder
    set run [run_deck $folder droop [droop_deck $vddd $trim]]
    set text [dict get $run text]
    foreach figure {fd_early_v ramp_trip_early_v ramp_rest_v comp_held_v ramp_set_v ramp_trip_late_v fd_late_v} {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "blocks: no $figure in the droop run"
        }
        set found($figure) $value
    }
    if {$found(comp_held_v) < 0.5 * $vddd} {
        error "blocks: the column tripped before the late reset opened"
    }
    set channel [open [file join $folder droop.txt] w]
    puts $channel [join [list $found(fd_early_v) $found(ramp_trip_early_v) $found(ramp_rest_v) \
        $found(ramp_set_v) $found(ramp_trip_late_v)]]
    close $channel
    return [list droop [dict get $run cpu] [dict get $run timepoints]]
}
