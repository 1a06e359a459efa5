* atrip held ramp: the ramp generator holds the HDR threshold for T_INT while the other 127 columns release together

.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2

* Clocks of 50 ns. The ramp is released at 20 us, when the DAC has settled, and
* held at count N_TH = 650. The exposure starts 4 clocks later (t0) and runs for
* T_INT = 4096 clocks. The row's other pixels start above the threshold, so their
* columns hold the tail, and one photocurrent takes them all below it near mid-exposure.
.param clk=50n
.param t_rel=20u
.param n_th=650
.param t_int=4096
.param t_hold={t_rel + n_th * clk}
.param t0={t_hold + 4 * clk}
.param t_end={t0 + t_int * clk}
.param tstop={t_end + 2u}
.param i_crowd=70n

* supplies and bench levels from zero in 1 us, as in the streak bench
vdda vdda 0 pwl(0 0 1u {vdd})
vrow vdda_row 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ibias vdda ibias pwl(0 0 1u 10u)
vstart vstart_s 0 pwl(0 0 1u 2.45)
rstart vstart_s vstart 100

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

* ramp reset and hold from the logic: kit buffers, then the slice's level shifters
vramp ramp_s 0 pwl(0 0 {t_rel} 0 {t_rel + 2n} {vddd})
vhold hold_s 0 pwl(0 0 {t_hold} 0 {t_hold + 2n} {vddd} {t_end} {vddd} {t_end + 2n} 0)
rramp ramp_s ramp_in 1k
rhold hold_s hold_in 1k
xbramp ramp_d ramp_in vddd 0 sg13g2_buf_1
xbhold hold_d hold_in vddd 0 sg13g2_buf_1
xlramp ramp_d ramp_rstb ramp_rstbb 0 vdda vddd 0 level_shifter
xlhold hold_d hold holdb 0 vdda vddd 0 level_shifter

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 ramp_rstb hold holdb ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* ramp line, the other 127 columns and the read column at the far end, its other rows parked
xload ramp rampx col line 0 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload compx comp vddd 0 sg13g2_buf_1

* The row's pixels on the other 127 columns, merged with their photodiodes and reset
* to 2.3 V through their own reset switches until 2 clocks before t0. The photodiode
* stops near 0 V as it empties.
vrdr rdr_s 0 pwl(0 0 1u 2.3)
rrdr rdr_s rdr 1k
crdr rdr 0 1p
vrstr rstr_s 0 pwl(0 0 1u 0 {t0 - 2 * clk} 0 {t0 - 2 * clk + 2n} {vdd})
rrstr rstr_s rstr 1k
xcrowd rdr rstr 0 pdr fdr colr liner vdda 0 pixel m=127
cpdr pdr 0 {127 * 50f}
bphr pdr 0 i={i_crowd} * (1 - exp(-max(v(pdr), 0) / 50m))

.csparam t_hold={t_hold}
.csparam t0={t0}
.csparam t_end={t_end}
.csparam tstop={tstop}

.control
save v(rampx) v(xramp.rampc) v(comp) v(xload.compr) v(fdr) v(xramp.xcore.nsd)
tran 10n $&tstop 0 200n

* the held ramp at the far end of the line against its level at t0
meas tran ramp_t0 find v(rampx) at=$&t0
meas tran ramp_top max v(rampx) from=$&t0 to=$&t_end
meas tran ramp_bottom min v(rampx) from=$&t0 to=$&t_end
meas tran ramp_last find v(rampx) at=$&t_end
let held_ramp_mv = 1000 * max(abs(ramp_top - ramp_t0), abs(ramp_bottom - ramp_t0))
let held_drift_mv = 1000 * (ramp_last - ramp_t0)
print ramp_t0 held_ramp_mv held_drift_mv

* the capacitor node on its own, and the step that the hold leaves at its start
meas tran core_t0 find v(xramp.rampc) at=$&t0
meas tran core_last find v(xramp.rampc) at=$&t_end
meas tran core_hold find v(xramp.rampc) at=$&t_hold
let core_drift_mv = 1000 * (core_last - core_t0)
let hold_step_mv = 1000 * (core_t0 - core_hold)
print core_drift_mv hold_step_mv

* the other columns release together
meas tran crowd_top max v(xload.compr) from=$&t0 to=$&t_end
if crowd_top gt 0.6
  meas tran t_crowd when v(xload.compr)=0.6 rise=1 td=$&t0
  let crowd_release_clk = (t_crowd - t0) / 50n
  print crowd_release_clk
else
  echo "the other columns did not release"
end
meas tran nsd_held find v(xramp.xcore.nsd) at=$&t_end
print nsd_held

rusage time tranpoints traniter
.endc
.end
