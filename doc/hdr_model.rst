HDR mode on the model
=====================

In an HDR row the ramp is released with the merged node (FD and the photodiode,
transfer gate on) held at VRST, and it is held 650 counts later near 1.80 V. The
exposure starts when the reset opens, and the column stays tripped while the node
lies above the held ramp. A bright pixel falls below it and releases the column,
and the logic latches the time count n. A dim pixel is converted as usual when the
exposure ends. The light in codes is then

   E = (N_TH + G - R) T_INT / (n + 1/2 - d)   (released pixel)

   E = S - R   (dim pixel)

with N_TH = 650, R the reset code, S the signal code, G the offset between a hold
count and a conversion code at the same FD, and d the release delay in clocks. G is
the model's own, from the logic's search on the model (model/model.tcl,
model::hdr_constants). d = a + b sqrt(n) comes from one table for every corner and
supply, in the logic's count frame, as a chip would use it, so the curves at slow
and fast carry the error of a table that was not made at their corner.

Written by scripts/hdr_report.tcl from `signoff sim sweeps/hdr_model.toml hdr_model --corner typ,slow,fast`. Every figure is from the
real-number model fitted at its corner from block runs of the schematic with the
extracted DAC array (model/blocks.tcl: the hold run for the held ramp, the hdr run
for the merged node, the static trip and the release delay, the droop run for
trip_droop). The noise floor is an estimate, as said below.

The model's HDR parts
---------------------

The model (model/atrip_model.sv) responds only to the logic's outputs. While
txb_img is on and rstb_img off, the merged node integrates the bench's photocurrent
(photo_current). A hold computes the held level once, and each start or end of an
exposure computes when the node will cross the static trip level and schedules comp's
rise a release delay later. A node that lies below that level when the exposure
starts releases the column at once, so the logic sees the early case.

================================ ================================================================ =======================================
Part                             Equation                                                         Parameters
================================ ================================================================ =======================================
merged node                      V = V0 - I t / C, V0 = VRST + kick when its reset opens          merged_capacitance, merged_kick
held ramp                        the ramp at the hold, plus a step, then a drift                  hold_step, hold_drift
static trip                      released while held >= trip_level(V) + shift                     static_trip_shift
release                          comp rises base + root sqrt(t) after the crossing                hold_release_base, hold_release_root
droop                            a reset opened at ramp level V_set trips droop (V0 - V_set) high trip_droop
================================ ================================================================ =======================================

In the release, t is the release's own time from the exposure's start, so the model
solves t = crossing + base + root sqrt(t) for sqrt(t). The sweep checks that the
model's delay after its crossing equals the fit's expression at every column of the
hdr run (release_delay_check_ns, the largest difference).

The hold run (model/blocks.tcl) releases the ramp generator at trim 192 from a
settled DAC under the row load and holds it at count 650 through the hold switch's
level shifter. The hdr run holds a ramp at 1.80 V through the ramp line, with eight
columns side by side, each with its own pixel, parked rows and a photocurrent. The
first three release near n = 20, a third of a clock apart at typical, and the others
near 40, 80, 320, 1280 and 3200 clocks into the exposure. The merged nodes are reset
to VRST through RD while the ramp falls at 20 mV/us and holds, and the exposure starts
eight clocks after the hold, as in the logic's row. Each node's fall gives the
capacitance and the kick. The model's node, VRST plus the mean kick falling at I / C,
must lie at the static level less the fall during the delay when comp rises, and
least squares in volts over the columns give the static level, base and root. A
column's error in volts is its error in time times I / C, so each column counts as the
relative error of its light does, and the short counts weigh most. The static trip
shift is the held level less the moving trip level (trip_offset, trip_gain,
trip_bow) at the static level, and it is the part of G that the moving ramp's trip
does not carry.

The droop run powers up the ramp generator at the trim of the model's own search at
its corner and converts a reference-style reset through RD to VREFL twice: once
opened before the ramp, as in a calibration conversion, and once held through the
ramp's release and opened at count 264, after which RD is parked at VSS and the
ramp runs on. The second trips higher, in FD terms through the trip's gain and bow,
by the droop that its FD missed, and trip_droop is that shift over the ramp's fall
before the reset opened. The model does not read trip_droop yet, so the fit writes it
to the parameter file as a comment line and the model's conversions stand as they were.

Every block deck that runs a transient starts its supplies from zero, and ngspice
goes from Newton straight to its transient operating point, with no gmin or source
stepping (`optran 1 0 0 100n 10u 0`). The transient fallback after failed
stepping leaves about 4 pS to ground on every floating node, and model/blocks.tcl
fails a run whose log shows it.

A bench asks for the HDR runs with the mode hdr of model::prepare (the slice and
make hdr_model do, the inl bench does not), and calls the model like this:

.. code-block:: tcl

   source model/model.tcl
   set folder $env(SIGNOFF_DIR)
   lassign [model::prepare $folder $env(SIGNOFF_VDDD) hdr] runs parameters fitted residuals
   set image [model::compile $folder]
   # G from the logic's search on the model
   set constants [model::hdr_constants $image $parameters $folder]
   set table [hdr::delay_table benches/hdr_delay.txt]
   set d [hdr::table_delay $table $n]
   # one row at 2 nA and T_INT = 512, from the merged node's and FD's reset
   # levels that a transistor run measured ("" for the model's own), with d
   # from the table (or from the model's own fit when the table is left out)
   set row [model::hdr_row $image $parameters $folder 2e-9 512 2.3055 2.3094 $table]
   # dict: flag n R S cds g g_edge d E expected

model::hdr_row measures G before its row, as a row with g_req does, and computes E
with the same formula as the transistors' (hdr::light). expected is I T_INT / C in
codes at the model's calibrated gain, with the fitted C.

Fitted HDR parameters
---------------------

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
merged node, FD with photodiode (fF)                 92.74        96.67        88.94
merged node's kick at its reset (mV)                 5.50         5.98         5.88
held ramp step at the hold (mV)                      -0.825       -0.803       -0.913
held ramp drift (mV over 204.8 us)                   0.000        -0.000       0.014
static trip less the moving trip (mV)                15.10        11.71        17.19
release delay base (ns)                              28.4         25.7         25.6
release delay root (ns per root us)                  92.0         97.4         110.9
release fit, worst residual (mV of node)             -0.306       0.376        0.383
model's delay less the fit's, worst (ns)             0.0004       0.0008       0.0007
G from the logic's search on the model (codes)       20           16           24
G search ended at a window's end                     0            0            0
logic latency (clocks)                               0            0            0
model's own d at n = 20 (clocks)                     2.43         2.49         2.76
model's own d at n = 4096 (clocks)                   26.90        28.40        32.27
trip_droop, fitted (not read by the model)           0.0205       0.0155       0.0268
droop run: shift in FD terms (mV)                    5.49         4.07         7.25
droop run: ramp's fall before the reset (mV)         266.9        262.8        269.9
droop run: trim of the model's search                195          212          177
==================================================== ============ ============ ============

The model's release against the hdr run
---------------------------------------

Each column of the hdr run against the model's release under the run's own
conditions (the held ramp at 1.80 V, the merged node from VRST plus the fitted kick at
the fitted C). n is the logic's count, the whole clocks from the exposure's start to
comp's rise, and the residual is the model's release less the column's, in clocks.

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
column 1, 53.4 nA: n, run / model                    20 / 20      20 / 20      19 / 19
column 1, 53.4 nA: residual (clocks)                 +0.011       +0.009       +0.011
column 2, 52.5 nA: n, run / model                    20 / 20      21 / 21      20 / 20
column 2, 52.5 nA: residual (clocks)                 -0.002       +0.000       +0.001
column 3, 51.6 nA: n, run / model                    20 / 20      21 / 21      20 / 20
column 3, 51.6 nA: residual (clocks)                 -0.012       -0.007       -0.008
column 4, 23.8 nA: n, run / model                    43 / 43      44 / 44      42 / 42
column 4, 23.8 nA: residual (clocks)                 +0.020       -0.017       -0.028
column 5, 11.9 nA: n, run / model                    84 / 84      87 / 87      82 / 82
column 5, 11.9 nA: residual (clocks)                 -0.047       -0.004       +0.016
column 6, 2.97 nA: n, run / model                    329 / 329    340 / 340    318 / 319
column 6, 2.97 nA: residual (clocks)                 +0.078       +0.248       +0.233
column 7, 0.742 nA: n, run / model                   1301 / 1301  1344 / 1344  1257 / 1257
column 7, 0.742 nA: residual (clocks)                +0.192       +0.025       +0.264
column 8, 0.297 nA: n, run / model                   3237 / 3236  3345 / 3344  3127 / 3125
column 8, 0.297 nA: residual (clocks)                -0.566       -1.514       -2.095
worst residual (clocks)                              -0.566       -1.514       -2.095
==================================================== ============ ============ ============

Delay table
-----------

Every corner reconstructs with the table in benches/hdr_delay.txt:

   d = 2.2815 + 0.0364 sqrt(n) clocks

Its own lines say where it comes from:

::

   # Generated by make hdr_delay (scripts/hdr_delay.tcl) from the hdr deck at typ, slow, fast; do not edit
   # d = a + b sqrt(n) in clocks, n = floor((t_comp - t0) / T_clk) as the logic counts it
   # corner, T_INT, column, n, own d
   #   typ   2048   1    27    2.077
   #   typ   2048   2    84    3.190
   #   typ   2048   3   309    3.955
   #   typ   2048   4  1219   -1.164
   #   typ   4096   1    53    2.655
   #   typ   4096   2   166    3.879
   #   typ   4096   3   614    3.410
   #   typ   4096   4  2431   -9.828
   #   slow  2048   1    28    2.583
   #   slow  2048   2    86    3.607
   #   slow  2048   3   314    3.008
   #   slow  2048   4  1238   -5.922
   #   slow  4096   1    54    2.665
   #   slow  4096   2   169    3.714
   #   slow  4096   3   623    0.516
   #   slow  4096   4  2468  -20.345
   #   fast  2048   1    27    2.530
   #   fast  2048   2    82    2.637
   #   fast  2048   3   301    1.394
   #   fast  2048   4  1185  -13.433
   #   fast  4096   1    52    2.560
   #   fast  4096   2   162    2.774
   #   fast  4096   3   598   -1.711
   #   fast  4096   4  2363  -34.366

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
table's d at n = 20 (clocks)                         2.44         2.44         2.44
table's d at n = 4096 (clocks)                       4.61         4.61         4.61
model's own d at n = 20 (clocks)                     2.43         2.49         2.76
model's own d at n = 4096 (clocks)                   26.90        28.40        32.27
==================================================== ============ ============ ============

Transfer curve and dynamic range
--------------------------------

Eight decades of photocurrent, 20 points a decade and 100 a decade from 10 to
100 nA, are swept on the model at T_INT = 4096 and 2048 clocks, and each E is
compared with I T_INT / C at the model's calibrated gain and fitted C
(doc/hdr_transfer.png, with the error in its lower panel). No time count finer than
a clock is built, so the accurate range starts where the measured time n + 1/2 - d
reaches 20 clocks, and quantisation stays within 2.5 % there. It is measured: the
widest run of neighbouring released points with a measured time from 20 clocks to
T_INT whose E lies within 5 %. The linear range is the largest dim E over the noise
floor, and the floor is estimated from .noise (the CDS pair of doc/noise.rst) with
the kTC noise of the two resets that HDR does not cancel, the merged node's before S
and the FD's before R. The dynamic range runs from the floor's photocurrent at T_INT
to the top of the accurate range, so it is an estimate too. The plot leaves out the
released points whose measured time is under 8 clocks.

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
accurate range at 4096, measured (dB)                45.8         46.0         45.8
accurate range at 4096, from (A)                     2.51e-10     2.51e-10     2.51e-10
accurate range at 4096, to (A)                       4.9e-08      5.01e-08     4.9e-08
n at its top, 4096                                   22           22           22
measured time at its top, 4096 (clocks)              20.05        20.05        20.05
worst error inside it at 4096 (%)                    -2.62        -3.33        -3.83
points inside, beyond 5 %, at 4096                   0            0            0
accurate range at 2048, measured (dB)                39.8         40.0         39.8
accurate range at 2048, to (A)                       4.9e-08      5.01e-08     4.9e-08
worst error inside it at 2048 (%)                    -2.62        -3.33        -3.83
points inside, beyond 5 %, at 2048                   0            0            0
largest dim E at 4096, measured (codes)              492          475          509
noise floor of E, estimated (codes rms)              0.549        0.521        0.584
linear range at 4096, estimated (dB)                 59.0         59.2         58.8
dynamic range at 4096, estimated (dB)                105.9        106.2        105.7
dynamic range at 2048, estimated (dB)                99.8         100.2        99.7
==================================================== ============ ============ ============

Noise in electrons
------------------

The CDS pair's estimate of doc/noise.rst is taken at every corner. The FD
capacitance is the fitted merged node less the bench photodiode's 50 fF.

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
FD capacitance (fF)                                  42.74        46.67        38.94
kTC of the merged node (mV rms)                      0.211        0.190        0.236
kTC of FD (mV rms)                                   0.311        0.274        0.356
image conversion, CDS pair at FD (e- rms)            107          117          98
HDR dim pixel, E = S - R at the merged node (e- rms) 318          315          325
==================================================== ============ ============ ============

Block runs
----------

==================================================== ============ ============ ============
figure                                               typ          slow         fast
==================================================== ============ ============ ============
hold run, CPU (s)                                    15.3         22.5         15.0
hold run, timepoints                                 2074         2110         2021
hdr run, CPU (s)                                     64.0         119.5        62.7
hdr run, timepoints                                  3691         3630         3776
droop run, CPU (s)                                   53.5         94.2         53.5
droop run, timepoints                                4276         4243         4282
every block run of the corner, CPU (s)               265.6        397.5        262.0
every block run of the corner, timepoints            27639        27449        27626
==================================================== ============ ============ ============

