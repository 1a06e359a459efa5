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

The figures below come from the schematics with estimated wire loads, in ngspice
under `signoff sim` or `signoff run signoff/atrip.toml`, except the DAC array's DNL,
which comes from its extracted layout. The DAC array is now drawn, and every bench
that holds it simulates its extraction; the ramp rows were rerun on the array as
drawn, and CI reruns the others. The model is not built. The rows of the specification that are not met or not yet
run are in `signoff/pending`, which `make test` prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| span, whole slice on transistors | 256 +- 3 codes | 257.0 at typ, 257.5 at slow, 255.9 at fast | slice |
| cds_code, 200 mV step | 200 +- 5 codes | 202.1 at typ | slice |
| power, ramp generator, buffer, column and pixel | <= 550 uW | 300.9 uW at typ | slice |
| ramp_fall at trim 255 | >= 1.1 V | 1.435 V at slow, -20 C (extracted array) | ramp |
| ramp_slope at trim 255 | <= 2 % | 0.033 % at slow, 85 C (extracted array) | ramp |
| trip_offset, 40 samples | +- 60 mV | -34.2 to +17.5 mV over three corners, FD 1.7 and 2.3 V | trip |
| buffer_pm under the row load | >= 55 deg | 77.8 deg at fast, vcm 1.35 V | buffer_ac |
| startup, each supply leading by 5 us | <= 20 us | 18.0 us at slow, VDDD first | powerup |
| DAC array DNL, code steps 165 to 229, 40 samples | <= 1.5 LSB | 0.459 LSB worst of 40 samples at typ (extracted) | dnl (signoff/dac_array.toml) |
| logic bench | 0 failures | 0 failures in 4110 checks | logic |
| logic reset test | 0 unknown bits | 0 | logic |

Each figure is the worst of the runs named in doc/datasheet.rst, where the command
that made it is given. CI reruns every row at every corner it names.


## Make targets

| Target | What it does |
|---|---|
| `make netlists` | netlists every xschem cell into build/xschem/ |
| `make cosim` | builds the logic for ngspice's d_cosim with Verilator (build/cosim/) |
| `make layout` | draws the DAC array with Magic (layout/dac_array.tcl) into build/layout/dac_array.gds |
| `make lvs` | signoff's extraction and match of the drawn array (Magic and netgen), into build/extracted/ |
| `make pex` | the extracted array with each bit's units merged (scripts/merge_units.tcl), which the slice's benches simulate |
| `make logic` | runs the self-checking logic bench and the reset test in Icarus |
| `make typical` | runs the whole slice at the typical corner: the power-up search, the references at the found trim, then a reset and a signal conversion with digital CDS |
| `make corners` | runs the slice and every block bench (ramp, buffer_ac, powerup, streak, and trip with its 40 mismatch samples) at typ, slow and fast, and writes doc/corners.rst, failures included |
| `make mc` | runs the trip bench over 40 fixed-seed mismatch samples at both FD levels and every corner, and writes doc/mismatch.rst (runs, mean, sigma, least and greatest) |
| `make crossings` | runs the block benches once at the four crossings of sweeps/crossings.toml, and writes doc/crossings.rst |
| `make plots` | redraws the datasheet's plots from the last runs, and the layout picture |
| `make test` | what CI runs: the project's own tests, `signoff run` on every configuration in signoff/, the CPU time of every run, and the pending list |

`bash .ci/run` installs what is missing, builds everything from source and runs
`make test`. The sweeps take long (make corners about 45 minutes on 8 cores) and are
not part of CI; their last results are committed in doc/. The targets `model`, `inl`
and `fullcal` of the specification are not built yet; they are on the pending list.

## Tools

The project needs ngspice 45 (with XSPICE and d_cosim), xschem, Magic, netgen, Verilator, Icarus
Verilog, Tcl 8.6 with tcltest, GNU make and a C++ compiler, and the IHP SG13G2 kit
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
| benches/ | ngspice decks and the Tcl command benches (slice, logic) |
| signoff/ | the sign-off configurations (atrip, dac_array, overflow), the locked limits and the pending list |
| sweeps/ | the crossings configuration, which CI does not run |
| tests/ | tests of the project's own measurement and script code, the logic testbenches, planted faults, test cases |
| doc/ | datasheet, design review, CPU budget, design failures, the sweeps' tables |
