HDR mode on transistors
=======================

In the HDR mode the ramp stops at a threshold and each column waits for its pixel
to fall through it. The merged node (FD and the photodiode, transfer gate on) is reset
to VRST, the ramp is released at the calibrated trim and held at count N_TH = 650,
near 1.80 V, and the exposure starts eight clocks later (t0). While the merged node
is above the held ramp the pixel holds the column's tail and COMP is low. When it falls
through, COMP rises and the logic latches the time count n. A pixel that has not
released by t0 + T_INT gets a normal signal conversion. The light in codes is

   E = (N_TH + G - R_rel) T_INT / (n + 1/2 - d) for a released pixel, and E = S - R_dim for a dim one,

with R_rel and R_dim the two reset conversions that every row makes (The row after
its exposure, below), G the offset between a hold count and a conversion code at the
same FD, which the logic measures on its reference pixel, and d the release delay in
clocks from one table for every corner and supply (benches/hdr_delay.txt).
Every figure here is from ngspice with the DAC array as its extracted layout
and every other block as its schematic.

The sequence in the logic
-------------------------

The logic (rtl/atrip_ctrl.sv) measures G on the reference pixel and runs every
HDR row the same way in every column, because RSTB, TXB, RD and the ramp are shared
by the row's 128 columns. All of it runs at the calibrated trim. Selecting a level
means the usual break before make: the rows are let go a clock before RD leaves
VSS, RD is off for a clock, settles for 10, and the rows are held again once RD is
back at VSS. A park is a selection of VSS.

G measurement
~~~~~~~~~~~~~

G is measured before a row whose request carries g_req, or g_auto while no G is
valid. A trial that lets the column trip onto the reference reads about 19 codes
from a release, so the measurement works in the direction in which a pixel
releases, and it has four parts:

1. k_L. The reference is reset to VREFL, parked, and converted as in calibration,
   with the ramp stopped 8 clocks after the latch.
2. The scan. The reference is parked at its floor, so that the column does not
   trip on the way down, and one ramp is released and held at count
   N_a = k_L - G_hi. Each step resets the reference to VREFH (FD at 2.3 V lies
   above the held ramp, so the column trips), then to VREFL, parks RD, and reads
   comp_sync once. A released column means that the held ramp at count N lies
   above the reference's release level, so N* = N, and the ramp runs on for
   exactly one clock (ramp_hold low) to count N + 1 for the next step. A tripped
   column ends the scan, and G_L = k_L - N*.
3. The droop conversion. The ramp is reset for 40 clocks, the reference is
   reset to VREFL and its switch stays on through the ramp's release. At count
   N0 = N_TH - N* the switch opens, and RD is parked while the ramp runs on, with
   the same break, settling and row hold as the park after any pulse. The trip
   gives k''.
4. G = G_L + (k_L - k''), clipped to 0 to 63. This G goes to the status word and
   reconstructs, and G_L and the droop term k_L - k'' can be read too.

The droop term is there because a conversion code carries FD's droop along the
ramp (FD follows about 2 % of the ramp's fall after it was set) and a release
under a held ramp carries none. G_L, taken at VREFL, therefore lies about 5 codes
under G at the threshold's level near 1.79 V. A conversion of VREFL whose reset
opens at count N0 carries only the droop of the fall after N0, and with
N0 = N_TH - N* its code lies under k_L by just the difference between G at VREFL
and G at the threshold.

The scan's window is given in the scan's own G, which is G_L. With g_load high the
steps run from G_hi = g_in + 4 down to g_in - 3 (8 steps), else from 63 down to
0 (64 steps). g_load and g_in are sampled when the measurement starts. A first
step that trips, or a window whose every step releases, sets g_edge, and G_L is
then the window's end that it reached (G_hi, or the last step). N0 is 1 if N*
lies at or above N_TH.

One step takes 84 clocks. Its clocks, counted from R, the edge that read the
step before:

.. list-table::
   :header-rows: 1

   * - Clock
     - Event
   * - R
     - comp_sync read for the step before; ramp_hold low, the count goes from N to N + 1
   * - R + 1
     - ramp_hold high
   * - R + 3
     - rstb_rows high (rows let go)
   * - R + 4, R + 5
     - rd_sel off, then VREFH
   * - R + 16 to R + 36
     - rstb_ref low (reference reset to VREFH)
   * - R + 38, R + 39
     - rd_sel off, then VREFL
   * - R + 50 to R + 70
     - rstb_ref low (reference reset to VREFL)
   * - R + 72, R + 73
     - rd_sel off, then VSS
   * - R + 83
     - rstb_rows low (rows held)
   * - R + 84
     - comp_sync read for this step

The park thus ends 13 clocks after the VREFL pulse, and comp_sync is read at the
next edge, which is later than the HOLD_SETTLE_CLKS (8) that the held ramp needs.
A step that ends the scan resets the ramp at its read instead of resuming it. The
first step follows the hold after HOLD_SETTLE_CLKS: with H the edge that holds the
ramp, the rows are let go at H + 9 and the first read comes at H + 90. In the
droop conversion the reference's switch opens at the edge where the ramp has run
N0 clocks, rd_sel goes off two clocks later and to VSS a clock after that, and
the rows are held 10 clocks later. The droop ramp leaves 41 clocks after the
scan's ramp was reset, with the rows let go, since RD sits at VREFL.

The row after its exposure
~~~~~~~~~~~~~~~~~~~~~~~~~~

Up to the end of the exposure the row is unchanged. After it every column gets
the same three conversions, whatever its own pixel did:

1. S. The signal ramp runs on to count N_TH + 64, past every trip above the
   threshold, and holds there. A pixel that has not released trips on the way
   down, and its code is S. A released pixel does not trip before the hold, and
   its S reads 880 with the overflow flag.
2. R_dim. The merged node is reset under that held ramp, the reset switch opens
   first and the transfer gate a clock later as the ramp resets, and the reset
   level is converted. R_dim carries the same two edges as S.
3. R_rel. The merged node is reset again with the ramp in reset, the transfer
   gate opens first and the reset switch 4 clocks later, and the level is
   converted. R_rel stands for the merged node at t0.

Each column then takes R_rel if its pixel released and R_dim if not. A released
pixel gives E = (N_TH + G - R_rel) T_INT / (n + 1/2 - d) and a dim one
E = S - R_dim, with d = a + b sqrt(n) from one table for every corner and supply
in the logic's count frame (benches/hdr_delay.txt). The row's code is the chosen R,
its cds S - R_dim for a dim pixel and 0 for a released one, and its ovf the
overflow of the conversions that it used.

Pins and results
~~~~~~~~~~~~~~~~

The pins that the G measurement and the row added to atrip_ctrl:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Bits
     - Meaning
   * - g_load
     - in
     - 1
     - scan 8 steps around g_in, else 64 steps from 63 down
   * - g_in
     - in
     - 6
     - the scan's G to refine around (a G_L), from the model or the host
   * - g_low
     - out
     - 8, signed
     - G_L of the last G measurement
   * - g_droop
     - out
     - 11, signed
     - k_L - k'' of the last G measurement
   * - hdr_reset
     - out
     - 10
     - R of the last HDR row, R_rel or R_dim by its flag
   * - hdr_signal
     - out
     - 10
     - S of the last HDR row

G itself stays in status[5:0] beside g_edge (status[6]) and released (status[8]).
In the d_cosim wrapper (rtl/atrip_cosim.sv) every result shares one 12-bit field
chosen by a 3-bit result_sel:

.. list-table::
   :header-rows: 1

   * - result_sel
     - Field
   * - 0
     - code
   * - 1
     - cds, sign-extended
   * - 2
     - hdr_count
   * - 3
     - status (cal_done, busy, ovf, released, early, g_edge, G)
   * - 4
     - g_low, sign-extended
   * - 5
     - g_droop, sign-extended
   * - 6
     - hdr_reset
   * - 7
     - hdr_signal

Figures of the sequence
~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (``make logic``, tests/logic/atrip_ctrl_tb.sv around the model with
tests/cases/model_typ.params) checks the sequence above clock by clock, with comp
forced for the scan's window ends, for clipped G and for the R that each kind of
pixel takes, and with the model answering two of the G measurements. It ended with
0 failures in 43,323 checks. On the model the measurement read k_L 400, G_L 8 and
k'' 395, so G = 13, against 11.92 for the model's G at the threshold (the code of
a node that releases at the held threshold, less N_TH). These figures are from
the model.

The slice at typical (``signoff sim signoff/atrip.toml slice --corner typ``, the
DAC array as its extracted layout and every other block as its schematic) ran
the measurement on transistors before its bright row, with g_in from the model:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - G_L (codes)
     - 15
     - 16
   * - droop term k_L - k'' (codes)
     - 5
     - 5
   * - G (codes)
     - 20
     - 21
   * - g_edge
     - 0
     - 0

The row, at 42 nA and T_INT = 512, released at n = 26 (COMP 1,292.03 ns after t0)
and took R_rel = 145, while R_dim read 148 and S 880. The model's row released at
n = 25 (1,289.75 ns). With d = 2.467 from the table the transistors' light reads
11,205.97 codes against the model's 11,668.44 (hdr_slice 4.13 %, at most 3, missed)
and I T_INT / C of 11,595.32 codes with the model's merged node of 92.74 fF
(hdr_slice_light -3.36 %, at most 5). The 2.3 ns between the two releases put them
on either side of a clock edge, one count in 25. The slice's other rows held: span
256.02 codes, cds_code 200.11, model_agree 0.49 % and power 374.3 uW. The deck took
81,912 timepoints, 347,421 iterations and 1,377 s of CPU, and the model's block runs
268 s, with up to six other ngspice runs on the machine.

The hold in the ramp core
-------------------------

The sink's cascode no longer drives RAMPC directly. Its drain (NSD) reaches RAMPC
through a transmission gate (MHP with HOLD on its gate, MHN with HOLDB), and a source
follower MHD from VDDA, gated by HOLD, takes the sink's current once HOLD is high.
The DAC and the 1:32 mirror run on through the hold, so the first conversion after it
does not start from a cold DAC.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Meaning
   * - HOLD
     - VDDA holds
     - sink to the dump follower, capacitor floating
   * - HOLDB
     - complement
     - NMOS half of the steering pair

The dump is VDDA through a follower rather than a fixed level, for three reasons.
NSD sits one VGS under HOLD (1.66 V at slow, 2.25 V at typ, 2.59 V at fast in the
held-ramp bench), so the cascode stays saturated in both states. MHD turns on only
once HOLD is a VGS above the ramp, after the steering pair has opened, so the
capacitor never sees VDDA through both. And the pair's two halves switch in opposite
directions, so their kicks on 20 pF largely cancel: the hold leaves a step of -0.09 to
-0.11 mV on the capacitor. HOLD comes from the logic's ramp_hold through a kit buffer
and a level shifter whose power-on state is low (hold off).

The line clamp in the column
----------------------------

While a pixel holds the tail through the exposure, the 2 uA load supplies only half
of its 4 uA, and without help LINE falls to COL plus a saturation voltage (0.74 V at
typ in the trip bench's held state). On release the line must climb back over 1.4 V
on 0.5 pF before SENSE moves. The clamp MCL is a copy of the line cascode from VDDA
whose gate CLG sits about 0.2 V under VCAS: a bleed copy MCS (VBN) pulls its current
through a long PMOS held on (MCR, 0.5/120 um). The column keeps its pins.

The drop has to be large enough that the clamp is off at a normal trip. The trip
bench gives its current at the trip from a copy of the clamp at the clamp's own gate
and line levels (`signoff sim signoff/atrip.toml trip`, FD 1.7 and 2.3 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Clamp at the trip
     - Trip offset
   * - typ
     - 40
     - 4.3 to 11.8 nA
     - -30.16 to +7.17 mV (-29.62 to +7.77 mV without the clamp)
   * - slow
     - 2
     - 1.8 to 2.2 nA
     - -15.82 to +0.47 mV
   * - fast
     - 2
     - 6.9 to 8.0 nA
     - -14.60 to +9.94 mV

In a copy of the trip bench whose ramp stops 0.1 V under FD for 20 us and then rises
again at 20 mV/us (nominal devices, FD 1.7 V), the clamp holds the tripped line
0.15 V (typ), 0.16 V (slow) and 0.17 V (fast) under its trip level, where it fell to
0.74, 0.67 and 0.82 V without it. The comparator there switched back 15 to 16 mV
above where it tripped, against 26 to 36 mV without the clamp, so the clamp about
halves the release delay at that slope. In the hdr deck the fitted delay at n = 20 is
4.3 clocks at typ, two of them the synchroniser's. The clamp does not hold the line
within 50 mV: a clamp whose current rises from a few nA at the trip to the 1 uA that
the hold needs must see about 0.15 V more across its gate, since its current follows
the gate voltage exponentially. A smaller drop makes it conduct at the trip (25 nA
and 2 mV of trip at a 100 um resistor, see Design failures, Column and pixel).

The hdr deck
------------

benches/hdr.sp runs the ramp generator at its corner's calibrated trim (195 at typ,
212 at slow, 176 at fast, the slice's trim_final in make corners), which the corner
passes as the parameter trim, under the row load and with sixteen columns side by
side at the far end of the ramp line. Each column has its own pixel, merged node and
photocurrent, its 126 parked rows and its line wires. Column 9 is the row load's read
column, and column 16 also carries a reference pixel, whose transfer gate stays off.
The controls are PWL sources with 2 ns edges on clock edges through 1 kOhm, a kit
buffer and the slice's level shifters, and one reset-drain mux serves every column.
The deck runs twice, with T_INT 2048 and 4096. In the 4096 run the row's 127 other
pixels carry the read column's photocurrent, so they release with it. The 2048 run
goes on after its row with the G measurement on the reference pixel, so G is
measured once and both runs are reconstructed with it. The transient starts from
zero without an operating point (see Design failures, Operating points and the HDR
deck), and the deck uses KLU.

.. list-table::
   :header-rows: 1

   * - Columns
     - Photocurrent at T_INT 2048 (nA)
     - At 4096
     - Role
   * - 1 to 4
     - 38.7, 12.1, 3.22, 0.806
     - half
     - released; d is fitted on them (make hdr_delay) and no row judges them
   * - 5, 6, 7
     - 43.96, 43.30, 42.67
     - the same
     - released near 22 clocks, a third of a clock apart; judged
   * - 8, 9
     - 19.3, 1.82
     - 9.65, 1.82
     - released; judged. 9 is the row load's read column
   * - 10, 11
     - 0.614, 0.543
     - half
     - released, 1.3 and 1.15 times the knee; judged
   * - 12, 13
     - 0.401, 0.354
     - half
     - dim, 0.85 and 0.75 times the knee; judged
   * - 14
     - 0.058
     - the same
     - dim; judged
   * - 15
     - 0.204
     - the same
     - dim; gives the merged node's capacitance and no row judges it
   * - 16
     - 0
     - 0
     - dark; carries the reference pixel

The knee, the photocurrent that releases at T_INT, is about 0.47 nA at 2048 and
0.24 nA at 4096. The columns that sit at the knee or are fitted scale with 2048 /
T_INT, so they keep their place against it in both runs. The phase columns'
photocurrents stand in the ratio of their release times, so their phases hold at
every corner. The photodiode is 50 fF with a photocurrent that dies away as it
empties near 0 V (the kit's junction diode leaks 0.2 to 0.9 nA at 2.3 V, which read
as a merged node of 23 fF).

The sequence as the deck runs it
--------------------------------

The deck copies the logic's sequence clock for clock, with its constants (break 1,
RD settle 10, pulse 20, FD settle 4, hold settle 8, ramp reset 40, release gap 4).
A select lets the other rows go a clock before RD leaves VSS, opens every switch of
the mux for a clock, and lets RD settle for 10 clocks, and the rows are held again
once RD is back at VSS. Clocks below count from the step's first edge.

.. list-table::
   :header-rows: 1

   * - Step
     - What the deck does
   * - merged reset
     - VRST selected; rstb_img and txb_img on a clock before the ramp's release; the
       ramp holds at count 650
   * - t0
     - 8 clocks after the hold rstb_img opens; RD goes back to VSS from the next clock
   * - exposure
     - T_INT clocks with the transfer gate on; then txb_img opens and the ramp resets
   * - signal conversion
     - ramp released after 40 clocks of reset, held at count 714; S of a dim pixel
       is its trip on the way down
   * - R_dim
     - VRST selected under that held ramp; both switches on for 20 clocks; the reset
       switch opens, and a clock later the transfer gate opens as the ramp resets;
       park; conversion, window cut at 250 clocks
   * - R_rel
     - VRST selected with the ramp in reset; both on for 20 clocks; the transfer gate
       opens, the reset switch 4 clocks later; park; conversion, cut at 250 clocks
   * - image park
     - (2048 run) rstb_img pulsed with RD at VSS, so the image row sits at its floor
       through the G measurement
   * - 1. k_L
     - VREFL selected; reference reset for 20 clocks; park; ramp released 4 clocks
       later and stopped at count 470; code k_L
   * - park of the reference
     - reference reset with RD at VSS, so the column does not trip on the scan's way
       down
   * - 2. scan
     - ramp released and held at count 377. Each of 20 steps (88 clocks): VREFH
       selected and the reference reset (the column trips), VREFL selected and the
       reference reset, park, 8 clocks of hold settle, COMP read as the second flop
       holds it, and the ramp released for one clock. N* is the last count that reads
       released before the first that trips
   * - 3. droop conversion
     - ramp reset for 40 clocks; VREFL selected with the reference's reset switch on;
       ramp released; the reset switch opens at count N0 = 270; park; code k''
   * - 4. G
     - G = (k_L - N*) + round((k_L - k'') (N_TH - N*) / N0), clipped to 0..63

The deck cannot adapt its PWL to k_L, so its scan window (counts 377 to 396) is
fixed, wide enough for the three corners and 2.7 and 3.6 V. A window whose first
step trips or whose every step releases fails the run. The logic's droop conversion
opens the reset at N0 = N_TH - N* itself; the deck opens it at the fixed count 270
and scales the droop term to N_TH - N*, which is within a few counts of 270.

benches/hdr.tcl reads what the deck wrote and works out each figure:

- Every conversion code is the count that the logic latches: the ramp's release is
  count 0, the first flop takes COMP's new level on the first clock edge after its
  crossing of VDDD/2, the second one edge later, and the count of that edge is
  latched.
- n is the whole clocks from t0 to COMP's crossing, the logic's hdr_count.
- The code against FD line is fitted through every conversion of the rows whose FD
  lies between 1.7 and 2.4 V, and its slope gives the codes per volt.
- C is the merged node of column 15 in the 4096 run, from its photocurrent and its
  fall over the exposure. The truth for every column is I T_INT / C in codes.
- The threshold's G, the deck's instrument figure, is FD at COMP's rise on the
  released column with the largest count of the 4096 run, where FD moves slowest,
  through the code against FD line, less N_TH.
- Every column is reconstructed with G from the trial, d from benches/hdr_delay.txt,
  and the R that its released flag chooses.
- The knee's light is N_TH + G - R_rel, the light that releases at T_INT. The knee
  step compares the judged columns within a factor of 1.5 of it on each side, at
  least two a side, by their mean errors.

The delay table
---------------

``make hdr_delay`` runs the deck at typ, slow and fast, takes each fitted column's
own d (the d that makes its E exact against I T_INT / C), and fits one
d = a + b sqrt(n) through all of them, each weighted by 1/n^2 so that the fit holds
the reconstruction's relative error to least squares (scripts/hdr_delay.tcl). The
table as it stands, with its own lines:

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
   a 2.2815
   b 0.0364

The long counts' own d lie far from the fit (down to -34 clocks at n = 2363 at fast)
because there a clock is under 0.05 % of the light and the own d carries every
other error of the column; at n near 20 to 60, where d matters, the own d lie
between 2.08 and 2.67 clocks against the table's 2.47 to 2.55.


Figures
-------

Rows of signoff/hdr.toml, each from ``signoff sim signoff/hdr.toml hdr --corner C``
run at its corner C on its own (the held ramp's row is the hdr_hold bench's, which
runs in CI):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - hdr_time_range
     - +-5 %
     - 1.55 %
     - 2.04 %
     - 1.72 %
   * - hdr_linear_range
     - +-5 %
     - -1.54 %
     - -2.38 %
     - -1.16 %
   * - hdr_knee_step
     - +-1 %
     - 1.15 % (missed)
     - 0.97 %
     - 1.02 % (missed)
   * - hdr_crowd_release
     - +-1 clock
     - 1
     - 0
     - 0
   * - hdr_g_trial
     - +-1.5 codes
     - -1.37
     - +2.71 (missed)
     - +2.82 (missed)
   * - hdr_dark_drift
     - +-1 mV
     - -0.003 mV
     - -0.007 mV
     - +0.309 mV
   * - hdr_reset_level
     - +-1 mV
     - -5.67 mV (missed)
     - -3.70 mV (missed)
     - -7.19 mV (missed)
   * - k_L, N*, G_L (codes)
     -
     - 402, 384, 18
     - 413, 393, 20
     - 396, 379, 17
   * - k'' and the droop term scaled to N_TH - N*
     -
     - 396, 5.91
     - 409, 3.81
     - 389, 7.03
   * - G from the trial
     -
     - 24
     - 24
     - 24
   * - G at the threshold, from FD at COMP's rise
     -
     - 25.37
     - 21.29
     - 21.18
   * - held ramp's fall for each one-clock step of the scan
     -
     - 1.01 mV
     - 1.21 mV
     - 0.34 mV
   * - codes per mV
     -
     - 1.0004
     - 1.0019
     - 0.9868
   * - merged node (column 15)
     -
     - 92.85 fF
     - 96.81 fF
     - 89.12 fF
   * - phases of columns 5, 6, 7 at 2048 (of a clock)
     -
     - 0.70, 0.07, 0.43
     - 0.12, 0.50, 0.86
     - 0.38, 0.74, 0.08
   * - worst error of columns 5 to 7 (near n = 22 to 25)
     -
     - 1.55 %
     - 2.04 %
     - -1.69 %
   * - errors of the knee's released columns 10, 11 at 2048 and 4096
     -
     - +0.48, +0.51, +0.65, +0.69 %
     - +0.85, +0.90, +1.05, +1.10 %
     - +1.55, +1.59, +1.70, +1.72 %
   * - errors of the knee's dim columns 12, 13 at 2048 and 4096
     -
     - -0.32, -0.40, -0.32, -0.65 %
     - +0.25, -0.04, +0.25, -0.04 %
     - +0.95, +0.65, +0.73, +0.65 %
   * - hdr deck, the two runs: CPU, timepoints
     -
     - 1,893 + 436 s; 52,627 + 12,511
     - 1,808 + 407 s; 51,629 + 11,989
     - 1,957 + 433 s; 54,191 + 12,734

The runs shared the machine with up to six other ngspice runs. The G trial's
scan costs most of the 2048 run: that run makes the row, k_L, twenty scan steps and
the droop conversion, and takes about four times the timepoints of the 4096 run,
which makes the row alone.

The released pixels near the knee read high and the dim ones near zero, by about
the share of the reset level's offset in the knee's light: at typ R_rel converts a
level 5.67 mV above the merged node 1 us after t0, 5.7 codes in the knee's 530
(1.07 %), against a knee step of 1.15 %. The G trial's G reads -1.37 codes from the
threshold's at typ and 2.7 to 2.8 over it at slow and fast; why is not told apart
yet (signoff/pending).


Dim pixels and their reset
--------------------------

A dim pixel's S is FD after two edges at the end of the exposure: the transfer
gate's turn-off and the ramp's jump from the held threshold back to VSTART, which
lifts FD through Mpix. They raise FD by about 13 and 12 mV at typical. Its R is
therefore R_dim, a merged reset made under a held ramp as at t0, so that S - R_dim
is the light alone. The first cut, which took every R with the ramp in reset and
the transfer gate opened first, read the dim pixels about 20 codes short, and
opening the reset switch first without the held ramp left about 10 codes; both are
in doc/failures.rst. A released pixel's R is R_rel, which stands for the merged node
at t0. RSTB and TXB are shared by the 128 columns of a row, so every row makes both
conversions and each column takes its own.
