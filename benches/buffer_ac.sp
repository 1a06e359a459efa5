* atrip ramp buffer: loop gain as a unity follower under the row load, at vcm

.include ../benches/column_load.spice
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
vbufdd vdda vdda_buf 0
xbuf inp inn ramp ibuf vhand vdda_buf 0 ramp_buffer
vloop inn ramp dc 0 ac 1

* Ramp line, the other 127 columns and the read column at the far end. The parked
* rows' RD sits at 1.1 V, the level a parked FD reaches in the trip bench, because
* with RD at VSS only junction leakage sets FD and the operating point fails.
vpark rd_park 0 1.1
xload ramp rampx col line rd_park 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column

.control
* The buffer's quiescent current from the same operating point that ac computes
* first. After ac the source's current holds the small-signal solution instead.
op
let buffer_iq_ua = 1e6 * i(vbufdd)
print buffer_iq_ua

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
