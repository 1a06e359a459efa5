* atrip overflow: parked rows and the lowest signal against the end of the conversion window
.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2

* Four conversions at trim 192 on the whole ramp generator: a dark pixel with only the
* parked rows to trip the column, the lowest signal, then the reference pixel at VREFH
* and VREFL. Codes are scaled to the trim that calibration would find at this corner.
* The DAC is linear, so the slope goes with the trim, and every ramp time scales by
* the calibrated span over the span found here at trim 192. The search ends within
* 1.7 codes of 256, and each margin takes the end of that range that is worse for it.

* Lowest signal: reset level less 0.6 V, moved by the trip bench's worst offset over
* 40 samples at three corners. This run's own offset comes on top of it.
.param offset_worst=-34.2m
.param vsignal={1.7 + offset_worst}

* sequence in clocks of 50 ns, as the logic runs it
.param clk=50n
.param prep=49
.param ramp_dark=1150 ramp_signal=1000 ramp_high=300 ramp_low=600
.param start_dark=4
.param start_signal={start_dark + prep + ramp_dark}
.param start_high={start_signal + prep + ramp_signal}
.param start_low={start_high + prep + ramp_high}
.param stop_all={start_low + prep + ramp_low}
.param release_dark={(start_dark + prep) * clk}
.param release_signal={(start_signal + prep) * clk}
.param release_high={(start_high + prep) * clk}
.param release_low={(start_low + prep) * clk}
.param end_dark={(start_signal - 1) * clk}
.param end_signal={(start_high - 1) * clk}
.param end_high={(start_low - 1) * clk}
.param end_low={(stop_all - 1) * clk}

* supplies and bench levels
vdda vdda 0 {vdd}
vrow vdda_row 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u
vstart vstart_s 0 2.45
rstart vstart_s vstart 100
vrst vrst_s 0 {vsignal}
rrst vrst_s vrst 100
vrefh vrefh_s 0 2.3
rrefh vrefh_s vrefh 100
vrefl vrefl_s 0 2.044
rrefl vrefl_s vrefl 100

* trim 192 through kit buffers
rtrim vddd trim_hi 1k
xbt0 b0 0 vddd 0 sg13g2_buf_1
xbt1 b1 0 vddd 0 sg13g2_buf_1
xbt2 b2 0 vddd 0 sg13g2_buf_1
xbt3 b3 0 vddd 0 sg13g2_buf_1
xbt4 b4 0 vddd 0 sg13g2_buf_1
xbt5 b5 0 vddd 0 sg13g2_buf_1
xbt6 b6 trim_hi vddd 0 sg13g2_buf_1
xbt7 b7 trim_hi vddd 0 sg13g2_buf_1

* Logic outputs. Every FD starts at VREFH, the highest level a row can be left at. RD
* rests at VSS with the other rows held in reset, and each conversion lets the rows go,
* selects its level, pulses its pixel's reset, returns RD to VSS, holds the rows again
* and releases the ramp 4 clocks later. The dark pixel is parked with the reference,
* as a saturated pixel sits near the same floor, and the rows are parked afresh from
* VREFH just before its ramp.
vramp ramp_s 0 pwl(0 0
+ {release_dark} 0 {release_dark + 2n} {vddd} {end_dark} {vddd} {end_dark + 2n} 0
+ {release_signal} 0 {release_signal + 2n} {vddd} {end_signal} {vddd} {end_signal + 2n} 0
+ {release_high} 0 {release_high + 2n} {vddd} {end_high} {vddd} {end_high + 2n} 0
+ {release_low} 0 {release_low + 2n} {vddd} {end_low} {vddd} {end_low + 2n} 0)
vsel0 sel0_s 0 pwl(0 0
+ {(start_signal + 3) * clk} 0 {(start_signal + 3) * clk + 2n} {vddd}
+ {(start_signal + 34) * clk} {vddd} {(start_signal + 34) * clk + 2n} 0)
vsel1 sel1_s 0 pwl(0 {vddd} {3 * clk} {vddd} {3 * clk + 2n} 0
+ {(start_high + 3) * clk} 0 {(start_high + 3) * clk + 2n} {vddd}
+ {(start_high + 34) * clk} {vddd} {(start_high + 34) * clk + 2n} 0)
vsel2 sel2_s 0 pwl(0 0
+ {(start_low + 3) * clk} 0 {(start_low + 3) * clk + 2n} {vddd}
+ {(start_low + 34) * clk} {vddd} {(start_low + 34) * clk + 2n} 0)
vsel3 sel3_s 0 pwl(0 0
+ {(start_dark + 1) * clk} 0 {(start_dark + 1) * clk + 2n} {vddd}
+ {(start_signal + 2) * clk} {vddd} {(start_signal + 2) * clk + 2n} 0
+ {(start_signal + 35) * clk} 0 {(start_signal + 35) * clk + 2n} {vddd}
+ {(start_high + 2) * clk} {vddd} {(start_high + 2) * clk + 2n} 0
+ {(start_high + 35) * clk} 0 {(start_high + 35) * clk + 2n} {vddd}
+ {(start_low + 2) * clk} {vddd} {(start_low + 2) * clk + 2n} 0
+ {(start_low + 35) * clk} 0 {(start_low + 35) * clk + 2n} {vddd})
vrows rows_s 0 pwl(0 0 {2 * clk} 0 {2 * clk + 2n} {vddd}
+ {(start_dark + 11) * clk} {vddd} {(start_dark + 11) * clk + 2n} 0
+ {(start_signal + 1) * clk} 0 {(start_signal + 1) * clk + 2n} {vddd}
+ {(start_signal + 45) * clk} {vddd} {(start_signal + 45) * clk + 2n} 0
+ {(start_high + 1) * clk} 0 {(start_high + 1) * clk + 2n} {vddd}
+ {(start_high + 45) * clk} {vddd} {(start_high + 45) * clk + 2n} 0
+ {(start_low + 1) * clk} 0 {(start_low + 1) * clk + 2n} {vddd}
+ {(start_low + 45) * clk} {vddd} {(start_low + 45) * clk + 2n} 0)
vimg img_s 0 pwl(0 0 {2 * clk} 0 {2 * clk + 2n} {vddd}
+ {(start_dark + 13) * clk} {vddd} {(start_dark + 13) * clk + 2n} 0
+ {(start_dark + 33) * clk} 0 {(start_dark + 33) * clk + 2n} {vddd}
+ {(start_signal + 13) * clk} {vddd} {(start_signal + 13) * clk + 2n} 0
+ {(start_signal + 33) * clk} 0 {(start_signal + 33) * clk + 2n} {vddd})
vref ref_s 0 pwl(0 0 {2 * clk} 0 {2 * clk + 2n} {vddd}
+ {(start_dark + 13) * clk} {vddd} {(start_dark + 13) * clk + 2n} 0
+ {(start_dark + 33) * clk} 0 {(start_dark + 33) * clk + 2n} {vddd}
+ {(start_high + 13) * clk} {vddd} {(start_high + 13) * clk + 2n} 0
+ {(start_high + 33) * clk} 0 {(start_high + 33) * clk + 2n} {vddd}
+ {(start_low + 13) * clk} {vddd} {(start_low + 13) * clk + 2n} 0
+ {(start_low + 33) * clk} 0 {(start_low + 33) * clk + 2n} {vddd})

* kit buffers, then level shifters with their power-on levels
rramp ramp_s ramp_in 1k
rsel0 sel0_s sel0_in 1k
rsel1 sel1_s sel1_in 1k
rsel2 sel2_s sel2_in 1k
rsel3 sel3_s sel3_in 1k
rrows rows_s rows_in 1k
rimg img_s img_in 1k
rref ref_s ref_in 1k
xbramp ramp_d ramp_in vddd 0 sg13g2_buf_1
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel1 sel1_d sel1_in vddd 0 sg13g2_buf_1
xbsel2 sel2_d sel2_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrows rows_d rows_in vddd 0 sg13g2_buf_1
xbimg img_d img_in vddd 0 sg13g2_buf_1
xbref ref_d ref_in vddd 0 sg13g2_buf_1
xbtx tx_d vddd vddd 0 sg13g2_buf_1
xlramp ramp_d ramp_rstb ramp_rstbb 0 vdda vddd 0 level_shifter
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel1 sel1_d sel1 sel1b 0 vdda vddd 0 level_shifter
xlsel2 sel2_d sel2 sel2b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrows rows_d rows_rstb rows_rstbb vdda vdda vddd 0 level_shifter
xlimg img_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xlref ref_d rstb_ref rstb_refb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xmux sel0 sel1 sel2 sel3 rd vrst vrefh vrefl vdda 0 rd_mux

* bias and ramp generator
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 ramp_rstb 0 vdda ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* column at the far end of the ramp line, image and reference pixels, the load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload comp_x comp vddd 0 sg13g2_buf_1
xpix rd rstb_img txb pd fd col line vdda 0 pixel
cpd pd 0 50f
xref rd rstb_ref vdda pd_ref fd_ref col line vdda 0 pixel
cpdref pd_ref 0 50f
xload ramp rampx col line rd rows_rstb colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load

vhalf half 0 {vddd / 2}

* times for the control block
.csparam clk={clk}
.csparam release_dark={release_dark} release_signal={release_signal}
.csparam release_high={release_high} release_low={release_low}
.csparam end_dark={end_dark} end_signal={end_signal} end_high={end_high} end_low={end_low}
.csparam stop={stop_all * clk}

.control
tran 50n $&stop 0 200n

* comp's first fall after each release, in clocks
meas tran fall_high when v(comp)=v(half) fall=1 from=$&release_high to=$&end_high
meas tran fall_low when v(comp)=v(half) fall=1 from=$&release_low to=$&end_low
meas tran fall_signal when v(comp)=v(half) fall=1 from=$&release_signal to=$&end_signal
let clocks_high = (fall_high - release_high) / clk
let clocks_low = (fall_low - release_low) / clk
let clocks_signal = (fall_signal - release_signal) / clk

* The dark ramp may end with no trip, so its trip time is the time comp stays high. A
* ramp that ends untripped gives its whole length, a bound that is still below the truth.
let comp_high = v(comp) / v(vddd)
meas tran high_dark integ comp_high from=$&release_dark to=$&end_dark
let clocks_dark = high_dark / clk
let tripped_dark = high_dark lt (end_dark - release_dark - clk)

* levels on FD before each ramp, and the parked rows at the end of the dark ramp
let before = release_high - 10n
meas tran fd_high_v find v(fd_ref) at=$&before
let before = release_low - 10n
meas tran fd_low_v find v(fd_ref) at=$&before
let before = release_signal - 10n
meas tran fd_signal_v find v(fd) at=$&before
let before = release_dark - 10n
meas tran fd_park_v find v(xload.fdp) at=$&before
let before = end_dark - 10n
meas tran fd_park_end_v find v(xload.fdp) at=$&before
let fd_gap_mv = 1000 * (fd_high_v - fd_low_v)

* Calibrated codes. The latched code is between t/T + 1 and t/T + 2 clocks after the
* release, and again each margin takes the worse end.
let span_192 = clocks_low - clocks_high
let trim_calibrated = 192 * span_192 / 256
let code_high = clocks_high * 256 / span_192 + 2
let code_dark = clocks_dark * (256 - 1.7) / span_192 + 1
let code_signal = clocks_signal * (256 + 1.7) / span_192 + 2
let parked_margin_codes = code_dark - 880
let signal_margin_codes = 880 - code_signal
print span_192 trim_calibrated code_high fd_gap_mv fd_signal_v fd_park_v fd_park_end_v tripped_dark
print code_dark code_signal parked_margin_codes signal_margin_codes

* CPU time for the CI log
rusage time tranpoints
.endc

.end
