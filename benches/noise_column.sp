* atrip column noise at the trip point: pixel and column, FD as the input, the sense node as the output

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias.spice
.include ../build/xschem/column.spice
.include ../build/xschem/pixel.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2 vfd=1.7
.temp 27
.option seed=1 method=gear reltol=1e-4 itl1=1000

* supplies and bias, as in the trip bench
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrow vrow 0 {vdd}
ibias vdda ibias 10u
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
rdac idac 0 300k
rcas icas 0 600k
rbuf ibuf 0 120k
chand vhand 0 20f

* FD held by the input source, reset and transfer gates off
vfd fd 0 dc {vfd} ac 1
xpix 0 vdda vdda pd fd col line vdda 0 pixel
cpd pd 0 50f
rpd pd 0 1g noisy=0

* The parked rows' RD sits at 1.1 V, the level a parked FD reaches in the trip
* bench, because with RD at VSS only junction leakage sets FD and the operating
* point fails.
vpark rd_park 0 1.1

* Noiseless ramp source: the ramp's own noise is taken in the ramp bench
vramp ramp0 0 dc {vfd}
xload ramp0 rampx col line rd_park 0 colr liner vbn vbnc vcas vbp vdda vrow vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column

.csparam vddd={vddd} vfd={vfd}

.control
* trip point: the ramp level at which COMP crosses half of VDDD, found in two sweeps
let half = vddd / 2
let low = vfd - 0.1
let high = vfd + 0.1
dc vramp $&low $&high 1m
meas dc coarse when v(comp)=$&half cross=1
let low = coarse - 2m
let high = coarse + 2m
dc vramp $&low $&high 10u
meas dc ramp_trip when v(comp)=$&half cross=1
let dc_trip_mv = 1000 * (ramp_trip - vfd)
print dc_trip_mv
alter vramp dc = $&ramp_trip
op
let sense_v = v(xcol.sense)
let line_v = v(line)
let col_v = v(col)
print sense_v line_v col_v

* gain from FD to the sense node and its bandwidth
ac dec 20 1k 100meg
let gain = abs(v(xcol.sense))
let gain_db = db(gain)
meas ac gain_low find gain at=10k
let gain_corner_db = db(gain_low) - 3
meas ac f3db_hz when gain_db=$&gain_corner_db fall=1
meas ac unity_hz when gain_db=0 fall=1
print gain_low f3db_hz unity_hz

* Noise at the sense node over the band, referred to FD by ngspice. The last
* argument keeps each device's share in the integrated plot.
noise v(xcol.sense) vfd dec 20 10k 10meg 1
let column_noise_uv = 1e6 * inoise_total
let sense_noise_uv = 1e6 * onoise_total
print column_noise_uv sense_noise_uv
print all > column_noise_devices.txt
setplot previous
wrdata column_noise.txt inoise_spectrum

rusage time
.endc

.end
