* atrip HDR: columns integrating side by side against the held ramp, at T_INT 2048 and 4096 clocks

.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2

* One HDR row as the logic runs it, in clocks of 50 ns from power-up. The ramp is
* released at trim 192 with the count at zero and held at N_TH. Four clocks later
* (t0) the pixel resets open and the exposure runs for T_INT. Then the ramp is
* reset and released for the signal conversion of the pixels that have not
* released, and it holds again at N_TH + 64, past every such pixel's trip. Each
* column's logic resets its merged node for R in its own way: a dim pixel under
* that held ramp, reset switch first and the transfer gate a clock later as the
* ramp resets, and a released pixel with the ramp in reset, transfer gate first.
* The deck resets its row both ways in turn and converts each (reset2, then
* reset). Each reset conversion's window is cut once every column has tripped.
.param clk=50n n_th=650 t_int=2048
.param c_rel=400
.param c_hold={c_rel + n_th}
.param c_t0={c_hold + 4}
.param c_end={c_t0 + t_int}
.param c_s={c_end + 40}
.param c_sh={c_s + n_th + 64}
.param c_x2={c_sh + 26}
.param c_r2={c_x2 + 49}
.param c_stop2={c_r2 + 250}
.param c_r={c_stop2 + 49}

* Photocurrents, spread over the time range (about 912 nA / n for a release at
* count n) and the linear range. Column 6 is the read column of the row load; in
* the 4096 run the row's 127 other pixels carry its photocurrent and release with it.
.param i1=45.6n i2=32.6n i3=20.3n i5=4.56n i6=1.82n i7=0.760n
.param i8=0.456n i9=0.304n i10=0.234n i11=0.204n i13=0.058n
.param i_crowd={t_int > 3000 ? 127 * i6 : 0}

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

* logic outputs with 2 ns edges on clock edges
vramp ramp_s 0 pwl(0 0
+ {c_rel * clk} 0 {c_rel * clk + 2n} {vddd} {c_end * clk} {vddd} {c_end * clk + 2n} 0
+ {c_s * clk} 0 {c_s * clk + 2n} {vddd} {c_x2 * clk} {vddd} {c_x2 * clk + 2n} 0
+ {c_r2 * clk} 0 {c_r2 * clk + 2n} {vddd} {c_stop2 * clk} {vddd} {c_stop2 * clk + 2n} 0
+ {c_r * clk} 0 {c_r * clk + 2n} {vddd})
vhold hold_s 0 pwl(0 0 {c_hold * clk} 0 {c_hold * clk + 2n} {vddd} {c_end * clk} {vddd} {c_end * clk + 2n} 0
+ {c_sh * clk} 0 {c_sh * clk + 2n} {vddd} {c_x2 * clk} {vddd} {c_x2 * clk + 2n} 0)
vimg img_s 0 pwl(0 {vddd}
+ {(c_rel - 36) * clk} {vddd} {(c_rel - 36) * clk + 2n} 0 {c_t0 * clk} 0 {c_t0 * clk + 2n} {vddd}
+ {(c_sh + 5) * clk} {vddd} {(c_sh + 5) * clk + 2n} 0 {(c_sh + 25) * clk} 0 {(c_sh + 25) * clk + 2n} {vddd}
+ {(c_stop2 + 5) * clk} {vddd} {(c_stop2 + 5) * clk + 2n} 0 {(c_stop2 + 30) * clk} 0 {(c_stop2 + 30) * clk + 2n} {vddd})
vtx tx_s 0 pwl(0 {vddd}
+ {(c_rel - 36) * clk} {vddd} {(c_rel - 36) * clk + 2n} 0 {c_end * clk} 0 {c_end * clk + 2n} {vddd}
+ {(c_sh + 5) * clk} {vddd} {(c_sh + 5) * clk + 2n} 0 {c_x2 * clk} 0 {c_x2 * clk + 2n} {vddd}
+ {(c_stop2 + 5) * clk} {vddd} {(c_stop2 + 5) * clk + 2n} 0 {(c_stop2 + 25) * clk} 0 {(c_stop2 + 25) * clk + 2n} {vddd})
vsel0 sel0_s 0 pwl(0 0
+ {(c_rel - 38) * clk} 0 {(c_rel - 38) * clk + 2n} {vddd} {(c_t0 + 1) * clk} {vddd} {(c_t0 + 1) * clk + 2n} 0
+ {(c_sh + 3) * clk} 0 {(c_sh + 3) * clk + 2n} {vddd} {(c_sh + 27) * clk} {vddd} {(c_sh + 27) * clk + 2n} 0
+ {(c_stop2 + 3) * clk} 0 {(c_stop2 + 3) * clk + 2n} {vddd} {(c_stop2 + 31) * clk} {vddd} {(c_stop2 + 31) * clk + 2n} 0)
vsel3 sel3_s 0 pwl(0 0 {2 * clk} 0 {2 * clk + 2n} {vddd}
+ {(c_rel - 39) * clk} {vddd} {(c_rel - 39) * clk + 2n} 0 {(c_t0 + 2) * clk} 0 {(c_t0 + 2) * clk + 2n} {vddd}
+ {(c_sh + 2) * clk} {vddd} {(c_sh + 2) * clk + 2n} 0 {(c_sh + 28) * clk} 0 {(c_sh + 28) * clk + 2n} {vddd}
+ {(c_stop2 + 2) * clk} {vddd} {(c_stop2 + 2) * clk + 2n} 0 {(c_stop2 + 32) * clk} 0 {(c_stop2 + 32) * clk + 2n} {vddd})
vrows rows_s 0 pwl(0 0
+ {(c_rel - 40) * clk} 0 {(c_rel - 40) * clk + 2n} {vddd} {(c_t0 + 3) * clk} {vddd} {(c_t0 + 3) * clk + 2n} 0
+ {(c_sh + 1) * clk} 0 {(c_sh + 1) * clk + 2n} {vddd} {(c_sh + 29) * clk} {vddd} {(c_sh + 29) * clk + 2n} 0
+ {(c_stop2 + 1) * clk} 0 {(c_stop2 + 1) * clk + 2n} {vddd} {(c_stop2 + 33) * clk} {vddd} {(c_stop2 + 33) * clk + 2n} 0)

* kit buffers, then the slice's level shifters with their power-on levels. The row's
* pixel lines on the other 127 columns have their own shifters, as a row driver would.
rramp ramp_s ramp_in 1k
rhold hold_s hold_in 1k
rimg img_s img_in 1k
rtx tx_s tx_in 1k
rsel0 sel0_s sel0_in 1k
rsel3 sel3_s sel3_in 1k
rrows rows_s rows_in 1k
xbramp ramp_d ramp_in vddd 0 sg13g2_buf_1
xbhold hold_d hold_in vddd 0 sg13g2_buf_1
xbimg img_d img_in vddd 0 sg13g2_buf_1
xbtx tx_d tx_in vddd 0 sg13g2_buf_1
xbsel0 sel0_d sel0_in vddd 0 sg13g2_buf_1
xbsel3 sel3_d sel3_in vddd 0 sg13g2_buf_1
xbrows rows_d rows_in vddd 0 sg13g2_buf_1
xlramp ramp_d ramp_rstb ramp_rstbb 0 vdda vddd 0 level_shifter
xlhold hold_d hold holdb 0 vdda vddd 0 level_shifter
xlimg img_d rstb_img rstb_imgb vdda vdda vddd 0 level_shifter
xltx tx_d txb txbb vdda vdda vddd 0 level_shifter
xlsel0 sel0_d sel0 sel0b 0 vdda vddd 0 level_shifter
xlsel3 sel3_d sel3 sel3b 0 vdda vddd 0 level_shifter
xlrows rows_d rows_rstb rows_rstbb vdda vdda vddd 0 level_shifter
xlimgr img_d rstb_row rstb_rowb vdda vdda vddd 0 level_shifter
xltxr tx_d txb_row txb_rowb vdda vdda vddd 0 level_shifter

* One reset-drain mux serves every column of the deck, with the wire of its line
xmux sel0 0 0 sel3 rd vrst vrefh vrefl vdda 0 rd_mux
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

xc1 rampx rd rstb_img txb rows_rstb compx1 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i1}
xc2 rampx rd rstb_img txb rows_rstb compx2 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i2}
xc3 rampx rd rstb_img txb rows_rstb compx3 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i3}
xc5 rampx rd rstb_img txb rows_rstb compx5 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i5}
xc7 rampx rd rstb_img txb rows_rstb compx7 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i7}
xc8 rampx rd rstb_img txb rows_rstb compx8 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i8}
xc9 rampx rd rstb_img txb rows_rstb compx9 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i9}
xc10 rampx rd rstb_img txb rows_rstb compx10 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i10}
xc11 rampx rd rstb_img txb rows_rstb compx11 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i11}
xc13 rampx rd rstb_img txb rows_rstb compx13 vbn vbnc vcas vbp vdda vddd 0 hdr_column iph={i13}

* Column 6 is the row load's read column, with the other 127 columns beside it
xload ramp rampx col6 line6 rd rows_rstb colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol6 rampx col6 line6 comp6 vbn vbnc vcas vbp vdda vddd 0 column
xcompload6 compx6 comp6 vddd 0 sg13g2_buf_1
xpix6 rd rstb_img txb pd6 fd6 col6 line6 vdda 0 pixel
cpd6 pd6 0 50f
bph6 pd6 0 i={i6} * (1 - exp(-max(v(pd6), 0) / 50m))

* The row's pixels on the other 127 columns, each column with its own reset drain
vrdr rdr_s 0 pwl(0 0
+ {(c_rel - 38) * clk} 0 {(c_rel - 38) * clk + 2n} 2.3 {(c_t0 + 1) * clk} 2.3 {(c_t0 + 1) * clk + 2n} 0
+ {(c_sh + 3) * clk} 0 {(c_sh + 3) * clk + 2n} 2.3 {(c_sh + 27) * clk} 2.3 {(c_sh + 27) * clk + 2n} 0
+ {(c_stop2 + 3) * clk} 0 {(c_stop2 + 3) * clk + 2n} 2.3 {(c_stop2 + 31) * clk} 2.3 {(c_stop2 + 31) * clk + 2n} 0)
rrdr rdr_s rdr 10
xcrowd rdr rstb_row txb_row pdr fdr colr liner vdda 0 pixel m=127
cpdr pdr 0 {127 * 50f}
bphr pdr 0 i={i_crowd} * (1 - exp(-max(v(pdr), 0) / 50m))

.csparam clk={clk}
.csparam n_th={n_th}
.csparam c_rel={c_rel}
.csparam i1={i1}
.csparam i2={i2}
.csparam i3={i3}
.csparam i5={i5}
.csparam i6={i6}
.csparam i7={i7}
.csparam i8={i8}
.csparam i9={i9}
.csparam i10={i10}
.csparam i11={i11}
.csparam i13={i13}

.control
save v(rampx) v(xramp.rampc) v(vddd)
+ v(compx1) v(compx2) v(compx3) v(compx5) v(compx6) v(compx7)
+ v(compx8) v(compx9) v(compx10) v(compx11) v(compx13)
+ v(xc1.fd) v(xc2.fd) v(xc3.fd) v(xc5.fd) v(fd6) v(xc7.fd)
+ v(xc8.fd) v(xc9.fd) v(xc10.fd) v(xc11.fd) v(xc13.fd)
+ v(xc1.line) v(line6) v(liner) v(fdr)

foreach tint 2048 4096
  alterparam t_int = $tint
  reset
  let t_int = $tint
  let c_t0 = c_rel + n_th + 4
  let c_end = c_t0 + t_int
  let c_s = c_end + 40
  let c_sh = c_s + n_th + 64
  let c_r2 = c_sh + 26 + 49
  let c_r = c_r2 + 250 + 49
  let t0 = c_t0 * clk
  let t_end = c_end * clk
  let t_s = c_s * clk
  let t_sh = c_sh * clk
  let t_r2 = c_r2 * clk
  let t_r = c_r * clk
  let tstop = (c_r + 250) * clk
  tran 10n $&tstop 0 100n

  set out = hdr_{$tint}.txt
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

  let half = 0.5 * v(vddd)[length(v(vddd)) - 1]
  foreach k 1 2 3 5 6 7 8 9 10 11 13
    if $k = 6
      set fd = v(fd6)
    else
      set fd = v(xc{$k}.fd)
    end
    let iph = i{$k}
    echo "iph $k $&iph" >> $out

    * merged node after its reset kick, and just before the transfer gate opens
    let t_a = t0 + 10 * clk
    let t_b = t_end - clk
    meas tran fd_a find $fd at=$&t_a
    meas tran fd_b find $fd at=$&t_b
    echo "fd_start $k $&t_a $&fd_a" >> $out
    echo "fd_end $k $&t_b $&fd_b" >> $out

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
    meas tran comp_low min v(compx$k) from=$&t_s to=$&t_sh
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_s
      echo "signal $k $&fd_signal $&t_fall" >> $out
    else
      echo "signal $k $&fd_signal none" >> $out
    end

    * reset conversions: a dim pixel's, reset under the held ramp (reset2), then
    * a released pixel's, reset with the ramp in reset (reset)
    let t_r2_end = t_r - 49 * clk
    meas tran fd_reset find $fd at=$&t_r2
    meas tran comp_low min v(compx$k) from=$&t_r2 to=$&t_r2_end
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_r2
      echo "reset2 $k $&fd_reset $&t_fall" >> $out
    else
      echo "reset2 $k $&fd_reset none" >> $out
    end
    meas tran fd_reset find $fd at=$&t_r
    meas tran comp_low min v(compx$k) from=$&t_r to=$&tstop
    if comp_low lt half
      meas tran t_fall when v(compx$k)=$&half fall=1 td=$&t_r
      echo "reset $k $&fd_reset $&t_fall" >> $out
    else
      echo "reset $k $&fd_reset none" >> $out
    end
  end
  rusage time tranpoints traniter
end
.endc
.end
