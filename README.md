# atrip

atrip is the readout of one pixel column for an always-on vision sensor, built on
IHP SG13G2. It converts by single slope: a falling ramp is compared in the column
with the floating diffusion (FD) of the selected pixel, and a 10-bit counter at
20 MHz counts until the column trips. At power-up the logic calibrates the ramp's
slope through a reference pixel in the same column, so that two FD levels 256 mV
apart land 256 codes apart at every corner. Image conversions use digital
correlated double sampling (CDS). An HDR row instead holds the ramp at a threshold
through the exposure and counts the time until a bright pixel falls through it,
while a dim pixel is converted as usual when the exposure ends. The analog side runs
on sg13_hv devices from VDDA (2.7 to 3.6 V), the logic on sg13g2_stdcell from VDDD
(1.08 to 1.32 V), from -20 to 85 C.

## Block diagram

```
VSTART 2.45 V ──[reset switch]──────────────────────────────────┐
trim[7:0] ─▶ DAC 8 b ─▶ PMOS 32:1 ─▶ NMOS sink ─[hold: to dump]─┴── CRAMP 20 pF ─▶ BUFFER ─▶ RAMP line ─▶ 128 columns
                                                                                  (class AB, unity gain)     │
 pixel       FD ─▶ Mpix ──┐ COL ┌── Mfol ◀─ RAMP                                                               │
 reference   FD ─▶ Mpix ──┤     └── cascoded sink 4 uA                         column ◀───────────────────────┘
                          LINE ─▶ cascode ─▶ SENSE ── PMOS load 2 uA
                           │                  └─▶ skewed inverter (VDDA) ─▶ hv inverter (VDDD) ─▶ COMP
                           └── line clamp from VDDA, off at a normal trip (HDR)
 RD line ◀── mux (VRST 2.3, VREFH 2.3, VREFL 2.044, VSS) ◀── level shifters ◀── logic ◀── COMP, CLK
```

The pixel's comparator NMOS (Mpix) and the column's ramp follower (Mfol) share the
column node COL and its current sink. While the ramp is above FD the follower takes
the whole tail current. As the ramp falls past FD the current moves to Mpix, the
column line LINE passes it through a common-gate cascode to the sense node, and
the sense node falls through the inverters to COMP. The reference pixel is reset
through the reset drain line RD to VREFH and VREFL in turn, and the search sets
trim[7:0] so that the two conversions lie 256 codes apart.

The other rows of the column are held in reset with RD at VSS whenever no pixel is
being reset, so they sit at the reset PMOS's floor through every ramp and trip the
column only well after the 880-code window has ended with ovf. The 128 columns share
the ramp and the bias lines. The ramp generator has a bias reference of its own, and
the column load line is driven by a source follower, so the read column's code moves
by under one code when every other column trips at its level.

## Results

Every figure below is from ngspice with the DAC array as its extracted layout
(make pex) and every other block as its schematic with estimated wire loads. The
slice, inl (16 levels), trip (40 samples) and block figures are from `make corners`
(doc/corners.rst), the overflow figures from `signoff run signoff/overflow.toml`, the DNL from
`signoff run signoff/dac_array.toml` and the buffer offset from `make buffer_offset`
(doc/buffer_offset.rst). The INL and dynamic-range figures are from the real-number
model, fitted at each corner from block runs of the same netlists (`make inl`,
doc/inl.rst, and `make hdr_model`, doc/hdr_model.rst). The HDR deck's figures are
from `signoff sim signoff/hdr.toml hdr --corner C` at each corner C (doc/hdr.rst), the
held ramp's from the last run of hdr_hold at the three corners, the CI slice's HDR
row from `signoff sim signoff/atrip.toml slice --corner typ` and, at slow and fast,
from the CI run that doc/cpu.rst names (In CI),
the logic's from `make logic` and its routing and slack from `make flow`
(doc/flow.rst). The rows that are not met or not yet run are in `signoff/pending`,
which `make test` prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| span, whole slice on transistors, fine search from the model's trim | 256 +- 3 codes | 255.02 at typ, 256.51 at slow, 255.85 at fast | slice |
| cds_code, 200 mV step | 200 +- 5 codes | 200.11 at typ (201.00 at slow, 200.78 at fast) | slice |
| model_agree, the model's CDS of the same FD levels against the transistors' | <= 2 % | 0.49 % at typ, 0.51 % at slow, 0.94 % at fast | slice |
| inl, best fit over 16 levels from the reset level to 0.6 V below it (model) | +-4 LSB (stretch +-2) | 1.03 at typ, 0.61 at slow, 1.49 at fast | inl |
| power, ramp generator, buffer, column and pixel | <= 550 uW | 374.3 uW at typ | slice |
| ramp_fall at trim 255 | >= 1.1 V | 1.435 V at slow, -20 C | ramp |
| ramp_slope at trim 255 | <= 2 % | 0.048 % at slow, 85 C | ramp |
| trip_offset, 40 samples | +- 60 mV | -31.6 to +10.8 mV over three corners, FD 1.7 and 2.3 V | trip |
| buffer_pm under the row load | >= 55 deg | 77.8 deg at fast, vcm 1.35 V | buffer_ac |
| startup, each supply leading by 5 us | <= 20 us | 1.23 us at slow, VDDD first | powerup |
| streak, 127 other columns tripping at the read level (project row) | +- 1 code | 0.50 to 0.58 codes over three corners, FD 1.7 and 2.3 V | streak |
| overflow, parked rows past the window's end (project row) | >= 20 codes | 68.8 at ss, 3.6 V, -20 C; 151.6 to 260.2 at the three corners | overflow |
| overflow, lowest signal before the window's end (project row) | >= 20 codes | 84.9 at slow | overflow |
| DAC array DNL, code steps 165 to 229, 40 samples (project row) | <= 1.5 LSB | 0.459 LSB worst of 40 samples at typ | dnl (signoff/dac_array.toml) |
| HDR row in the slice at T_INT = 512, 42 nA (n = 25 or 26), light with the logic's G against the model's row (project row) | <= 3 % | 4.13 % at typ (missed, pending: one count in 25 apart, 2.3 ns either side of a clock edge), 0.59 % at slow, 0.56 % at fast | slice |
| HDR row in the slice, light against I T_INT / C (project row) | <= 5 % | -3.36 % at typ, -1.93 % at slow, -1.96 % at fast | slice |
| HDR light of released pixels with a measured time of 20 clocks or more, 2048 and 4096 (project row) | +-5 % | 1.55 % at typ, 2.04 % at slow, 1.72 % at fast | hdr |
| HDR light of dim pixels (project row) | +-5 % | -1.54 % at typ, -2.38 % at slow, -1.16 % at fast | hdr |
| HDR step at the knee, two columns a side within 1.5 times the knee (project row) | +-1 % | 1.15 % at typ (missed), 0.97 % at slow, 1.02 % at fast (missed); pending | hdr |
| HDR G from the release-direction trial, less the threshold's G (project row) | +-1.5 codes | -1.37 at typ, +2.71 at slow (missed), +2.82 at fast (missed); pending | hdr |
| HDR dark merged node over T_INT = 4096 (project row) | +-1 mV | -0.003 mV at typ, -0.007 mV at slow, +0.309 mV at fast | hdr |
| HDR merged node 1 us after t0 less R_rel's level (project row) | +-1 mV | -5.67 mV at typ, -3.70 mV at slow, -7.19 mV at fast (missed, pending) | hdr |
| HDR held ramp over T_INT = 4096, 127 columns releasing (project row) | <= 1 mV | 0.010 to 0.020 mV | hdr_hold |
| HDR read column's release with 127 others releasing (project row) | +-1 clock | 1 at typ, 0 at slow and fast | hdr |
| HDR dynamic range at T_INT = 4096 (model, estimated) | aim >= 100 dB | 105.7 to 106.2 dB; accurate range 45.8 to 46.0 dB measured from a measured time of 20 clocks with the delay table, linear range 59 dB estimated | hdr_model |
| dark CDS, no photo charge | none | -1 code at typ | slice (make dark) |
| logic bench, around the model | 0 failures | 0 failures in 43,323 checks | logic |
| logic reset test | 0 unknown bits | 0 | logic |
| logic routed, router violations | 0 | 0 | flow |
| logic setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 36.535 ns (slow) | flow |
| logic hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.044 ns (fast) | flow |

The whole slice and every block bench also ran once at the four crossings of
sweeps/crossings.toml (`make crossings`, doc/crossings.rst), and every row held
there: the span 255.37 to 256.95 codes, the CDS code 200.63 to 201.91, model_agree
at most 1.02 % and the slice's HDR row at most 1.76 %. The datasheet
(doc/datasheet.rst) gives the figures at each corner and the command that made
them. CI reruns every row at every corner it names.

## Make targets

| Target | What it does |
|---|---|
| `make netlists` | netlists every xschem cell into build/xschem/ |
| `make cosim` | builds the logic for ngspice's d_cosim with Verilator (build/cosim/) |
| `make layout` | draws the DAC array with Magic (layout/dac_array.tcl) into build/layout/dac_array.gds |
| `make lvs` | signoff's extraction and match of the drawn array (Magic and netgen), into build/extracted/ |
| `make pex` | the extracted array with each bit's units merged (scripts/merge_units.tcl), which the slice's benches simulate |
| `make logic` | runs the self-checking logic bench and the reset test in Icarus |
| `make flow` | places and routes the logic with the stock OpenROAD flow in build/flow and times it at the slow and fast Liberty (build/flow/figures.txt) |
| `make typical` | runs the whole slice at the typical corner: the model's search at its corner gives trim_in, the fine search runs on transistors, then a reset and a signal conversion with digital CDS, converted on the model as well (model_error_pct), then a G measurement on transistors around the model's G_L and one bright HDR row at T_INT = 512 judged against the model's row (hdr_error_pct) |
| `make corners` | runs the slice, the inl bench (16 levels) and every block bench (ramp, buffer_ac, powerup, streak, and trip with its 40 mismatch samples) at typ, slow and fast, and writes doc/corners.rst, failures included |
| `make fullcal` | runs the whole power-up search on transistors at typical, with the model's search at the same corner beside it (sweeps/fullcal.toml), and writes doc/fullcal.rst, failures included |
| `make mc` | runs the trip bench over 40 fixed-seed mismatch samples at both FD levels and every corner, and writes doc/mismatch.rst (runs, mean, sigma, least and greatest) |
| `make crossings` | runs the block benches and the whole slice once at the four crossings of sweeps/crossings.toml, and writes doc/crossings.rst |
| `make dark` | runs the slice's image conversion at typical with no photo charge (sweeps/dark.toml), and writes doc/dark.rst |
| `make hdr` | runs `make hdr_slice` and `make hdr_model` |
| `make hdr_slice` | runs the whole slice in HDR mode at typ, slow and fast (sweeps/hdr_slice.toml): the fine search, the G measurement on transistors, a dim and a bright row at T_INT = 512, each against the model's row and against I T_INT / C; writes doc/hdr_slice.rst |
| `make hdr_delay` | runs the hdr deck at typ, slow and fast and fits the one delay table d = a + b sqrt(n) of every corner on its fitted columns, in the logic's count frame, into benches/hdr_delay.txt |
| `make kick` | the reset kick on FD alone and on the merged node at typ, slow and fast, as built and with the reset line slowed to a 200 ns edge (sweeps/kick.toml, build/kick/sim.log) |
| `make hdr_model` | fits the model with its HDR block runs at the three corners, sweeps eight decades of photocurrent at T_INT = 4096 and 2048, reconstructs them with the delay table benches/hdr_delay.txt (or the one that HDR_DELAY names), and writes the transfer curve with its error (doc/hdr_transfer.png) and the dynamic range (doc/hdr_model.rst) |
| `make buffer_offset` | sweeps the ramp buffer's input from 1.1 to 2.45 V under the row load at typical and at 2.7 V on the slow process at -20 and 85 C, nominal and over 20 mismatch samples (sweeps/buffer_offset.toml), and writes doc/buffer_offset.rst |
| `make noise` | the noise estimate from .noise at typical (column, ramp generator, and the rppd check), written to doc/noise.rst |
| `make inl` | fits the model at typ, slow and fast, calibrates it with the whole search and converts 1024 levels from the reset level to 0.6 V below it; writes doc/inl.rst and doc/inl.png |
| `make model` | fits the model at the three corners and writes its parameters, its residuals against the block runs and its trim to doc/model.rst (sweeps/model.toml) |
| `make plots` | redraws the datasheet's plots from the record folders of make corners and make mc, and the layout picture |
| `make results` | writes the datasheet's results table (doc/results.rst) from the record folders of the last runs |
| `make test` | what CI runs: the project's own tests, `signoff run` on every configuration in signoff/, the CPU time of every run, and the pending list |

`bash .ci/run` installs what is missing, builds everything from source and runs
`make test`, which took 54 minutes on 8 cores in the last clean-clone run (doc/cpu.rst), against an aim of 30 (signoff/pending). The sweeps take long (make corners about 25 minutes with 5 jobs, most of it
the slice and the 240 trip runs; make fullcal about 25 minutes) and are not part of CI;
their last results are committed in doc/.

## The model

Records too long for transistors (linearity over many levels, and the coarse trim
that the slice bench starts its fine search from) run on a real-number model in
SystemVerilog, model/atrip_model.sv. `atrip_model` is rtl/atrip_ctrl.sv itself with
`atrip_model_analog` in place of the transistors. The logic testbench
(tests/logic/atrip_ctrl_tb.sv) runs around `atrip_model_analog` with the fit of the
typical corner (tests/cases/model_typ.params), and its knobs (gain, photo,
reset_offset, rows_held, rows_float) set up its cases. The model is event-driven: when
the ramp is released it computes the trip time and schedules comp.

The model follows these equations, with u the ramp core's fall from its rest level V0:

| Part | Equation | Parameters |
|---|---|---|
| DAC | I(k) = sum of the bit currents of trim k | dac_bit0 to dac_bit7 |
| ramp core | du/dt = S (1 + e1 u + e2 u^2), S = slope_per_amp I(k) | ramp_v0, slope_per_amp, shape_e1, shape_e2 |
| buffer and line | RAMPX = core + offset + offset_slope (core - V0) + lag S | buffer_offset, buffer_offset_slope, buffer_lag |
| release | the core starts to fall release_delay after ramp_rstb rises | release_delay |
| column | the ramp trips at trip_offset + trip_gain FD + trip_bow (FD - 2 V)^2, and comp falls trip_delay later; an FD whose reset opens on the falling ramp at level V_set trips trip_droop (V0 - V_set) higher | trip_offset, trip_gain, trip_bow, trip_delay, trip_droop |
| reset | FD = level + kick_offset + kick_slope (level - 2 V) | kick_offset, kick_slope |
| merged node (HDR) | V = VRST + merged_kick - I t / C while txb_img is on and rstb_img off | merged_capacitance, merged_kick |
| held ramp (HDR) | the ramp at the hold, plus a step, then a drift | hold_step, hold_drift |
| release (HDR) | the column lets go when the held ramp lies static_trip_shift above the trip level of the node, less trip_droop times the held ramp's height above the hold at count 650 where the shift is fitted, and comp rises base + root sqrt(t) later, t from the exposure's start | static_trip_shift, hold_release_base, hold_release_root |
| droop (HDR) | a reset that opens on the falling ramp at level V_set trips higher in FD terms by trip_droop (V0 - V_set); fitted from the droop block run | trip_droop |

trip_gain carries the droop of FD during the ramp and the coupling from COL and LINE,
since the trip runs measure the ramp against the FD level set before the ramp. The
parked rows are two fixed levels, one while they are held in reset and one while they float. A bench can set the image FD's reset and signal
levels directly (fd_direct, fd_reset_set, fd_signal_set), to convert FD levels that a
transistor run measured, and can hold the ramp at one trim (trim_override).

Every parameter comes from block runs at the same corner, which model/blocks.tcl writes
and runs through the corner's header and netlist, with the ramp line and row load of
benches/column_load.spice:

| Run | What it simulates | What it gives |
|---|---|---|
| ramp | the ramp generator from power-up, a 40 us ramp at trim 224, then 4.5 us ramps at 192 and 160 | V0, S per DAC current, the slope's shape, the release delay, the buffer's offset and lag |
| dac | operating points of the DAC into the ramp core at 255 and with each bit off | the bit currents |
| trip | the pixel reset through RD to 2.3, 2.0 and 1.7 V, then a PWL ramp of 20 and of 40 mV/us | the trip level against FD, the delay, the reset kick |
| hold (HDR) | the ramp generator from a settled DAC at trim 192, held at count 650 through the hold switch's level shifter | the held level's step and drift |
| hdr (HDR) | eight columns on one held ramp, each pixel's merged node reset to VRST and released by its photocurrent: three near n = 20, a third of a clock apart at typical, and the others near 40, 80, 320, 1280 and 3200 clocks | the merged node's capacitance and kick, the static trip, the release delay |
| droop (HDR) | the ramp generator at the trim of the model's own search, with a reference-style reset through RD to VREFL opened once before the ramp and once at count 264 of the falling ramp | trip_droop |

Every deck that runs a transient brings its supplies up from zero, and ngspice goes
from Newton straight to its transient operating point, without gmin or source
stepping (`optran 1 0 0 100n 10u 0`). The DAC deck's operating points keep gmin
stepping. The transient operating point that follows failed stepping leaves about
4 pS to ground on every floating node for the whole run, so model/blocks.tcl fails a
run whose log shows it.

In the last make model (doc/model.rst, run before the HDR parts were added to the
model) the model's whole search ended at trim 195, 212 and 176 at typ, slow and
fast, the transistors' own trims, with its reference codes within two codes of the
transistors' at every trim that both searches visit except the first conversion at
trim 128 at fast (187 against 190). In the last make corners, with the HDR parts in,
it ended at 195, 213 and 177, and the fine search on transistors at 195, 212 and 176,
inside its window at every corner. The slice bench has the model convert the FD
levels that the transistors held at the start of each image ramp, at the model's own
calibrated trim. In make corners it gave one code less than the transistors at typ
(203 against 204), slow (196 against 197) and fast (211 against 213), so
model_error_pct is 0.49, 0.51 and 0.94 %. The block runs of one corner, with the HDR
runs that the slice asks for, took 195 to 323 s of CPU in the last make hdr_model
(doc/hdr_model.rst), on a machine that other runs shared.

Two slips were run through the inl bench on a patched copy at the three corners. The
ramp sink that loses its cascode (tests/faults/ramp_sink_cascode.patch) bends the
ramp's slope by only about 3.5 % per volt of fall, and at typ that bend offsets the
trip's own bow, so the model's INL stays at 0.00 (typ), 0.79 (slow) and 0.61 LSB
(fast). That fault stays on ramp_slope. The FD capacitor drawn 0.51 um wide in place
of 5.1 um (tests/faults/fd_cap_width.patch) raises the coupling from COL and its bend
with level, and the INL to 7.4 (typ), 4.4 (slow) and 10.5 LSB (fast), so it is the
inl row's planted fault.

The short ramps are not fitted. The DAC's output takes several microseconds to settle
after a large step, so their slope is only compared with the fit (slope_worst_pct).
model/fit.tcl fits the parameters by least squares and writes them as `name value`
lines, which the model reads at run time. model/model.tcl runs the block decks, the fit,
Icarus, the search and conversions of FD pairs for the benches `inl` (benches/inl.tcl)
and `model` (benches/model.tcl, in sweeps/model.toml). A command bench uses it like this:

```tcl
source model/model.tcl
lassign [model::prepare $env(SIGNOFF_DIR) $env(SIGNOFF_VDDD)] runs parameters fitted residuals
set image [model::compile $env(SIGNOFF_DIR)]
lassign [model::search $image $parameters] trim conversions
# reset and signal FD of each conversion; each result is {reset_code signal_code cds ovf}
set results [model::convert $image $parameters $env(SIGNOFF_DIR) {{2.30912 2.10524}}]
```

The FD levels to convert are those at each ramp's release. FD droops by a few mV
during the reset conversion, so the level just before the transfer is lower than the
one that the reset conversion saw.

The HDR runs are made only where a bench asks for them, with `model::prepare $folder
$vddd hdr` (the slice and make hdr_model do, inl does not). `model::hdr_constants`
then gives the model's G, from the logic's own G measurement on the model, and the parts of
the model's own release delay, and `model::hdr_row` runs one HDR row at a photocurrent
and T_INT, from the merged node's and FD's reset levels that a transistor run
measured, and gives the flag, n, R, S, G, d and E, with d from a delay table
(`hdr::delay_table`) when one is passed. doc/hdr_model.rst shows the calls and the
fitted parameters at each corner.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Magic, netgen, Verilator, Icarus
Verilog, Tcl 8.6 with tcltest, GNU make and a C++ compiler, gnuplot for the plots
(make plots, inl and hdr_model, not CI), OpenROAD-flow-scripts
under `$FLOW_HOME` (with its Yosys and OpenROAD), and the IHP SG13G2 kit
under `$PDK_ROOT/ihp-sg13g2`. The sign-off command is `signoff`, installed on the
machine. It judges every row of the specification over corners and mismatch and
ends with one verdict line. Only a last line of `SIGNOFF PASS` is a sign-off. While
items remain on the pending list the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel, column, dac_array, ramp_core, ramp_buffer, level_shifter, rd_mux, bias |
| layout/ | the Magic script that draws the DAC array |
| spice/ | the levels above: ramp_gen.spice and atrip_slice.spice |
| rtl/ | the logic (atrip_ctrl.sv) and its d_cosim wrapper |
| model/ | the real-number model, its block runs, its fit and the procedures that benches call |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow, and the flow script |
| benches/ | ngspice decks and the Tcl command benches (slice, logic) |
| signoff/ | the sign-off configurations (atrip, dac_array, overflow, hdr), the locked limits and the pending list |
| sweeps/ | the crossings, whole-search, dark, HDR-slice, HDR-model, model and buffer offset configurations, which CI does not run |
| tests/ | tests of the project's own measurement and script code, the logic testbenches, planted faults, test cases |
| doc/ | datasheet, design review, CPU budget, design failures, the sweeps' tables |
