# atrip

atrip is the readout of one pixel column for an always-on vision sensor, built on
IHP SG13G2. It converts by single slope: a falling ramp is compared in the column
with the floating diffusion (FD) of the selected pixel, and a 10-bit counter at
20 MHz counts until the column trips. At power-up the logic calibrates the ramp's
slope through a reference pixel in the same column, so that two FD levels 256 mV
apart land 256 codes apart at every corner. Image conversions use digital
correlated double sampling (CDS). The analog side runs on sg13_hv devices from
VDDA (2.7 to 3.6 V), the logic on sg13g2_stdcell from VDDD (1.08 to 1.32 V), from
-20 to 85 C.

## Block diagram

```
VSTART 2.45 V ──[reset switch]──┐
trim[7:0] ─▶ DAC 8 b ─▶ PMOS 32:1 ─▶ NMOS sink ──┴── CRAMP 20 pF ─▶ BUFFER ─▶ RAMP line ─▶ 128 columns
                                                                   (class AB, unity gain)     │
 pixel       FD ─▶ Mpix ──┐ COL ┌── Mfol ◀─ RAMP                                                │
 reference   FD ─▶ Mpix ──┤     └── cascoded sink 4 uA                         column ◀────────┘
                          LINE ─▶ cascode ─▶ SENSE ── PMOS load 2 uA
                                              └─▶ skewed inverter (VDDA) ─▶ hv inverter (VDDD) ─▶ COMP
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
slice and block figures are from `make corners` (doc/corners.rst), the trip figures
from `make mc` (doc/mismatch.rst), the overflow figures from
`signoff run signoff/overflow.toml` and the DNL from `signoff run signoff/dac_array.toml`.
The logic's routing and slack are from `signoff sim signoff/atrip.toml flow` (doc/flow.rst).
The model is not built. The rows of the specification that are not met or not yet
run are in `signoff/pending`, which `make test` prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| span, whole slice on transistors | 256 +- 3 codes | 256.02 at typ, 256.51 at slow, 255.85 at fast | slice |
| cds_code, 200 mV step | 200 +- 5 codes | 200.12 at typ (200.99 at slow, 200.93 at fast) | slice |
| power, ramp generator, buffer, column and pixel | <= 550 uW | 374.0 uW at typ | slice |
| ramp_fall at trim 255 | >= 1.1 V | 1.435 V at slow, -20 C | ramp |
| ramp_slope at trim 255 | <= 2 % | 0.048 % at slow, 85 C | ramp |
| trip_offset, 40 samples | +- 60 mV | -31.5 to +11.6 mV over three corners, FD 1.7 and 2.3 V | trip |
| buffer_pm under the row load | >= 55 deg | 77.8 deg at fast, vcm 1.35 V | buffer_ac |
| startup, each supply leading by 5 us | <= 20 us | 1.18 us at typ, VDDD first (the ramp settles 10.2 us after VDDA starts) | powerup |
| streak, 127 other columns tripping at the read level (project row) | +- 1 code | 0.49 to 0.58 codes over three corners, FD 1.7 and 2.3 V | streak |
| overflow, parked rows past the window's end (project row) | >= 20 codes | 67.5 at ss, 3.6 V, -20 C; 151.7 to 259.4 at the three corners | overflow |
| overflow, lowest signal before the window's end (project row) | >= 20 codes | 85.1 at slow | overflow |
| DAC array DNL, code steps 165 to 229, 40 samples (project row) | <= 1.5 LSB | 0.459 LSB worst of 40 samples at typ | dnl (signoff/dac_array.toml) |
| logic bench | 0 failures | 0 failures in 5,644 checks | logic |
| logic reset test | 0 unknown bits | 0 | logic |
| logic routed, router violations | 0 | 0 | flow |
| logic setup slack, slow and fast Liberty, 5 % derate | >= 0 ns | 37.057 ns (slow) | flow |
| logic hold slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.106 ns (fast) | flow |

Every block bench also ran once at the four crossings of sweeps/crossings.toml
(`make crossings`, doc/crossings.rst), and every row held there. The datasheet
(doc/datasheet.rst) gives the figures at each corner and the command that made them.
CI reruns every row at every corner it names.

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
| `make typical` | runs the whole slice at the typical corner: the power-up search, the references at the found trim, then a reset and a signal conversion with digital CDS |
| `make corners` | runs the slice and every block bench (ramp, buffer_ac, powerup, streak, and trip with its 40 mismatch samples) at typ, slow and fast, and writes doc/corners.rst, failures included |
| `make mc` | runs the trip bench over 40 fixed-seed mismatch samples at both FD levels and every corner, and writes doc/mismatch.rst (runs, mean, sigma, least and greatest) |
| `make crossings` | runs the block benches once at the four crossings of sweeps/crossings.toml, and writes doc/crossings.rst |
| `make plots` | redraws the datasheet's plots from the last runs, and the layout picture |
| `make test` | what CI runs: the project's own tests, `signoff run` on every configuration in signoff/, the CPU time of every run, and the pending list |

`bash .ci/run` installs what is missing, builds everything from source and runs
`make test`. The sweeps take long (make corners about 45 minutes on 8 cores, most of it
the slow slice) and are
not part of CI; their last results are committed in doc/. The targets `model`, `inl`
and `fullcal` of the specification are not built yet; they are on the pending list.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Magic, netgen, Verilator, Icarus
Verilog, Tcl 8.6 with tcltest, GNU make and a C++ compiler, OpenROAD-flow-scripts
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
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow, and the flow script |
| benches/ | ngspice decks and the Tcl command benches (slice, logic) |
| signoff/ | the sign-off configurations (atrip, dac_array, overflow), the locked limits and the pending list |
| sweeps/ | the crossings configuration, which CI does not run |
| tests/ | tests of the project's own measurement and script code, the logic testbenches, planted faults, test cases |
| doc/ | datasheet, design review, CPU budget, design failures, the sweeps' tables |
