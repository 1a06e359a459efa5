HDR mode on transistors
=======================

In the HDR mode the ramp stops at a threshold and each column waits for its pixel
to fall through it. The merged node (FD and the photodiode, transfer gate on) is reset
to VRST, the ramp is released at the calibrated trim and held at count N_TH = 650,
near 1.80 V, and the exposure starts eight clocks later (t0) in the logic and four
clocks later in the deck. While the merged node is
above the held ramp the pixel holds the column's tail and COMP is low. When it falls
through, COMP rises and the logic latches the time count n. A pixel that has not
released by t0 + T_INT gets a normal signal conversion. The light in codes is

   E = (N_TH + G - R) T_INT / (n + 1/2 - d) for a released pixel, and E = S - R for a dim one,

with R the reset conversion of the merged node's reset, G the offset between a hold
count and a conversion code at the same FD, and d the release delay in clocks.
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
   * - k_L (codes)
     -
     - 400
   * - G_L (codes)
     - 14
     - 16
   * - k'' (codes)
     -
     - 395
   * - droop term k_L - k'' (codes)
     - 5
     - 5
   * - G (codes)
     - 19
     - 21
   * - g_edge
     - 0
     - 0
   * - scan steps, with g_in 14 (G 18 down to 11)
     -
     - 4

The row released at n = 168 and took R_rel = 145, while R_dim read 128 and S 880.
Its light with the model's G (19) read 1,648.37 codes, 1.848 % under the model's
row (hdr_slice, at most 3 %) and 0.29 % under I T_INT / C (1,653.24 codes). With
the transistors' own G of 21 the same row gives (650 + 21 - 145) / (650 + 19 - 145)
times as much, 1,654.66 codes, 0.09 % over I T_INT / C. The slice's other rows
held: span 255.02 codes, cds_code 200.11, model_agree 0.49 % and power 374.3 uW.
The deck took 80,151 timepoints, 341,201 iterations and 1,228 s of CPU, and the
model's block runs 118 s.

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

benches/hdr.sp runs the ramp generator at trim 192 (near the calibrated 195 at typ)
under the row load, with eleven columns side by side at the far end of the ramp
line. Each has its own pixel, merged node and photocurrent, its 126 parked rows and
its line wires, and column 6 is the row load's read column. The controls come from
PWL sources with 2 ns edges on clock edges through 1 kOhm, a kit buffer and the
slice's level shifters, and one reset-drain mux serves every column. The deck runs
twice, with T_INT 2048 and 4096, and in the 4096 run the row's 127 other pixels carry
the read column's photocurrent, so they release with it. The signal ramp holds at
count 714 for the dim pixels' reset, and each reset conversion's window is cut at
250 clocks, once every column has tripped.

.. list-table::
   :header-rows: 1

   * - Columns
     - Photocurrent
     - Role
   * - 1, 3, 5, 7, 9
     - 45.6, 20.3, 4.56, 0.76, 0.304 nA
     - released; d is fitted on these
   * - 2, 6, 8, 10
     - 32.6, 1.82, 0.456, 0.234 nA
     - released or dim; judged
   * - 11, 13
     - 0.204, 0.058 nA
     - dim

The photodiode is 50 fF with a photocurrent that dies away as it empties near 0 V.
The kit's junction diode was tried as that stop, but its model leaks 0.2 to 0.9 nA at
2.3 V, which read as a merged node of 23 fF.

benches/hdr.tcl reads what the deck wrote and works out each figure:

- n and every conversion code are the count that the logic latches: the start edge
  (t0, or the ramp's release) is count 0, the first flop takes COMP's new level on the
  first clock edge after its crossing of VDDD/2, the second one edge later, and the
  count of that edge is latched. So n is two clocks after the crossing, rounded up.
- The code against FD line is fitted through every conversion in the deck whose FD
  lies between 1.7 and 2.4 V, and its slope gives the codes per volt.
- C is the merged node of the dim column with the largest swing in the 4096 run,
  from its photocurrent and its fall over the exposure.
- The threshold in FD terms is FD at COMP's rise on the released column with the
  largest count, where FD moves slowest, and G is its code less N_TH.
- Each released column's own delay makes its E exact. d = a + b sqrt(n) is fitted
  on columns 1, 3, 5, 7 and 9, each weighted by 1/n^2, so that the fit holds the
  reconstruction's relative error to least squares.

Figures
-------

Rows of signoff/hdr.toml at its three corners, from
``signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast``, on the deck
whose dim pixels are reset for R under the held signal ramp:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - hdr_time_range, judged columns
     - +-5 %
     - -1.35 %
     - +1.56 %
     - -1.40 %
   * - hdr_linear_range
     - +-5 %
     - -0.92 %
     - +10.6 % (missed)
     - -1.44 %
   * - hdr_knee_step
     - +-1 %
     - 0.57 %
     - 0.96 %
     - 1.17 % (missed)
   * - hdr_crowd_release
     - +-1 clock
     - 0
     - 0
     - 0
   * - held_ramp (hdr_hold)
     - 1 mV
     - 0.010 mV
     - 0.011 mV
     - 0.020 mV
   * - worst residual on the fit columns
     -
     - 1.11 %
     - 0.84 %
     - 1.14 %
   * - G
     -
     - 23.85 codes
     - 27.41 codes
     - 25.36 codes
   * - threshold in FD terms
     -
     - 1.789 V
     - 1.854 V
     - 1.712 V
   * - codes per mV at trim 192
     -
     - 1.012
     - 1.115
     - 0.913
   * - d = a + b sqrt(n), clocks
     -
     - 4.03 + 0.059 sqrt(n)
     - 0.65 + 0.904 sqrt(n)
     - 3.55 + 0.118 sqrt(n)
   * - merged node
     -
     - 93.1 fF
     - 93.3 fF
     - 89.1 fF
   * - hold entry step on the capacitor (hdr_hold)
     -
     - -0.092 mV
     - -0.105 mV
     - -0.110 mV
   * - hdr deck, two runs: CPU
     -
     - 180 + 151 s
     - 371 + 443 s
     - 199 + 158 s
   * - timepoints
     -
     - 10,553 + 11,589
     - 10,161 + 11,129
     - 10,812 + 11,785
   * - iterations
     -
     - 40,167 + 42,289
     - 38,694 + 40,486
     - 41,467 + 43,265

Two rows miss at one corner each. At slow the dimmest column (58 pA, 65 codes at
T_INT = 2048 and 130 at 4096) reads 9.9 and 10.6 % high: near 2.3 V its merged node
falls as if it held 84 fF, against the 93 fF that the brighter dim columns show
over their 0.22 V swing, so the node's capacitance depends on its level at 2.7 V
and -20 C. At fast the knee step is 1.17 %, because the released pixels read about
1 % high at long counts (their R is FD alone after the reset, about 5 mV above the
merged node's start) while the brightest dim pixel reads 0.04 % low. Both rows
stand in signoff/pending. The planted fault (the dump follower's drain on RAMPC in
place of VDDA, which leaves the sink on the capacitor through the hold) moved the
held ramp by 1798, 1859 and 1724 mV at typ, slow and fast in the whole
``signoff run signoff/hdr.toml`` made before the dim pixels' reset changed. The
hold bench (benches/hdr_hold.sp) has not changed since, so it fails held_ramp as
it should, and CI reruns it. The read column's count is the
same with the row releasing as alone at every corner.

The figures at 2.7 and 3.6 V (typical process and temperature) are from
``signoff sim signoff/hdr.toml hdr hdr_hold --corner typ --at vdd=2.7`` and
``--at vdd=3.6``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - hdr_time_range
     - +-5 %
     - -1.22 %
     - -1.35 %
     - -1.38 %
   * - hdr_linear_range
     - +-5 %
     - -0.63 %
     - -0.92 %
     - -0.95 %
   * - hdr_knee_step
     - +-1 %
     - 0.43 %
     - 0.57 %
     - 0.61 %
   * - hdr_crowd_release
     - +-1 clock
     - 1
     - 0
     - 0
   * - held_ramp (hdr_hold)
     - 1 mV
     - 0.015 mV
     - 0.010 mV
     - 0.010 mV
   * - G
     -
     - 23.83 codes
     - 23.85 codes
     - 23.66 codes
   * - d = a + b sqrt(n)
     -
     - 3.27 + 0.250 sqrt(n)
     - 4.03 + 0.059 sqrt(n)
     - 4.21 + 0.010 sqrt(n)
   * - merged node
     -
     - 93.1 fF
     - 93.1 fF
     - 93.0 fF
   * - hdr deck, two runs: CPU
     -
     - 197 + 187 s
     - 180 + 151 s
     - 211 + 214 s

The 3.3 V column is the typical corner of the table above.

Dim pixels and their reset
--------------------------

A dim pixel's S is FD after two edges at the end of the exposure: the transfer
gate's turn-off and the ramp's jump from the held threshold back to VSTART, which
lifts FD through Mpix. They raise FD by about 13 and 12 mV at typical. Its R is
therefore taken from a merged reset made under a held ramp, as at t0: the signal
ramp runs on to count N_TH + 64, past every trip above the threshold, and holds,
the merged node is reset, the reset switch opens, and a clock later the transfer
gate opens as the ramp resets. R then carries the same two edges, and S - R is the
light alone. The first cut, which took every R with the ramp in reset and the
transfer gate opened first, read the dim pixels about 20 codes short (-30.3 % on
the linear range and a 4.17 % knee step at typical), and opening the reset switch
first without the held ramp left about 10 codes (-16.4 % and 2.75 %); both are in
doc/failures.rst. A released pixel keeps the first order, because its R stands for
the merged node at t0.
