* atrip streaking: the read column's code alone and with the other 127 columns tripping at its level

.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2 vfd=1.7
.param t_rel=20u
.param tstop={t_rel + (2.45 - vfd + 0.1) / 14e3}

* One slice of the array with its own bias and ramp generator at trim 192. CROWD_RD
* is the reset drain of the other columns' pixels: at VSS they park near 1.2 V and
* never trip, at the read level they trip with the read column.
.subckt streak_group RAMP RAMPX COMP FD VBP VBN VBNC CROWD_RD RD RSTB RAMP_RSTB ROWS_RSTB VDDA VDDA_ROW VDDD VSS
ibias VDDA ibias pwl(0 0 1u 10u)
xbias ibias idac icas ibuf VBN VBNC vcas VBP vhand VDDA VSS bias
xramp VSS VSS VSS VSS VSS VSS VDDD VDDD RAMP_RSTB VSS VDDA RAMP vstart idac icas ibuf vhand VDDA VSS ramp_gen
vstart vstart_s VSS pwl(0 0 1u 2.45)
rstart vstart_s vstart 100

* read column and its pixel, the column's other rows parked at VSS
xcol RAMPX col line COMP VBN VBNC vcas VBP VDDA VDDD VSS column
xpix RD RSTB VDDA pd FD col line VDDA VSS pixel
cpd pd VSS 50f
xload RAMP RAMPX col line VSS ROWS_RSTB colr liner VBN VBNC vcas VBP VDDA VDDA_ROW VDDD VSS column_load

* the row's pixels on the other 127 columns
xcrowd CROWD_RD RSTB VDDA pdr fdr colr liner VDDA VSS pixel m=127
cpdr pdr VSS {127 * 50f}
.ends streak_group

* Supplies and levels ramp up from zero in 1 us. The deck's operating point with
* everything at full value is hard to find, and a failed one silently becomes a
* transient start from a wrong state. The ramp is released at 20 us because the
* DAC's reference, with the gates of its 255 units on it, is still settling at 10 us.
vdda vdda 0 pwl(0 0 1u {vdd})
vrow vdda_row 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vrd rd_s 0 pwl(0 0 1u {vfd})
rrd rd_s rd 1k

* Reset-drain wire. Without it the transient stopped on this node at one corner.
crd rd 0 1p

* parked rows released at 3 us, pixel resets at 4 us, the ramp at t_rel
vpark park_s 0 pwl(0 0 3u 0 3.02u {vdd})
rpark park_s rows_rstb 1k
vrstb rstb_s 0 pwl(0 0 4u 0 4.02u {vdd})
rrstb rstb_s rstb 1k
vramprst ramprst_s 0 pwl(0 0 {t_rel} 0 {t_rel + 5n} {vdd})
rramprst ramprst_s ramp_rstb 1k

xlone ramp_l rampx_l comp_l fd_l vbp_l vbn_l vbnc_l 0 rd rstb ramp_rstb rows_rstb vdda vdda_row vddd 0 streak_group
xall ramp_a rampx_a comp_a fd_a vbp_a vbn_a vbnc_a rd rd rstb ramp_rstb rows_rstb vdda vdda_row vddd 0 streak_group
xcompl comp_lx comp_l vddd 0 sg13g2_buf_1
xcompa comp_ax comp_a vddd 0 sg13g2_buf_1
vhalf half 0 {vddd / 2}

.csparam t_rel={t_rel}
.csparam tstop={tstop}

.control
tran 50n $&tstop

* codes of 50 ns from the ramp's release
meas tran fd_lone find v(fd_l) at=$&t_rel
meas tran fd_all find v(fd_a) at=$&t_rel
meas tran crowd_fd_all find v(xall.fdr) at=$&t_rel
meas tran t_lone when v(comp_l)=v(half) fall=1 td=$&t_rel
meas tran t_all when v(comp_a)=v(half) fall=1 td=$&t_rel
meas tran ramp_lone find v(rampx_l) when v(comp_l)=v(half) fall=1 td=$&t_rel
meas tran ramp_all find v(rampx_a) when v(comp_a)=v(half) fall=1 td=$&t_rel
let code_lone = (t_lone - t_rel) / 50n
let code_all = (t_all - t_rel) / 50n
let code_shift = code_all - code_lone
let level_shift_mv = 1000 * ((ramp_all - fd_all) - (ramp_lone - fd_lone))
print code_lone code_all code_shift level_shift_mv

* bias lines and ramp against the lone group's
let vbp_dip = 1000 * (v(vbp_l) - v(vbp_a))
let vbn_kick = 1000 * abs(v(vbn_l) - v(vbn_a))
let vbnc_kick = 1000 * abs(v(vbnc_l) - v(vbnc_a))
let ramp_gap = 1000 * (v(rampx_l) - v(rampx_a))
meas tran vbp_dip_mv max vbp_dip from=$&t_rel to=$&tstop
meas tran vbn_kick_mv max vbn_kick from=$&t_rel to=$&tstop
meas tran vbnc_kick_mv max vbnc_kick from=$&t_rel to=$&tstop
meas tran ramp_gap_mv find ramp_gap when v(comp_l)=v(half) fall=1 td=$&t_rel
meas tran idac_release find v(xlone.idac) at=$&t_rel
meas tran idac_trip find v(xlone.idac) when v(comp_l)=v(half) fall=1 td=$&t_rel
let idac_drift_mv = 1000 * (idac_trip - idac_release)
print idac_drift_mv

* CPU time and timepoints for the CI log
rusage time tranpoints
.endc
.end
