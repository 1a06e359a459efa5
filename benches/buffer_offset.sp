* atrip ramp buffer: offset as a unity follower under the row load, input from 1.1 to 2.45 V

.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2

vdda vdda 0 {vdd}
vrow vdda_row 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u

xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
* DAC and core bias outputs parked on resistors
rdac idac 0 100k
rcas icas 0 100k

vin in_s 0 1.9
rin in_s inp 1k
xbuf inp ramp ramp ibuf vhand vdda 0 ramp_buffer

* Ramp line, the other 127 columns and the read column at the far end. The parked
* rows' RD sits at 1.1 V, the level a parked FD reaches in the trip bench, because
* with RD at VSS only junction leakage sets FD and the operating point fails.
vpark rd_park 0 1.1
xload ramp rampx col line rd_park 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column

.control
* benches/buffer_offset.tcl reads the sweep from the run folder
set numdgt=12
dc vin 1.1 2.45 0.05
wrdata buffer_offset.txt v(inp) v(ramp)

* CPU time for the CI log
rusage time
.endc

.end
