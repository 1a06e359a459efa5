* atrip ramp: trim 255, ramp released from VSTART and read at the far end of the ramp line

.include ../spice/ramp_gen.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2

* supplies; the row's follower drains have their own
vdda vdda 0 {vdd}
vrow vdda_row 0 {vdd}
vddd vddd 0 {vddd}

* bench levels
ibias vdda ibias 10u
vstart vstart_s 0 2.45
rstart vstart_s vstart 100

* trim 255 through kit buffers
rtrim vddd trim_hi 1k
xbt0 b0 trim_hi vddd 0 sg13g2_buf_1
xbt1 b1 trim_hi vddd 0 sg13g2_buf_1
xbt2 b2 trim_hi vddd 0 sg13g2_buf_1
xbt3 b3 trim_hi vddd 0 sg13g2_buf_1
xbt4 b4 trim_hi vddd 0 sg13g2_buf_1
xbt5 b5 trim_hi vddd 0 sg13g2_buf_1
xbt6 b6 trim_hi vddd 0 sg13g2_buf_1
xbt7 b7 trim_hi vddd 0 sg13g2_buf_1

* ramp reset at VDDA level, released at 5 us and applied again at 65 us
vrst rstb_s 0 pwl(0 0 5u 0 5.005u {vdd} 65u {vdd} 65.005u 0)
rrst rstb_s rstb 1k

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
xramp b0 b1 b2 b3 b4 b5 b6 b7 rstb 0 vdda ramp vstart idac icas ibuf vhand vdda 0 ramp_gen

* Ramp line, the other 127 columns and the read column at the far end. The parked
* rows' RD starts at 1.1 V, the level a parked FD reaches in the trip bench, and
* falls to VSS within 1 us. With RD at VSS from the start only junction leakage
* sets FD, and the operating point fails.
vpark rd_park 0 pwl(0 1.1 0.5u 1.1 1u 0)
xload ramp rampx col line rd_park 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column

* sink current: a second DAC and core at trim 255, with the capacitor node held at 2.45 V, then at 1.35 V
ibias2 vdda ibias2 10u
xbias2 ibias2 idac2 icas2 ibuf2 vbn2 vbnc2 vcas2 vbp2 vhand2 vdda 0 bias
rbuf2 ibuf2 0 100k
xdac2 b0 b1 b2 b3 b4 b5 b6 b7 iin2 idac2 0 dac_array
rrstb2 vdda rstb2 1k
xcore2 iin2 hold rstb2 0 vdda vstart icas2 vdda 0 ramp_core
vhold hold 0 pwl(0 2.45 30u 2.45 32u 1.35)

.control
tran 5n 68u 0 40n

* slope in 50 mV windows of fall, from 50 mV below the start level
meas tran v_start find v(rampx) at=4.9u
meas tran v_end find v(rampx) at=64.9u
let windows = floor((v_start - v_end) / 0.05) - 1
let level = v_start - 0.05
meas tran t_prev when v(rampx)=$&level fall=1 td=5u
let k = 1
let slope_first = 0
let dev_max = 0
let fall_ok = v_start - v_end
let broken = 0
while k <= windows
  let level = v_start - 0.05 * (k + 1)
  meas tran t_next when v(rampx)=$&level fall=1 td=5u
  let slope = 0.05 / (t_next - t_prev) / 1000
  if k = 1
    let slope_first = slope
  end
  let dev = 100 * (slope / slope_first - 1)
  echo "window $&k: down to $&level V, slope $&slope mV/us, deviation $&dev %"
  if (k <= 21) & (abs(dev) > dev_max)
    let dev_max = abs(dev)
  end
  if (broken = 0) & (abs(dev) > 2)
    let fall_ok = 0.05 * k
    let broken = 1
  end
  let t_prev = t_next
  let k = k + 1
end

* a fall short of 1.1 V leaves part of the range with no slope at all
if windows < 21
  let dev_max = 100
end
let fall_v = fall_ok
let slope_dev_pct = dev_max
let slope_mv_us = slope_first
print fall_v slope_dev_pct slope_mv_us

meas tran isink_245 avg i(vhold) from=20u to=29u
meas tran isink_135 avg i(vhold) from=50u to=60u
let isink_245_na = -1e9 * isink_245
let isink_135_na = -1e9 * isink_135
print isink_245_na isink_135_na

* ramp reset: error at the far end 2 us after RSTB falls again
meas tran v_back find v(rampx) at=67u
let reset_error_mv = 1000 * (v_back - v_start)
print reset_error_mv

* CPU time for the CI log
rusage time tranpoints
.endc

.end
