* reset kick on FD alone and on the merged node, and with a slower reset line
.include ../benches/column_load.spice

* merged 1 keeps the transfer gate on, so the kick lands on FD and the photodiode.
* rrow and crow slow the reset line's rising edge (an RC between the shifter and
* the pixel). The defaults are the design as built.
.param merged=0 vrstlev=2.3 rrow=1 crow=1f

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrow vrow 0 {vdd}
Ibias vdda ibias 10u
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
Rdac idac 0 300k
Rcas icas 0 600k
Rbuf ibuf 0 120k
Chand vhand 0 20f

Vrst vrst_src 0 {vrstlev}
Rrst vrst_src vrst 1k
Vrefh vrefh_src 0 2.3
Rrefh vrefh_src vrefh 1k
Vrefl vrefl_src 0 2.044
Rrefl vrefl_src vrefl 1k

* park every row, reset the read pixel to VRST, open its reset at 2.5 us, park RD at 2.75 us
Vsel0 sel0_src 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0 1.65u 0 1.652u {vddd} 2.7u {vddd} 2.702u 0)
Vsel3 sel3_src 0 pwl(0 0 0.15u 0 0.152u {vddd} 1.6u {vddd} 1.602u 0 2.75u 0 2.752u {vddd})
Vrsti rsti_src 0 pwl(0 0 2.5u 0 2.502u {vddd})
Vrstp rstp_src 0 pwl(0 0 1.5u 0 1.502u {vddd} 3.25u {vddd} 3.252u 0)
Vtx tx_src 0 {merged > 0.5 ? 0 : vddd}
Rsel0 sel0_src sel0_in 1k
Rsel3 sel3_src sel3_in 1k
Rrsti rsti_src rsti_in 1k
Rrstp rstp_src rstp_in 1k
Rtx tx_src tx_in 1k
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrsti rsti_d rsti_in vddd 0 sg13g2_buf_1
xbrstp rstp_d rstp_in vddd 0 sg13g2_buf_1
xbtx tx_d tx_in vddd 0 sg13g2_buf_1
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrsti rsti_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xlrstp rstp_d rstb_park rstb_parkb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xmux sel0 0 0 sel3 rd vrst vrefh vrefl vdda 0 rd_mux

* read pixel, its column at rest (ramp at VSTART), and the row load
Rline rstb_img rstb_pix {rrow}
Cline rstb_pix 0 {crow}
xpix rd rstb_pix txb pd fd col line vdda 0 pixel
Cpd pd 0 50f
xcol ramp_col col line comp vbn vbnc vcas vbp vdda vddd 0 column
xcompload comp_x comp vddd 0 sg13g2_buf_1
xload ramp0 ramp_col col line rd rstb_park colr liner vbn vbnc vcas vbp vdda vrow vddd 0 column_load
Vramp ramp_src 0 2.45
Rramp ramp_src ramp0 200

.control
tran 10n 4u
meas tran fd_on find v(fd) at=2.49u
meas tran fd_parked find v(fd) at=3.5u
let kick_mv = 1000 * (fd_parked - fd_on)
print kick_mv
let v10 = 0.1 * maximum(v(vdda))
let v90 = 0.9 * maximum(v(vdda))
meas tran rstb_t10 when v(rstb_pix)=$&v10 rise=1 td=2.4u
meas tran rstb_t90 when v(rstb_pix)=$&v90 rise=1 td=2.4u
let rise_ns = 1e9 * (rstb_t90 - rstb_t10)
print rise_ns
.endc
.end
