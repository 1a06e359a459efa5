* atrip HDR: columns integrating side by side against the held ramp, at T_INT 2048 and 4096 clocks, and the G measurement on a reference pixel

.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2 trim=195

* The merged nodes float for up to 4096 clocks, and a run whose operating point
* falls back on ngspice's transient start after failed stepping keeps about 4 pS on
* every floating node. At zero supply the operating point is all zeros, but the
* crowd's gate nodes are singular there at ss and -20 C, so the transient starts
* from zero (uic) without one. KLU halves the factoring time at slow.
.option klu

* Clocks of 50 ns from power-up. The logic's constants: break 1, RD settle 10,
* pulse 20, FD settle 4, hold settle 8, ramp reset 40, release gap 4.
.param clk=50n n_th=650 t_int=2048

* The HDR row. The ramp is released at the calibrated trim with the merged nodes in
* reset and held at N_TH; t0 opens the reset switch 8 clocks later. After the exposure
* every column gets the signal conversion, whose ramp holds at N_TH + 64, then R_dim
* (merged reset under that held ramp, reset switch first and the transfer gate a clock
* later as the ramp resets) and R_rel (ramp in reset, transfer gate first, reset switch
* 4 clocks later). Each R window is cut at 250 clocks, once every column has tripped.
.param c_boot=300 c_rel=400
.param c_hold={c_rel + n_th}
.param c_t0={c_hold + 8}
.param c_end={c_t0 + t_int}
.param c_s={c_end + 40}
.param c_sh={c_s + n_th + 64}
.param c_x2={c_sh + 36}
.param c_r2={c_x2 + 40}
.param c_stop2={c_r2 + 250}
.param c_r={c_stop2 + 54}
.param c_g={c_r + 250}

* The G measurement on the reference pixel of column 16, after the 2048 run's row
* (the 4096 run stops before it). The image row is parked first. Then k_L (VREFL
* converted), the reference parked at the floor, the scan on one ramp held at
* n_a and stepped by one count after each read, and the droop conversion, whose
* reference reset opens at count n_zero. A scan step is 88 clocks: VREFH select and
* pulse, VREFL select and pulse, park, 8 clocks of hold settle, the read, and one
* clock of ramp. The window covers the three corners and 2.7 and 3.6 V.
.param n_a=377 n_steps=20 step=88 n_zero=270
.param c_gk={c_g + 22}
.param c_kl={c_gk + 51}
.param c_kstop={c_kl + 470}
.param c_scan={c_kstop + 41}
.param c_step0={c_scan + n_a + 8}
.param c_droop={c_step0 + n_steps * step}
.param c_dr={c_droop + 40}
.param c_dstop={c_dr + 470}

* Photocurrents; sc = 1 scales a column by 2048 / T_INT, so that it keeps its place
* against the knee (about 0.47 nA at 2048) in both runs. Roles: d is fitted on 1 to 4
* (make hdr_delay); 5 to 7 release near 22 clocks at phases a third of a clock apart;
* 8 and 9 are judged released columns; 10 to 13 sit within 1.5 of the knee, two on
* each side; 14 is dim; 15 gives the merged node's capacitance and is judged by no
* row; 16 is dark and carries the reference pixel. Column 9 is the read column of
* the row load, and in the 4096 run the row's 127 other pixels carry its photocurrent.
.param ib1=38.7n ib2=12.1n ib3=3.22n ib4=0.806n sc1=1 sc2=1 sc3=1 sc4=1
.param ib5=43.96n ib6=43.30n ib7=42.67n sc5=0 sc6=0 sc7=0
.param ib8=19.3n ib9=1.82n sc8=1 sc9=0
.param ib10=0.614n ib11=0.543n ib12=0.401n ib13=0.354n sc10=1 sc11=1 sc12=1 sc13=1
.param ib14=0.058n ib15=0.204n ib16=0 sc14=0 sc15=0 sc16=0
.param run_scale={2048 / t_int}
.param i1={ib1 * (sc1 ? run_scale : 1)} i2={ib2 * (sc2 ? run_scale : 1)}
.param i3={ib3 * (sc3 ? run_scale : 1)} i4={ib4 * (sc4 ? run_scale : 1)}
.param i5={ib5} i6={ib6} i7={ib7}
.param i8={ib8 * (sc8 ? run_scale : 1)} i9={ib9}
.param i10={ib10 * (sc10 ? run_scale : 1)} i11={ib11 * (sc11 ? run_scale : 1)}
.param i12={ib12 * (sc12 ? run_scale : 1)} i13={ib13 * (sc13 ? run_scale : 1)}
.param i14={ib14} i15={ib15} i16={ib16}
.param i_crowd={t_int > 3000 ? 127 * i9 : 0}

* supplies and bench levels from zero in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vrow vdda_row 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ibias vdda ibias pwl(0 0 1u 10u)
vstart vstart_s 0 pwl(0 0 1u 2.45)
rstart vstart_s vstart 100
vrst vrst_s 0 pwl(0 0 1u 2.3)
rrst vrst_s vrst 100
vrefh vrefh_s 0 pwl(0 0 1u 2.3)
rrefh vrefh_s vrefh 100
vrefl vrefl_s 0 pwl(0 0 1u 2.044)
rrefl vrefl_s vrefl 100

* the corner's calibrated trim through kit buffers
vbit0 bit0 0 pwl(0 0 1u {vddd * (floor(trim) - 2 * floor(trim / 2))})
vbit1 bit1 0 pwl(0 0 1u {vddd * (floor(trim / 2) - 2 * floor(trim / 4))})
vbit2 bit2 0 pwl(0 0 1u {vddd * (floor(trim / 4) - 2 * floor(trim / 8))})
vbit3 bit3 0 pwl(0 0 1u {vddd * (floor(trim / 8) - 2 * floor(trim / 16))})
vbit4 bit4 0 pwl(0 0 1u {vddd * (floor(trim / 16) - 2 * floor(trim / 32))})
vbit5 bit5 0 pwl(0 0 1u {vddd * (floor(trim / 32) - 2 * floor(trim / 64))})
vbit6 bit6 0 pwl(0 0 1u {vddd * (floor(trim / 64) - 2 * floor(trim / 128))})
vbit7 bit7 0 pwl(0 0 1u {vddd * (floor(trim / 128) - 2 * floor(trim / 256))})
xbt0 b0 bit0 vddd 0 sg13g2_buf_1
xbt1 b1 bit1 vddd 0 sg13g2_buf_1
xbt2 b2 bit2 vddd 0 sg13g2_buf_1
xbt3 b3 bit3 vddd 0 sg13g2_buf_1
xbt4 b4 bit4 vddd 0 sg13g2_buf_1
xbt5 b5 bit5 vddd 0 sg13g2_buf_1
xbt6 b6 bit6 vddd 0 sg13g2_buf_1
xbt7 b7 bit7 vddd 0 sg13g2_buf_1

* Logic outputs with 2 ns edges on clock edges. The scan's steps come from pulse
* trains in series with each line's own levels.
vramp ramp_s 0 pwl(0 0
+ {c_rel * clk} 0 {c_rel * clk + 2n} {vddd} {c_end * clk} {vddd} {c_end * clk + 2n} 0
+ {c_s * clk} 0 {c_s * clk + 2n} {vddd} {c_x2 * clk} {vddd} {c_x2 * clk + 2n} 0
+ {c_r2 * clk} 0 {c_r2 * clk + 2n} {vddd} {c_stop2 * clk} {vddd} {c_stop2 * clk + 2n} 0
+ {c_r * clk} 0 {c_r * clk + 2n} {vddd} {c_g * clk} {vddd} {c_g * clk + 2n} 0
+ {c_kl * clk} 0 {c_kl * clk + 2n} {vddd} {c_kstop * clk} {vddd} {c_kstop * clk + 2n} 0
+ {c_scan * clk} 0 {c_scan * clk + 2n} {vddd} {c_droop * clk} {vddd} {c_droop * clk + 2n} 0
+ {c_dr * clk} 0 {c_dr * clk + 2n} {vddd} {c_dstop * clk} {vddd} {c_dstop * clk + 2n} 0)

vhold hold_a 0 pwl(0 0
+ {c_hold * clk} 0 {c_hold * clk + 2n} {vddd} {c_end * clk} {vddd} {c_end * clk + 2n} 0
+ {c_sh * clk} 0 {c_sh * clk + 2n} {vddd} {c_x2 * clk} {vddd} {c_x2 * clk + 2n} 0
+ {(c_scan + n_a) * clk} 0 {(c_scan + n_a) * clk + 2n} {vddd} {c_droop * clk} {vddd} {c_droop * clk + 2n} 0)
vholdstep hold_s hold_a pulse(0 {-vddd} {(c_step0 + 87) * clk} 2n 2n {clk - 2n} {step * clk} {n_steps})

vimg img_s 0 pwl(0 {vddd}
+ {(c_rel - 1) * clk} {vddd} {(c_rel - 1) * clk + 2n} 0 {c_t0 * clk} 0 {c_t0 * clk + 2n} {vddd}
+ {(c_sh + 15) * clk} {vddd} {(c_sh + 15) * clk + 2n} 0 {(c_sh + 35) * clk} 0 {(c_sh + 35) * clk + 2n} {vddd}
+ {(c_stop2 + 13) * clk} {vddd} {(c_stop2 + 13) * clk + 2n} 0 {(c_stop2 + 37) * clk} 0 {(c_stop2 + 37) * clk + 2n} {vddd}
+ {(c_g + 1) * clk} {vddd} {(c_g + 1) * clk + 2n} 0 {(c_g + 21) * clk} 0 {(c_g + 21) * clk + 2n} {vddd})

vtx tx_s 0 pwl(0 {vddd}
+ {(c_rel - 1) * clk} {vddd} {(c_rel - 1) * clk + 2n} 0 {c_end * clk} 0 {c_end * clk + 2n} {vddd}
+ {(c_sh + 15) * clk} {vddd} {(c_sh + 15) * clk + 2n} 0 {c_x2 * clk} 0 {c_x2 * clk + 2n} {vddd}
+ {(c_stop2 + 13) * clk} {vddd} {(c_stop2 + 13) * clk + 2n} 0 {(c_stop2 + 33) * clk} 0 {(c_stop2 + 33) * clk + 2n} {vddd})

vref ref_a 0 pwl(0 {vddd}
+ {c_boot * clk} {vddd} {c_boot * clk + 2n} 0 {(c_boot + 20) * clk} 0 {(c_boot + 20) * clk + 2n} {vddd}
+ {(c_gk + 13) * clk} {vddd} {(c_gk + 13) * clk + 2n} 0 {(c_gk + 33) * clk} 0 {(c_gk + 33) * clk + 2n} {vddd}
+ {(c_kstop + 1) * clk} {vddd} {(c_kstop + 1) * clk + 2n} 0 {(c_kstop + 21) * clk} 0 {(c_kstop + 21) * clk + 2n} {vddd}
+ {(c_droop + 13) * clk} {vddd} {(c_droop + 13) * clk + 2n} 0 {(c_dr + n_zero) * clk} 0 {(c_dr + n_zero) * clk + 2n} {vddd})
vrefhigh ref_b ref_a pulse(0 {-vddd} {(c_step0 + 13) * clk} 2n 2n {20 * clk - 2n} {step * clk} {n_steps})
vreflow ref_s ref_b pulse(0 {-vddd} {(c_step0 + 46) * clk} 2n 2n {20 * clk - 2n} {step * clk} {n_steps})

* reset drain selects: VRST, VREFH, VREFL, VSS
vsel0 sel0_s 0 pwl(0 0
+ {(c_rel - 11) * clk} 0 {(c_rel - 11) * clk + 2n} {vddd} {(c_t0 + 1) * clk} {vddd} {(c_t0 + 1) * clk + 2n} 0
+ {(c_sh + 5) * clk} 0 {(c_sh + 5) * clk + 2n} {vddd} {(c_sh + 38) * clk} {vddd} {(c_sh + 38) * clk + 2n} 0
+ {(c_stop2 + 3) * clk} 0 {(c_stop2 + 3) * clk + 2n} {vddd} {(c_stop2 + 39) * clk} {vddd} {(c_stop2 + 39) * clk + 2n} 0)
vsel1 sel1_s 0 pulse(0 {vddd} {(c_step0 + 3) * clk} 2n 2n {32 * clk - 2n} {step * clk} {n_steps})
vsel2 sel2_a 0 pwl(0 0
+ {(c_gk + 3) * clk} 0 {(c_gk + 3) * clk + 2n} {vddd} {(c_gk + 35) * clk} {vddd} {(c_gk + 35) * clk + 2n} 0
+ {(c_droop + 3) * clk} 0 {(c_droop + 3) * clk + 2n} {vddd} {(c_dr + n_zero + 1) * clk} {vddd} {(c_dr + n_zero + 1) * clk + 2n} 0)
vsel2step sel2_s sel2_a pulse(0 {vddd} {(c_step0 + 36) * clk} 2n 2n {32 * clk - 2n} {step * clk} {n_steps})
vsel3 sel3_a 0 pwl(0 0 {2 * clk} 0 {2 * clk + 2n} {vddd}
+ {(c_rel - 12) * clk} {vddd} {(c_rel - 12) * clk + 2n} 0 {(c_t0 + 2) * clk} 0 {(c_t0 + 2) * clk + 2n} {vddd}
+ {(c_sh + 4) * clk} {vddd} {(c_sh + 4) * clk + 2n} 0 {(c_sh + 39) * clk} 0 {(c_sh + 39) * clk + 2n} {vddd}
+ {(c_stop2 + 2) * clk} {vddd} {(c_stop2 + 2) * clk + 2n} 0 {(c_stop2 + 40) * clk} 0 {(c_stop2 + 40) * clk + 2n} {vddd}
+ {(c_gk + 2) * clk} {vddd} {(c_gk + 2) * clk + 2n} 0 {(c_gk + 36) * clk} 0 {(c_gk + 36) * clk + 2n} {vddd}
+ {(c_droop + 2) * clk} {vddd} {(c_droop + 2) * clk + 2n} 0 {(c_dr + n_zero + 2) * clk} 0 {(c_dr + n_zero + 2) * clk + 2n} {vddd})
vsel3step sel3_s sel3_a pulse(0 {-vddd} {(c_step0 + 2) * clk} 2n 2n {67 * clk - 2n} {step * clk} {n_steps})

* the other rows: let go a clock before RD leaves VSS, held once it is back
vrows rows_a 0 pwl(0 0
+ {(c_rel - 13) * clk} 0 {(c_rel - 13) * clk + 2n} {vddd} {(c_t0 + 12) * clk} {vddd} {(c_t0 + 12) * clk + 2n} 0
+ {(c_sh + 3) * clk} 0 {(c_sh + 3) * clk + 2n} {vddd} {(c_sh + 49) * clk} {vddd} {(c_sh + 49) * clk + 2n} 0
+ {(c_stop2 + 1) * clk} 0 {(c_stop2 + 1) * clk + 2n} {vddd} {(c_stop2 + 50) * clk} {vddd} {(c_stop2 + 50) * clk + 2n} 0
+ {(c_gk + 1) * clk} 0 {(c_gk + 1) * clk + 2n} {vddd} {(c_gk + 46) * clk} {vddd} {(c_gk + 46) * clk + 2n} 0
+ {(c_droop + 1) * clk} 0 {(c_droop + 1) * clk + 2n} {vddd} {(c_dr + n_zero + 12) * clk} {vddd} {(c_dr + n_zero + 12) * clk + 2n} 0)
vrowsstep rows_s rows_a pulse(0 {vddd} {(c_step0 + 1) * clk} 2n 2n {78 * clk - 2n} {step * clk} {n_steps})

* kit buffers, then the slice's level shifters with their power-on levels. The row's
* pixel lines on the other 127 columns have their own shifters, as a row driver would.
rramp ramp_s ramp_in 1k
rhold hold_s hold_in 1k
rimg img_s img_in 1k
rtx tx_s tx_in 1k
rref ref_s ref_in 1k
rsel0 sel0_s sel0_in 1k
rsel1 sel1_s sel1_in 1k
rsel2 sel2_s sel2_in 1k
rsel3 sel3_s sel3_in 1k
rrows rows_s rows_in 1k
xbramp ramp_d ramp_in vddd 0 sg13g2_buf_1
xbhold hold_d hold_in vddd 0 sg13g2_buf_1
xbimg img_d img_in vddd 0 sg13g2_buf_1
xbtx tx_d tx_in vddd 0 sg13g2_buf_1
xbref ref_d ref_in vddd 0 sg13g2_buf_1
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel1 sel1_d sel1_in vddd 0 sg13g2_buf_1
xbsel2 sel2_d sel2_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrows rows_d rows_in vddd 0 sg13g2_buf_1
xlramp ramp_d ramp_rstb ramp_rstbb 0 vdda vddd 0 level_shifter
xlhold hold_d hold holdb 0 vdda vddd 0 level_shifter
xlimg img_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xlref ref_d rstb_ref rstb_refb vdda vdda vddd 0 level_shifter
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel1 sel1_d sel1 sel1b 0 vdda vddd 0 level_shifter
xlsel2 sel2_d sel2 sel2b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrows rows_d rows_rstb rows_rstbb vdda vdda vddd 0 level_shifter
xlimgr img_d rstb_row rstb_rowb vdda vdda vddd 0 level_shifter
xltxr tx_d txb_row txb_rowb vdda vdda vddd 0 level_shifter

* One reset-drain mux serves every column of the deck, with the wire of its line
xmux sel0 sel1 sel2 sel3 rd vrst vrefh vrefl vdda 0 rd_mux
crd rd 0 1p

* bias and ramp generator
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 ramp_rstb hold holdb ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* A column with its own pixel, merged through its transfer gate, its other 126 rows
* parked and its line wires. The photodiode is 50 fF with a photocurrent that dies
* away as the diode empties near 0 V, so a bright one stops there. The kit's
* junction diode would do that too, but its model leaks 0.2 to 0.9 nA at 2.3 V,
* more than the dim pixels' light.
.subckt hdr_column RAMPX RD RSTB TXB ROWS_RSTB COMPX VBN VBNC VCAS VBP VDDA VDDD VSS iph=1n
xcol RAMPX col line comp VBN VBNC VCAS VBP VDDA VDDD VSS column
xcompload COMPX comp VDDD VSS sg13g2_buf_1
xpix RD RSTB TXB pd fd col line VDDA VSS pixel
cpd pd VSS 50f
bph pd VSS i={iph} * (1 - exp(-max(v(pd), 0) / 50m))
xpark RD ROWS_RSTB VDDA pdp fdp col line VDDA VSS pixel m=126
cpdp pdp VSS {126 * 50f}
ccol col VSS 250f
cline line VSS 250f
.ends hdr_column

* the same column with the reference pixel, whose transfer gate stays off
.subckt hdr_reference_column RAMPX RD RSTB TXB RSTB_REF ROWS_RSTB COMPX VBN VBNC VCAS VBP VDDA VDDD VSS iph=0
xcol RAMPX col line comp VBN VBNC VCAS VBP VDDA VDDD VSS column
xcompload COMPX comp VDDD VSS sg13g2_buf_1
xpix RD RSTB TXB pd fd col line VDDA VSS pixel
cpd pd VSS 50f
bph pd VSS i={iph} * (1 - exp(-max(v(pd), 0) / 50m))
xref RD RSTB_REF VDDA pdref fdref col line VDDA VSS pixel
cpdref pdref VSS 50f
xpark RD ROWS_RSTB VDDA pdp fdp col line VDDA VSS pixel m=125
cpdp pdp VSS {125 * 50f}
ccol col VSS 250f
cline line VSS 250f
.ends hdr_reference_column

xc1 rampx rd rstb_img txb rows_rstb compx1 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i1}
xc2 rampx rd rstb_img txb rows_rstb compx2 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i2}
xc3 rampx rd rstb_img txb rows_rstb compx3 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i3}
xc4 rampx rd rstb_img txb rows_rstb compx4 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i4}
xc5 rampx rd rstb_img txb rows_rstb compx5 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i5}
xc6 rampx rd rstb_img txb rows_rstb compx6 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i6}
xc7 rampx rd rstb_img txb rows_rstb compx7 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i7}
xc8 rampx rd rstb_img txb rows_rstb compx8 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i8}
xc10 rampx rd rstb_img txb rows_rstb compx10 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i10}
xc11 rampx rd rstb_img txb rows_rstb compx11 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i11}
xc12 rampx rd rstb_img txb rows_rstb compx12 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i12}
xc13 rampx rd rstb_img txb rows_rstb compx13 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i13}
xc14 rampx rd rstb_img txb rows_rstb compx14 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i14}
xc15 rampx rd rstb_img txb rows_rstb compx15 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i15}
xc16 rampx rd rstb_img txb rstb_ref rows_rstb compx16 vbn vbnc vcas vbp vdda vddd 0 hdr_reference_column iph={i16}

* Column 9 is the row load's read column, with the other 127 columns beside it
xload ramp rampx col9 line9 rd rows_rstb colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol9 rampx col9 line9 comp9 vbn vbnc vcas vbp vdda vddd 0 column
xcompload9 compx9 comp9 vddd 0 sg13g2_buf_1
xpix9 rd rstb_img txb pd9 fd9 col9 line9 vdda 0 pixel
cpd9 pd9 0 50f
bph9 pd9 0 i={i9} * (1 - exp(-max(v(pd9), 0) / 50m))

* The row's pixels on the other 127 columns, each column with its own reset drain
vrdr rdr_s 0 pwl(0 0
+ {(c_rel - 11) * clk} 0 {(c_rel - 11) * clk + 2n} 2.3 {(c_t0 + 1) * clk} 2.3 {(c_t0 + 1) * clk + 2n} 0
+ {(c_sh + 5) * clk} 0 {(c_sh + 5) * clk + 2n} 2.3 {(c_sh + 38) * clk} 2.3 {(c_sh + 38) * clk + 2n} 0
+ {(c_stop2 + 3) * clk} 0 {(c_stop2 + 3) * clk + 2n} 2.3 {(c_stop2 + 39) * clk} 2.3 {(c_stop2 + 39) * clk + 2n} 0)
rrdr rdr_s rdr 10
xcrowd rdr rstb_row txb_row pdr fdr colr liner vdda 0 pixel m=127
cpdr pdr 0 {127 * 50f}
bphr pdr 0 i={i_crowd} * (1 - exp(-max(v(pdr), 0) / 50m))

.csparam clk={clk}
.csparam n_th={n_th}
.csparam c_rel={c_rel}
.csparam n_a={n_a}
.csparam n_steps={n_steps}
.csparam step={step}
.csparam n_zero={n_zero}
.csparam ib1={ib1} ib2={ib2} ib3={ib3} ib4={ib4} ib5={ib5} ib6={ib6} ib7={ib7} ib8={ib8}
.csparam ib9={ib9} ib10={ib10} ib11={ib11} ib12={ib12} ib13={ib13} ib14={ib14} ib15={ib15} ib16={ib16}
.csparam sc1={sc1} sc2={sc2} sc3={sc3} sc4={sc4} sc5={sc5} sc6={sc6} sc7={sc7} sc8={sc8}
.csparam sc9={sc9} sc10={sc10} sc11={sc11} sc12={sc12} sc13={sc13} sc14={sc14} sc15={sc15} sc16={sc16}

.control
save v(rampx) v(vddd)
+ v(compx1) v(compx2) v(compx3) v(compx4) v(compx5) v(compx6) v(compx7) v(compx8)
+ v(compx9) v(compx10) v(compx11) v(compx12) v(compx13) v(compx14) v(compx15) v(compx16)
+ v(xc1.fd) v(xc2.fd) v(xc3.fd) v(xc4.fd) v(xc5.fd) v(xc6.fd) v(xc7.fd) v(xc8.fd)
+ v(fd9) v(xc10.fd) v(xc11.fd) v(xc12.fd) v(xc13.fd) v(xc14.fd) v(xc15.fd) v(xc16.fd)
+ v(xc16.fdref) v(fdr)

foreach tint 2048 4096
  alterparam t_int = $tint
  reset
  let t_int = $tint
  let c_t0 = c_rel + n_th + 8
  let c_end = c_t0 + t_int
  let c_s = c_end + 40
  let c_sh = c_s + n_th + 64
  let c_r2 = c_sh + 36 + 40
  let c_stop2 = c_r2 + 250
  let c_r = c_stop2 + 54
  let c_g = c_r + 250
  let c_kl = c_g + 22 + 51
  let c_kstop = c_kl + 470
  let c_scan = c_kstop + 41
  let c_step0 = c_scan + n_a + 8
  let c_droop = c_step0 + n_steps * step
  let c_dr = c_droop + 40
  let c_dstop = c_dr + 470
  let g_run = t_int lt 3000
  if g_run
    let tstop = (c_dstop + 10) * clk
  else
    let tstop = c_g * clk
  end
  tran 10n $&tstop 0 100n uic

  set out = hdr_{$tint}.txt
  let t0 = c_t0 * clk
  let t_end = c_end * clk
  let t_s = c_s * clk
  let t_r2 = c_r2 * clk
  let t_r = c_r * clk
  let t_r2_end = c_stop2 * clk
  let t_r_end = c_g * clk
  let t_rel = c_rel * clk
  echo "t_rel $&t_rel" > $out
  echo "t_int $&t_int" >> $out
  echo "clk $&clk" >> $out
  echo "n_th $&n_th" >> $out
  echo "t0 $&t0" >> $out
  echo "t_end $&t_end" >> $out
  echo "t_signal $&t_s" >> $out
  echo "t_reset $&t_r" >> $out
  echo "t_reset2 $&t_r2" >> $out

  * the held ramp at the far end of the line over the exposure
  meas tran ramp_t0 find v(rampx) at=$&t0
  meas tran ramp_top max v(rampx) from=$&t0 to=$&t_end
  meas tran ramp_bottom min v(rampx) from=$&t0 to=$&t_end
  meas tran ramp_last find v(rampx) at=$&t_end
  echo "ramp_t0 $&ramp_t0" >> $out
  echo "ramp_top $&ramp_top" >> $out
  echo "ramp_bottom $&ramp_bottom" >> $out
  echo "ramp_end $&ramp_last" >> $out

  echo "role 1 fit" >> $out
  echo "role 2 fit" >> $out
  echo "role 3 fit" >> $out
  echo "role 4 fit" >> $out
  echo "role 5 phase" >> $out
  echo "role 6 phase" >> $out
  echo "role 7 phase" >> $out
  echo "role 8 judged" >> $out
  echo "role 9 read" >> $out
  echo "role 10 judged" >> $out
  echo "role 11 judged" >> $out
  echo "role 12 judged" >> $out
  echo "role 13 judged" >> $out
  echo "role 14 judged" >> $out
  echo "role 15 capacitance" >> $out
  echo "role 16 dark" >> $out

  let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k = 9
      set fd = v(fd9)
    else
      set fd = v(xc{$k}.fd)
    end
    let iph = ib{$k}
    let scaled = sc{$k}
    if scaled
      let iph = iph * 2048 / t_int
    end
    echo "iph $k $&iph" >> $out

    * merged node 1 us after t0, and just before the transfer gate opens
    let t_a = t0 + 20 * clk
    let t_b = t_end - clk
    meas tran fd_a find $fd at=$&t_a
    meas tran fd_b find $fd at=$&t_b
    let fd_fall = fd_a - fd_b
    echo "fd_start $k $&t_a $&fd_a" >> $out
    echo "fd_end $k $&t_b $&fd_b" >> $out
    echo "fd_fall $k $&fd_fall" >> $out

    * release during the exposure: the first rise of COMP, and whether it stays high
    meas tran comp_top max v(compx$k) from=$&t0 to=$&t_end
    if comp_top gt half
      meas tran t_rise when v(compx$k)=$&half rise=1 td=$&t0
      meas tran fd_rise find $fd at=$&t_rise
      let t_after = t_rise + clk
      meas tran comp_after min v(compx$k) from=$&t_after to=$&t_end
      let stays = comp_after gt half
      echo "rise $k $&t_rise $&fd_rise $&stays" >> $out
    else
      echo "rise $k none" >> $out
    end

    * signal conversion
    meas tran fd_signal find $fd at=$&t_s
    meas tran comp_low min v(compx$k) from=$&t_s to=$&t_r2
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_s
      echo "signal $k $&fd_signal $&t_fall" >> $out
    else
      echo "signal $k $&fd_signal none" >> $out
    end

    * R_dim (reset2), then R_rel (reset)
    meas tran fd_reset find $fd at=$&t_r2
    meas tran comp_low min v(compx$k) from=$&t_r2 to=$&t_r2_end
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_r2
      echo "reset2 $k $&fd_reset $&t_fall" >> $out
    else
      echo "reset2 $k $&fd_reset none" >> $out
    end
    meas tran fd_reset find $fd at=$&t_r
    meas tran comp_low min v(compx$k) from=$&t_r to=$&t_r_end
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_r
      echo "reset $k $&fd_reset $&t_fall" >> $out
    else
      echo "reset $k $&fd_reset none" >> $out
    end
  end

  * The G measurement: k_L, each scan step's comp as the first flop samples it a
  * clock before the read, and the droop conversion
  if g_run
    echo "comp_half $&half" >> $out
    let t_kl = c_kl * clk
    let t_kstop = c_kstop * clk
    echo "g_low_start $&t_kl" >> $out
    meas tran comp_low min v(compx16) from=$&t_kl to=$&t_kstop
    if comp_low lt half
      meas tran t_fall when v(compx16)=$&half fall=1 td=$&t_kl
      echo "g_low_fall $&t_fall" >> $out
    else
      echo "g_low_fall none" >> $out
    end
    let step_index = 0
    while step_index < n_steps
      let t_read = (c_step0 + step_index * step + 86) * clk
      let count = n_a + step_index
      meas tran comp_read find v(compx16) at=$&t_read
      meas tran fd_read find v(xc16.fdref) at=$&t_read
      meas tran ramp_read find v(rampx) at=$&t_read
      echo "scan $&count $&comp_read $&fd_read $&ramp_read" >> $out
      let step_index = step_index + 1
    end
    let t_dr = c_dr * clk
    let t_dstop = c_dstop * clk
    echo "n_zero $&n_zero" >> $out
    echo "g_droop_start $&t_dr" >> $out
    meas tran comp_low min v(compx16) from=$&t_dr to=$&t_dstop
    if comp_low lt half
      meas tran t_fall when v(compx16)=$&half fall=1 td=$&t_dr
      echo "g_droop_fall $&t_fall" >> $out
    else
      echo "g_droop_fall none" >> $out
    end
  end
  rusage time tranpoints traniter
end
.endc
.end
