* atrip power-up: supplies ramped in 10 us, VDDD lagging VDDA by vddd_lag_us, logic held in reset

.include ../spice/ramp_gen.spice
.include ../spice/atrip_slice.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2 vddd_lag_us=5
.param lag={vddd_lag_us * 1u}
.param t_a={max(0, -lag) + 1u}
.param t_d={max(0, lag) + 1u}
.param t_later={max(t_a, t_d) + 9u}

* supplies ramped in 10 us, each through its source impedance
vdda vdda_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} {vdd})
rdda vdda_s vdda 0.5
vrow vrow_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} {vdd})
rrow vrow_s vdda_row 0.5
vddd vddd_s 0 pwl(0 0 {t_d} 0 {t_d + 10u} {vddd})
rddd vddd_s vddd 0.5

* bench levels come up with VDDA
ibias vdda ibias pwl(0 0 {t_a} 0 {t_a + 10u} 10u)
ribias vdda ibias 100meg
vstart vstart_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} 2.45)
rstart vstart_s vstart 100
vrst vrst_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} 2.3)
rrst vrst_s vrst 100
vrefh vrefh_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} 2.3)
rrefh vrefh_s vrefh 100
vrefl vrefl_s 0 pwl(0 0 {t_a} 0 {t_a + 10u} 2.044)
rrefl vrefl_s vrefl 100

xslice vdda vddd 0 ibias vstart vrst vrefh vrefl
+ t0 t1 t2 t3 t4 t5 t6 t7 a_ramp_rstb a_ramp_hold a_rstb_img a_txb_img a_rstb_ref a_rstb_rows a_sel0 a_sel1 a_sel2 a_sel3 compx
+ ramp rampx col line rd pd pd_ref fd fd_ref rows_rstba vbn vbnc vcas vbp atrip_slice

* ramp line, the other 127 columns and the column's other 126 rows
xload ramp rampx col line rd rows_rstba colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
cpd pd 0 50f
cpdref pd_ref 0 50f

* the logic runs from random register values and is held in reset throughout
* a sine clock sets no breakpoints, so the step limit of the transient sets the timepoints
vclk clk_s 0 sin({vddd / 2} {vddd / 2} 20meg 0 0 -90)
rclk clk_s clk 1k
vlow low 0 0
aadc [clk low compx low low low low low low low low low low low low low low low low low low low low low low low low low low]
+ [d_clk d_rst_n d_comp d_conv d_hdr d_tint1 d_tint0 d_g_req d_g_auto d_trim_load d_early_stop
+ d_g_load d_sel2 d_sel1 d_sel0 d_g_in5 d_g_in4 d_g_in3 d_g_in2 d_g_in1 d_g_in0
+ d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0] bridge_in
.model bridge_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p)
alogic [d_clk d_rst_n d_comp d_conv d_hdr d_tint1 d_tint0 d_g_req d_g_auto d_trim_load d_early_stop
+ d_g_load d_sel2 d_sel1 d_sel0 d_g_in5 d_g_in4 d_g_in3 d_g_in2 d_g_in1 d_g_in0
+ d_trim_in7 d_trim_in6 d_trim_in5 d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0]
+ [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_rstb ramp_hold rstb_img txb_img rstb_ref rstb_rows
+ rd_sel3 rd_sel2 rd_sel1 rd_sel0
+ res11 res10 res9 res8 res7 res6 res5 res4 res3 res2 res1 res0] logic
.model logic d_cosim(simulation="$ROOT/build/cosim/atrip_cosim.so" delay=200p)
adac [trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ramp_rstb ramp_hold rstb_img txb_img rstb_ref rstb_rows rd_sel0 rd_sel1 rd_sel2 rd_sel3]
+ [t0 t1 t2 t3 t4 t5 t6 t7 a_ramp_rstb a_ramp_hold a_rstb_img a_txb_img a_rstb_ref a_rstb_rows a_sel0 a_sel1 a_sel2 a_sel3] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=100p t_fall=100p)

.option xtrtol=7
.tran 10n {t_later + 25u} 0 10n

* settled: ramp within 5 mV of its start level, ramp reset on and hold off, pixel switches and the mux off.
* Still unsettled at the end reads as the whole 25 us window.
bunsettled unsettled 0 v = u(abs(v(rampx) - v(vstart)) - 5m)
+ + u(v(xslice.ramp_rstba) - 0.1 * v(vdda)) + u(v(xslice.ramp_holda) - 0.1 * v(vdda))
+ + u(0.9 * v(vdda) - v(xslice.rstb_imga))
+ + u(0.9 * v(vdda) - v(xslice.txb_imga)) + u(0.9 * v(vdda) - v(xslice.rstb_refa)) + u(0.9 * v(vdda) - v(rows_rstba))
+ + u(v(xslice.sel0a) - 0.1 * v(vdda)) + u(v(xslice.sel1a) - 0.1 * v(vdda))
+ + u(v(xslice.sel2a) - 0.1 * v(vdda)) + u(v(xslice.sel3a) - 0.1 * v(vdda))
.meas tran t_settled when v(unsettled)=0.5 fall=last
.meas tran unsettled_end find v(unsettled) at={t_later + 24.9u}
.meas tran settle_us param='unsettled_end > 0.5 ? 25 : max(0, (t_settled - t_later) / 1u)'

* analog supply current once settled, logic in reset and the ramp held at VSTART
.meas tran idda_ua avg par('-i(vdda) * 1e6') from={t_later + 20u} to={t_later + 24.9u}

* the bench references' currents while the supplies come up
.meas tran iref_vrst_ua max par('abs(i(vrst)) * 1e6')
.meas tran iref_vrefh_ua max par('abs(i(vrefh)) * 1e6')
.meas tran iref_vrefl_ua max par('abs(i(vrefl)) * 1e6')
.meas tran iref_vstart_ua max par('abs(i(vstart)) * 1e6')
.end
