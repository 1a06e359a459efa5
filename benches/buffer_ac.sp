* atrip ramp buffer: loop gain as a unity follower under the row load, at vcm

.param vdd=3.3 vddd=1.2 vcm=1.9

vdda vdda 0 {vdd}
vrow vdda_row 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
* DAC and core bias outputs parked on resistors
rdac idac 0 100k
rcas icas 0 100k

* INN is a gate, so a series source there breaks the loop for AC and keeps the DC operating point
vin in_s 0 {vcm}
rin in_s inp 1k
xbuf inp inn ramp ibuf vhand vdda 0 ramp_buffer
vloop inn ramp dc 0 ac 1

* ramp line, 1.28 mm, with 127 columns and one at the far end
rl1 ramp rl1 62.5
cl1 rl1 0 62.5f
rl2 rl1 rl2 62.5
cl2 rl2 0 62.5f
rl3 rl2 rl3 62.5
cl3 rl3 0 62.5f
rl4 rl3 rampx 62.5
cl4 rampx 0 62.5f
xrow rampx colr liner compr vbn vbnc vcas vbp vdda_row vddd 0 column m=127
ccolr colr 0 {127 * 250f}
cliner liner 0 {127 * 250f}
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column
ccol col 0 250f
cline line 0 250f

.control
ac dec 20 10 1g
let loop_gain = -v(ramp) / v(inn)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
print pm_deg ugf_mhz

* CPU time for the CI log
rusage time
.endc

.end
