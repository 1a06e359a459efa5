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
