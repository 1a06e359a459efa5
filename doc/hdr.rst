HDR mode on transistors
=======================

In the HDR mode the ramp stops at a threshold and each column waits for its pixel
to fall through it. The merged node (FD and the photodiode, transfer gate on) is reset
to VRST, the ramp is released at the calibrated trim and held at count N_TH = 650,
near 1.80 V, and the exposure starts four clocks later (t0). While the merged node is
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
the read column's photocurrent, so they release with it. Each conversion window is
cut once every column has tripped (720 and 250 clocks).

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

Rows of signoff/hdr.toml at its three corners, from `signoff run signoff/hdr.toml`:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
   * - hdr_time_range, judged columns
     - +-5 %
     - -1.36 %
     - +1.60 %
     - -1.41 %
   * - hdr_linear_range
     - +-5 %
     - -30.3 % (missed)
     - -19.6 % (missed)
     - -34.2 % (missed)
   * - hdr_knee_step
     - +-1 %
     - 4.17 % (missed)
     - 6.55 % (missed)
     - 5.17 % (missed)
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
     - 1.15 %
     - 0.88 %
     - 1.18 %
   * - G
     - 
     - 23.70 codes
     - 27.24 codes
     - 25.06 codes
   * - threshold in FD terms
     - 
     - 1.789 V
     - 1.854 V
     - 1.712 V
   * - codes per mV at trim 192
     - 
     - 1.011
     - 1.113
     - 0.912
   * - d = a + b sqrt(n), clocks
     - 
     - 4.08 + 0.047 sqrt(n)
     - 0.70 + 0.891 sqrt(n)
     - 3.62 + 0.102 sqrt(n)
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
     - 152 + 127 s
     - 293 + 363 s
     - 138 + 194 s
   * - timepoints
     - 
     - 8,159 + 8,715
     - 7,921 + 8,448
     - 8,292 + 8,840
   * - iterations
     - 
     - 30,376 + 30,704
     - 29,500 + 29,531
     - 31,035 + 31,153
   * - hdr_hold: CPU, timepoints, iterations
     - 
     - 10 s, 2,808, 8,853
     - 14 s, 3,102, 9,831
     - 10 s, 2,768, 8,710

`signoff run signoff/hdr.toml` ran these once whole and ended SIGNOFF FAIL on the two
missed rows. Its planted fault (the dump follower's drain on RAMPC in place of VDDA,
which leaves the sink on the capacitor through the hold) moved the held ramp by
1798, 1859 and 1724 mV at typ, slow and fast, so it fails held_ramp as it should.
The read column's count n is 535 at typ, 486 at slow and 590 at fast, the same with
the row releasing as alone. The slow corner's CPU is near twice the others' for the
same timepoints and iterations, so a configuration costs 5 to 11 core-minutes.

The figures at 2.7 and 3.6 V (typical process and temperature) are from
`signoff sim signoff/hdr.toml hdr hdr_hold --corner typ --at vdd=2.7` and `--at vdd=3.6`:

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
     - -1.36 %
     - -1.40 %
   * - hdr_linear_range
     - +-5 %
     - -36.3 % (missed)
     - -30.3 % (missed)
     - -28.7 % (missed)
   * - hdr_knee_step
     - +-1 %
     - 5.50 % (missed)
     - 4.17 % (missed)
     - 4.00 % (missed)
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
     - 23.78 codes
     - 23.70 codes
     - 23.47 codes
   * - threshold in FD terms
     - 
     - 1.793 V
     - 1.789 V
     - 1.788 V
   * - d = a + b sqrt(n)
     - 
     - 3.28 + 0.248 sqrt(n)
     - 4.08 + 0.047 sqrt(n)
     - 4.28 - 0.006 sqrt(n)
   * - merged node
     - 
     - 93.1 fF
     - 93.1 fF
     - 93.0 fF
   * - hdr deck, two runs: CPU
     - 
     - 134 + 155 s
     - 186 + 161 s
     - 145 + 162 s
   * - timepoints
     - 
     - 7,886 + 8,474
     - 8,159 + 8,715
     - 8,337 + 8,868
   * - iterations
     - 
     - 29,390 + 29,629
     - 30,376 + 30,704
     - 31,215 + 31,135

The 3.3 V column is the typical corner (`signoff sim signoff/hdr.toml hdr --corner typ`).
hdr_hold costs 11 to 16 s of CPU and 2,768 to 3,102 timepoints a corner.

Dim pixels read short
---------------------

Every dim pixel reads about 20 codes short at typ, whatever its light. S is FD on its
own after the transfer gate opens at the end of the exposure, and that edge lifts FD
by about 26 mV, while R is FD on its own after a reset with the transfer gate already
open, about 5 mV above the merged node's start. In a normal conversion the transfer
gate's two edges land on FD and nearly cancel, but in this mode only its turn-off
does. So the linear-range row and the knee step, which compares the last released
pixel with the brightest dim one, miss. The released pixels carry the smaller part
only (R 5 mV above the start, about 1 % of the distance to the threshold), which stays
inside their 5 %. The fix lies in the pixel's transfer gate or in the sequence (a kick
constant measured on a dark row and added to S - R), neither of which this work
changes.
