* trip point of the pixel and column against the floating diffusion
.include ../benches/column_load.spice
.param vfd=1.7
.param tramp=3.5u slope=20e3
.param tstop={tramp + (2.45 - vfd + 0.08)/slope}

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrow vrow 0 {vdd}
Ibias vdda ibias 10u
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
Rdac idac 0 300k
Rcas icas 0 600k
Rbuf ibuf 0 120k
Chand vhand 0 20f

* reset levels
Vrst vrst_src 0 {vfd}
Rrst vrst_src vrst 1k
Vrefh vrefh_src 0 2.3
Rrefh vrefh_src vrefh 1k
Vrefl vrefl_src 0 2.044
Rrefl vrefl_src vrefl 1k

* logic sequence: park every row, reset the read pixel to vfd, then hold the other
* rows in reset with RD back at VSS through the ramp
Vsel0 sel0_src 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0 1.65u 0 1.652u {vddd} 2.7u {vddd} 2.702u 0)
Vsel3 sel3_src 0 pwl(0 0 0.15u 0 0.152u {vddd} 1.6u {vddd} 1.602u 0 2.75u 0 2.752u {vddd})
Vrsti rsti_src 0 pwl(0 0 2.5u 0 2.502u {vddd})
Vrstp rstp_src 0 pwl(0 0 1.5u 0 1.502u {vddd} 3.25u {vddd} 3.252u 0)
Rsel0 sel0_src sel0_in 1k
Rsel3 sel3_src sel3_in 1k
Rrsti rsti_src rsti_in 1k
Rrstp rstp_src rstp_in 1k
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
Cpd pd 0 50f
xcol ramp_col col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload comp_x comp vddd 0 sg13g2_buf_1

* ramp line, the other 127 columns and the column's other 126 rows, parked
xload ramp0 ramp_col col line rd rstb_park colr liner vbn vbnc vcas vbp vdda vrow vddd 0 column_load
Vramp ramp_src 0 pwl(0 2.45 {tramp} 2.45 {tstop} {2.45 - slope*(tstop - tramp)})
Rramp ramp_src ramp0 200

Vhalf half 0 {vddd/2}

* A copy of the line clamp at the clamp's own gate and line levels gives its current,
* which must stay small at the trip. It is a probe beside the column, not in its path.
Bclg clg_copy 0 v=v(xcol.clg)
Bline line_copy 0 v=v(line)
Vclamp vdda clamp_copy 0
xclamp clamp_copy clg_copy line_copy 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

.tran 50n {tstop}
.meas tran fd_before_v find v(fd) at={tramp - 10n}
.meas tran fd_park_v find v(xload.fdp) at={tramp - 10n}
.meas tran t_trip when v(comp)=v(half) fall=1 td={tramp}
.meas tran ramp_trip find v(ramp_col) when v(comp)=v(half) fall=1 td={tramp}
.meas tran fd_edge_v find v(fd) when v(comp)=v(half) fall=1 td={tramp}
.meas tran fd_park_edge_v find v(xload.fdp) when v(comp)=v(half) fall=1 td={tramp}
.meas tran offset_mv param='1000*(ramp_trip - fd_before_v)'
.meas tran col_trip_v find v(col) when v(comp)=v(half) fall=1 td={tramp}
.meas tran line_start find v(line) at={tramp}
.meas tran line_trip find v(line) when v(comp)=v(half) fall=1 td={tramp}
.meas tran line_swing_mv param='1000*abs(line_start - line_trip)'
.meas tran clamp_trip_na find par('1e9*i(Vclamp)') when v(comp)=v(half) fall=1 td={tramp}
.end
