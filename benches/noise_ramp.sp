* atrip ramp noise: DAC, ramp core and buffer at the calibrated trim, read at RAMPX under the row load

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias.spice
.include ../build/xschem/column.spice
.include ../build/xschem/pixel.spice
.include ../build/xschem/ramp_core.spice
.include ../build/xschem/ramp_buffer.spice
.include ../build/pex/dac_array.spice
.include ../benches/column_load.spice
.param vdd=3.3 vddd=1.2 vlevel=1.7
.temp 27
.option seed=1 method=gear reltol=1e-4 itl1=1000

vdda vdda 0 {vdd}
vrow vdda_row 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u
xbias ibias idac icas ibuf vbn vbnc vcas vbp vhand vdda 0 bias
vstart vstart 0 2.45

* trim 195 (found by the slice's search at typical), bits straight from VDDD
xdac vddd vddd 0 0 0 0 vddd vddd iin idac 0 dac_array

* The generator is placed by its parts, as in spice/ramp_gen.spice. A ramping node
* has no operating point, so the capacitor node is held at a ramp level by a source,
* and the noise is taken in two parts: the buffer and the line with the capacitor
* node quiet, and the current that the core pushes into that source, which the
* capacitor integrates while the ramp runs. HSENSE gives that current as a voltage.
xcore iin rampc vdda 0 vdda vstart icas vdda 0 ramp_core
xbuf rampc ramp ramp ibuf vhand vdda 0 ramp_buffer
vhold rampc 0 dc {vlevel} ac 1
hsense isense 0 vhold 1

* Ramp line, the other 127 columns and the read column at the far end. The parked
* rows' RD sits at 1.1 V, the level a parked FD reaches in the trip bench, because
* with RD at VSS only junction leakage sets FD and the operating point fails.
vpark rd_park 0 1.1
xload ramp rampx col line rd_park 0 colr liner vbn vbnc vcas vbp vdda vdda_row vddd 0 column_load
xcol rampx col line comp vbn vbnc vcas vbp vdda vddd 0 column

.csparam vlevel={vlevel}

.control
op
let isink_na = -1e9 * i(vhold)
let rampx_v = v(rampx)
print isink_na rampx_v

* buffer, bias and ramp line at the far end, the capacitor node quiet
noise v(rampx) vhold dec 20 10k 10meg 1
let buffer_noise_uv = 1e6 * onoise_total
print buffer_noise_uv
setplot previous
wrdata buffer_noise.txt onoise_spectrum
setplot next
print all > buffer_noise_devices.txt

* Core current into the capacitor, written for scripts/noise_report.tcl, which
* turns it into the ramp's walk over the window
noise v(isense) vhold dec 50 10 10meg
setplot previous
wrdata core_noise.txt onoise_spectrum
let core_white_fa = 1e15 * onoise_spectrum[length(frequency) - 1]
print core_white_fa

rusage time
.endc

.end
