atrip datasheet
===============

atrip converts the floating diffusion (FD) of one pixel column into a 10-bit code
with a single-slope ramp at 20 MHz. At power-up it trims its own ramp so that two
FD levels 256 mV apart land 256 codes apart, and it reads pixels with digital
correlated double sampling (CDS). Every figure is from ngspice 45 on the IHP SG13G2
models, with the DAC array as its extracted layout and every other block as its
schematic with estimated wire loads. The ramp core and the ramp buffer are not drawn
yet, and the real-number model is not built. Each table names the bench and the
command that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Passives
   * - typ
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 2.7 V
     - 1.08 V
     - -20 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

The bench supplies IBIAS (10 uA), the 20 MHz clock, VRST (2.3 V), VSTART (2.45 V),
VREFH (2.3 V) and VREFL (2.044 V). Gates that see VDDA are drawn at L >= 0.6 um
(NMOS) and 0.5 um (PMOS), where the kit rates VGS to 3.3 V. At the top of the
supply range (3.6 V, fast corner, 85 C) these gates see 3.6 V, which is outside
that rating. The specification's range is kept, and the stress is stated here.

Conversion
----------

One code is one clock (50 ns) and, after calibration, 1 mV of FD. A reset level of
2.3 V reads near code 150, a level of 1.7 V near 750, and the window ends at code
880 (ramp near 1.57 V), where ``ovf`` is set and no code is given. The logic
latches the count on the first synchronised low of COMP, so the latency of the two
synchroniser flops is the same in every conversion and cancels in the span and in
the CDS. Calibration conversions stop the ramp 8 clocks after the latch. Image
conversions run the ramp to code 880, because the ramp is shared by 128 columns,
unless the input ``early_stop`` is high (transistor benches tie it high).

Rows that are not read are held in reset with RD at VSS through every ramp. RD
leaves VSS only for a reset pulse of the image or reference pixel, and the rows
are let go one clock before. A held row sits at the reset PMOS's floor and keeps
sinking, so the 126 parked rows trip the column only beyond the window.

The overflow bench converts at trim 192 on the whole ramp generator and scales its
codes to the trim that calibration finds at each corner. It gives the code at which
the parked rows alone trip the column, less 880, and 880 less the code of the
lowest signal (FD 1.7 V moved by the worst trip offset, -34.2 mV). Both rows ask
for 20 codes. The figures below are from the schematic, with the first four
columns from ``signoff run signoff/overflow.toml`` and the last three from the
same bench run once at those crossings. Where the dark ramp ended before the rows
tripped, the figure is the ramp's end, a lower bound (marked >=).

.. list-table::
   :header-rows: 1

   * - Corner
     - typ
     - slow
     - fast
     - ss, 3.6 V, -20 C
     - ff, 2.7 V, 85 C, bcs
     - ss, 2.7 V, -20 C, bcs
     - ff, 3.6 V, 85 C, wcs
   * - parked rows past 880 (codes)
     - 226
     - >= 152
     - 258
     - 67
     - >= 371
     - 284
     - >= 142
   * - lowest signal before 880 (codes)
     - 100
     - 86
     - 109
     - 100
     - 94
     - 86
     - 107

Whole slice (slice bench)
-------------------------

``make corners`` (``signoff sim signoff/atrip.toml slice ... --corner typ,slow,fast``)
runs, on transistors, the supply ramp, the park, the whole power-up search, and one
image conversion of a 200 mV photo step. The span is the code difference of the two
reference conversions at the found trim, scaled by 256 mV over the FD step that was
measured just before each ramp, so that it judges codes per real FD voltage. The CDS
figure is scaled the same way to a 200 mV step. The DAC array is its extracted
layout, and every other block its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow
     - fast
   * - span_codes (codes for 256 mV of FD)
     - 253 to 259
     - 256.02
     - 256.51
     - 255.85
   * - codes between the references at the found trim
     - 
     - 256
     - 256
     - 256
   * - final trim
     - 
     - 195
     - 212
     - 176
   * - FD gap of the references before the ramps
     - 256 +- 1 mV
     - 255.98 mV
     - 255.49 mV
     - 256.15 mV
   * - cds_code (codes for 200 mV of FD)
     - 195 to 205 (typ)
     - 200.12
     - 200.99
     - 200.93
   * - CDS as the logic gives it, and the FD step
     - 
     - 204 codes, 203.9 mV
     - 197 codes, 196.0 mV
     - 213 codes, 212.0 mV
   * - analog power (VDDA with IBIAS)
     - <= 550 uW (typ)
     - 374.0 uW
     - 299.5 uW
     - 410.5 uW
   * - calibration done after
     - 
     - 383.1 us
     - 406.7 us
     - 381.2 us

The photo step is set by a charge on the photodiode, so the FD step that it gives
follows the corner's capacitors (196 to 212 mV), and the CDS figure is scaled to
200 mV by that measured step. The power rose by 73 uW at typical with the bias that
holds against streaking (a source follower on the column load line and a reference
of the ramp generator's own).

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - typ
     - slow
     - fast
   * - ramp_fall at trim 255 (ramp), -20 / 85 C
     - >= 1.1 V
     - 1.582 / 1.583 V
     - 1.435 / 1.435 V
     - 1.759 / 1.761 V
   * - ramp_slope at trim 255 (ramp), -20 / 85 C
     - <= 2 %
     - 0.030 / 0.032 %
     - 0.029 / 0.048 %
     - 0.027 / 0.021 %
   * - sink current at 2.45 / 1.35 V (ramp), -20 C
     - no limit
     - 532.7 / 532.5 nA
     - 531.0 / 530.8 nA
     - 533.8 / 533.6 nA
   * - buffer_pm, vcm 1.35 to 2.45 V (buffer_ac)
     - >= 55 deg
     - 80.7 to 81.2 deg
     - 82.6 to 82.9 deg
     - 77.8 to 78.2 deg
   * - trip_offset, 40 samples, vfd 1.7 and 2.3 V (trip)
     - +-60 mV
     - -29.6 to +7.8 mV
     - -31.5 to +0.9 mV
     - -29.3 to +11.6 mV
   * - trip_offset sigma, vfd 2.3 / 1.7 V (trip)
     - 
     - 8.7 / 8.5 mV
     - 8.4 / 8.3 mV
     - 8.8 / 8.7 mV
   * - startup, VDDD 5 us behind / ahead (powerup)
     - <= 20 us
     - 0 / 1.18 us
     - 0 / 1.18 us
     - 0 / 1.17 us
   * - streak, FD 2.3 / 1.7 V (streak)
     - +-1 code
     - 0.54 / 0.54 codes
     - 0.58 / 0.56 codes
     - 0.50 / 0.49 codes

Every figure in this table is from ``make corners`` (doc/corners.rst) and, for the
trip rows, ``make mc`` (doc/mismatch.rst), with the DAC array extracted. The ramp
rows are judged at the slow corner only, and the bench ran at the other corners too.
The fall at the slow corner is limited by the bench's 63 us window, not by the
slope. buffer_ac breaks the loop at INN under the row load. The powerup bench ramps
both supplies and IBIAS in 10 us with the logic held in reset from random register
values, and waits for the ramp to sit within 5 mV of VSTART with every level shifter
in its reset state. The ramp settles 10.2 us after VDDA starts at every corner, when
VSTART ends its own ramp, so the row, taken from the later supply, reads at most
1.18 us. The streak bench converts at trim 192 with the read column alone and with
the other 127 columns' pixels at the same level, and gives the difference of the
read column's code.

Ramp
----

The DAC's unit is 66.7 nA by design (2 uA into 30 reference units). In the ramp
bench the slope at trim 255 is 26.5 mV/us (typ), 24.0 (slow) and 29.5 (fast), so
20 mV/us needs a trim near 193 at typical, and the slice's search found 195 there,
where the pixel's own gain enters too. The ramp resets to within 0.05 mV of its
start level in 2 us (ramp bench, all three corners).

.. image:: ramp_slope.png

DAC array (extracted layout)
----------------------------

The array is drawn by layout/dac_array.tcl (``make layout``): 255 units of one 2/20
device each in a 16 by 16 common centroid, with the spare site, a ring of dummies
and two rows of the 30 reference units above it. Each bit's units are spread in
point pairs (bits 0 and 1 share the centre four sites with the spare), so every
bit's centroid is the array's centre. The cascodes (1/1) and switches (2/0.45),
one of each a unit, stand in rows below the bit buses. The cell measures
64,097 um2.

.. image:: dac_array.png

The picture is KLayout's view of build/layout/dac_array.gds, written by
``make plots``.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Figure
   * - drc (KLayout deck)
     - 0 errors
     - 0
   * - lvs (Magic and netgen)
     - match
     - match
   * - dnl: worst DNL, code steps 165 to 229, 40 samples at typ
     - <= 1.5 LSB
     - 0.049 to 0.459 LSB (mean 0.152)
   * - DNL at the step into 192, 40 samples
     - (printed)
     - -0.459 to +0.323 LSB (sigma 0.151)
   * - LSB current, 40 samples
     - (printed)
     - 66.42 to 67.08 nA (sigma 0.15 nA)

The figures are from ``signoff run signoff/dac_array.toml``. The dnl bench holds
IOUT at VDDA - 1 V, feeds 2 uA into IREF and sweeps the code, and takes the LSB
from codes 0 and 255.

Trip point
----------

.. image:: trip_offset.png

Power-up search
---------------

.. image:: search.png

Known limitations
-----------------

* Noise is not simulated. ngspice's devices are silent in transient, and no
  ``.noise`` estimate has been made yet.
* The whole slice (calibration and image conversion) has run at the three corners
  only. At the four crossings of sweeps/crossings.toml every block bench has run
  once (doc/crossings.rst), and every row held there.
