atrip datasheet
===============

atrip reads one pixel column of an always-on vision sensor on IHP SG13G2. It converts
the floating diffusion (FD) of the selected pixel into a 10-bit code by single slope:
a buffered ramp falls from VSTART, the column compares it with FD, and a counter at
20 MHz counts until the column trips. At power-up the logic trims the ramp's slope
through a reference pixel in the same column, so that two FD levels 256 mV apart land
256 codes apart at every corner. After calibration one code is 1 mV of FD. Image
conversions use digital correlated double sampling (CDS). An HDR row holds the
ramp at a threshold through the exposure, counts the time until a bright pixel falls
through it and converts a dim one when the exposure ends. The analog side runs on
sg13_hv devices from VDDA, the logic on sg13g2_stdcell from VDDD.

Every transistor figure here is from ngspice 45 on the IHP SG13G2 models, with the
DAC array as its extracted layout (make pex) and every other block as its schematic
with estimated wire loads. The ramp core and the ramp buffer are not drawn yet. The
INL and the coarse trim come from a real-number model in SystemVerilog
(model/atrip_model.sv), fitted at each corner from block runs of the same netlists,
and the logic's timing from the stock OpenROAD flow. Each figure names the run that
made it and its view (model, schematic or extracted).

How it works
------------

The pixel's comparator NMOS (Mpix) and the column's ramp follower (Mfol) share the
column node COL and its current sink. While the ramp is above FD the follower takes
the whole tail current. As the ramp falls past FD the current moves to Mpix, the
column line LINE passes it through a common-gate cascode to the sense node, and the
sense node falls through two inverters to COMP. The logic latches the count on the
first synchronised low of COMP.

The ramp is a current into a 20 pF capacitor, set by an 8-bit DAC (255 units of
66.7 nA by design) divided by 32 in a PMOS mirror and sunk by a cascoded NMOS. A class
AB unity-gain buffer drives the ramp line, which the 128 columns share. The reset
drain line RD is switched between VRST, VREFH, VREFL and VSS, so the logic can reset
the image pixel for a conversion and the reference pixel to VREFH and VREFL in turn.
The power-up search sets trim[7:0] so that those two reference conversions lie 256
codes apart.

Pins
----

The analog slice (``atrip_slice`` in spice/atrip_slice.spice) takes its logic inputs
at VDDD levels through kit buffers and level shifters, and gives COMP back through a
kit buffer. Active-low controls are named with a B.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 2.7 to 3.6 V
     - analog supply (sg13_hv)
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply (sg13g2_stdcell), also the output level of the comparator's second inverter
   * - VSS
     - supply
     - 0 V
     - ground
   * - IBIAS
     - input
     - 10 uA into the pin
     - bias current, from which every bias line and the DAC reference are mirrored
   * - VSTART
     - input
     - 2.45 V
     - ramp start level, held on the capacitor while RAMP_RSTB is low
   * - VRST
     - input
     - 2.3 V
     - reset level of the image pixel
   * - VREFH, VREFL
     - input
     - 2.3 V, 2.044 V
     - reset levels of the reference pixel for calibration
   * - T0 to T7
     - input
     - VDDD
     - trim bits of the DAC (T7 is the MSB)
   * - RAMP_RSTB
     - input
     - VDDD
     - low holds the ramp at VSTART, high releases it
   * - RAMP_HOLD
     - input
     - VDDD
     - high stops the ramp where it is (HDR threshold): the sink's current goes to a dump node while the DAC and mirror keep running
   * - RSTB_IMG, TXB_IMG
     - input
     - VDDD
     - reset and transfer gate of the image pixel, both active low
   * - RSTB_REF
     - input
     - VDDD
     - reset of the reference pixel, active low
   * - RSTB_ROWS
     - input
     - VDDD
     - reset of the column's other rows, active low, so they are held at RD
   * - SEL0 to SEL3
     - input
     - VDDD
     - RD to VRST, VREFH, VREFL or VSS, at most one high
   * - COMPX
     - output
     - VDDD
     - comparator, falls when the ramp passes FD
   * - RAMP, RAMPX
     - output
     - VSTART and below
     - ramp at the buffer and at the far end of the ramp line
   * - VBN, VBNC, VCAS, VBP
     - output
     - analog
     - bias lines to the other 127 columns
   * - COL, LINE, RD, ROWS_RSTBA
     - bidirectional
     - analog
     - column nodes, reset drain line and the other rows' reset at VDDA level, for the row load
   * - PD, PD_REF, FD, FD_REF
     - bidirectional
     - analog
     - photodiode and floating diffusion of the image and reference pixels

The logic (``atrip_ctrl`` in rtl/atrip_ctrl.sv) runs from VDDD. Its outputs drive the
slice's inputs of the same names (trim to T0 to T7, rd_sel to SEL0 to SEL3), and comp
comes from COMPX.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 20 MHz clock, one code a period
   * - rst_n
     - input
     - 1
     - reset, held low until both supplies are valid, and the search starts when it rises
   * - comp
     - input
     - 1
     - from COMPX, synchronised by two flops
   * - conv
     - input
     - 1
     - asks for one row on its synchronised rising edge. A request that comes while the logic is busy (calibration included) waits, one deep, and is served when the running job ends
   * - hdr
     - input
     - 1
     - taken with conv: low for an image conversion, high for an HDR row
   * - hdr_tint
     - input
     - 2
     - taken with conv: T_INT of an HDR row, 512, 1024, 2048 or 4096 clocks
   * - g_req, g_auto
     - input
     - 1 each
     - g_req taken with an HDR request measures G before that row; with g_auto high the first HDR row after calibration measures G
   * - g_load, g_in
     - input
     - 1, 6
     - sampled when a G measurement starts; with g_load high the scan runs 8 steps, G_L from g_in + 4 down to g_in - 3, else 64 steps from 63 down
   * - trim_load, trim_in
     - input
     - 1, 8
     - taken on the last clock before rst_n rises; with trim_load high the search runs FINE_BITS (3) bits up from trim_in - 4 and can end from trim_in - 4 to trim_in + 4, with trim_load low it runs all 8 bits
   * - early_stop
     - input
     - 1
     - high stops an image ramp 8 clocks after the latch, low runs it to code 880
   * - trim
     - output
     - 8
     - DAC trim, the search's trial and then its result
   * - ramp_rstb, rstb_img, txb_img, rstb_ref, rstb_rows
     - output
     - 1 each
     - ramp reset and pixel controls, active low
   * - ramp_hold
     - output
     - 1
     - holds the ramp at the hold count of an HDR row or a G trial
   * - rd_sel
     - output
     - 4
     - one-hot RD selection (VRST, VREFH, VREFL, VSS), all low between two selections
   * - code
     - output
     - 10
     - the last conversion's count
   * - cds
     - output
     - 11, signed
     - signal less reset code of an image conversion or of a dim HDR row (0 for a released row), or the span of a reference pair
   * - hdr_count
     - output
     - 12
     - time count n of the last HDR row, 0 unless it released
   * - hdr_reset, hdr_signal
     - output
     - 10 each
     - R of the last HDR row (R_rel if it released, else R_dim) and its S
   * - g_low, g_droop
     - output
     - 8 and 11, signed
     - G_L and the droop term k_L - k'' of the last G measurement
   * - status
     - output
     - 12
     - {cal_done, busy, ovf, released, early, g_edge, G[5:0]} of the last row and G measurement
   * - cal_done
     - output
     - 1
     - set when the search has ended
   * - busy
     - output
     - 1
     - high during calibration and image conversions
   * - ovf
     - output
     - 1
     - a conversion reached code 880 without a trip

In the transistor benches the logic runs inside ngspice through d_cosim
(rtl/atrip_cosim.sv), whose vectors hold at most 32 bits. Its output vector carries
the results as one 12-bit field chosen by a 3-bit select: code (0), cds (1), hdr_count
(2), status (3), g_low (4), g_droop (5), hdr_reset (6) or hdr_signal (7). The slice
bench shows code through the run and the other fields for 300 ns each at its end.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VDDA
     - 2.7 to 3.6 V (3.3 V typical)
   * - VDDD
     - 1.08 to 1.32 V (1.2 V typical)
   * - Temperature
     - -20 to 85 C
   * - IBIAS
     - 10 uA
   * - VSTART, VRST, VREFH, VREFL
     - 2.45 V, 2.3 V, 2.3 V, 2.044 V
   * - Clock
     - 20 MHz

The corners of the specification combine these ranges as follows.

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

Gates that see VDDA are drawn at L >= 0.6 um (NMOS) and 0.5 um (PMOS), where the kit
rates VGS to 3.3 V. At the top of the supply range (3.6 V, fast corner, 85 C) these
gates see 3.6 V, which is outside that rating. The specification's range is kept,
and the stress is stated here.

Conversion
----------

One code is one clock (50 ns) and, after calibration, 1 mV of FD. A reset level of
2.3 V reads near code 150, a level of 1.7 V near 750, and the window ends at code
880 (ramp near 1.57 V), where ``ovf`` is set and no code is given. The latency of the
two synchroniser flops is the same in every conversion, so it cancels in the span and
in the CDS. Calibration conversions stop the ramp 8 clocks after the latch. Image
conversions run the ramp to code 880, because the ramp is shared by 128 columns,
unless ``early_stop`` is high (transistor benches tie it high).

Rows that are not read are held in reset with RD at VSS through every ramp. RD
leaves VSS only for a reset pulse of the image or reference pixel, and the rows are
let go one clock before. A held row sits at the reset PMOS's floor and keeps sinking,
so the 126 held rows trip the column only beyond the window.

Results
-------

The table below gives every row of the specification (signoff/atrip.limits.toml) and
the project's own rows (streak and hdr_slice in signoff/atrip.toml, parked_margin and
signal_margin in signoff/overflow.toml, dnl in signoff/dac_array.toml, and the HDR rows
of signoff/hdr.toml) at every corner. It is
written by scripts/datasheet_table.tcl (``make results``) from the spec/values.csv and
spec/table.md of each record folder, so it can be regenerated from the final runs.
Where a row ran at several conditions or mismatch samples, a cell gives the least and
greatest figure and the number of runs. The view is the netlist that signoff reports.
A schematic run simulates the DAC array as its extracted layout, as signoff/atrip.toml
and signoff/overflow.toml give it, and the dnl row simulates Magic's own extraction
with one device a unit. A model row names the netlist that its block runs
simulated. The records read now are those of ``make test`` in the clean-clone CI run
of 89b5b00 (doc/cpu.rst, In CI): ``signoff run`` of signoff/atrip.toml,
signoff/overflow.toml, signoff/dac_array.toml and signoff/hdr.toml, where signoff/atrip.toml runs
the inl bench at 16 levels and the trip bench over its 40 samples.

.. include:: results.rst

The rows inl, inl_stretch and model_agree come from the real-number model (see
Linearity and Calibration below), and logic_routed, logic_setup and logic_hold from
the flow bench (doc/flow.rst).

Whole slice
-----------

``make corners`` runs, on transistors, the supply ramp, the park, the fine search
around the model's trim, one image conversion of a 200 mV photo step, and one
bright HDR row at T_INT = 512 (slice bench, see HDR mode). The span is the code difference of the two reference conversions at the
found trim, scaled by 256 mV over the FD step that was measured just before each
ramp, so that it judges codes per real FD voltage. The CDS figure is scaled the same
way to a 200 mV step.

.. list-table::
   :header-rows: 1

   * - Figure (slice bench, make corners, schematic)
     - typ
     - slow
     - fast
   * - span, scaled to the FD gap
     - 255.02
     - 256.51
     - 255.85
   * - codes between the references at the found trim
     - 255
     - 256
     - 256
   * - model's trim (trim_in) and final trim
     - 195, 195
     - 213, 212
     - 177, 176
   * - FD gap of the references before the ramps
     - 255.98 mV
     - 255.49 mV
     - 256.15 mV
   * - CDS as the logic gives it, and the FD step
     - 204 codes, 203.9 mV
     - 197 codes, 196.0 mV
     - 213 codes, 212.2 mV
   * - CDS scaled to 200 mV
     - 200.11
     - 201.00
     - 200.78
   * - the model's CDS of the same FD levels, and its error
     - 203, -0.49 %
     - 196, -0.51 %
     - 211, -0.94 %
   * - analog power (VDDA with IBIAS)
     - 374.3 uW
     - 299.7 uW
     - 410.9 uW
   * - first conversion after calibration
     - 211.6 us
     - 216.8 us
     - 207.9 us

The photo step is set by a charge on the photodiode, so the FD step that it gives
follows the corner's capacitors (196 to 212 mV), and the CDS figure is scaled to
200 mV by that measured step. The power includes the bias that holds against
streaking (a source follower on the column load line and a reference of the ramp
generator's own), which added 73 uW at typical.

Calibration
-----------

The search converts a reference pair at each trial trim and keeps a bit when the pair
lies more than 256 codes apart. It ends with the choice between k and k + 1. At
power-up in CI the model, fitted at the same corner from block runs, makes the whole
search, and its trim enters the logic as trim_in with trim_load high. The logic then
searches three bits on transistors, from trim_in - 4 up, which takes five reference
pairs in place of ten, and the slice bench fails if the final trim lies at either end
of that window. In ``make corners`` the final trim lay within one step of the
model's trim at every corner (195, 212 and 176 against 195, 213 and 177). The whole search on transistors is ``make fullcal`` (doc/fullcal.rst), at
typical, beside the model's search at the same corner.

The model is also judged on the CDS code (row model_agree, at most 2 %). The slice
bench reads FD at the start of the reset and signal ramps and has the model convert
exactly those two levels at its own calibrated trim. The plot shows the pairs of the
search in order at the three corners (slice bench, make corners).

.. image:: search.png

Ramp
----

The DAC's unit is 66.7 nA by design (2 uA into 30 reference units). In the ramp bench
(make corners) the slope at trim 255 is 26.5 mV/us (typ), 24.0 (slow) and 29.5
(fast), so 20 mV/us needs a trim near 193 at typical, and the slice's search found
195 there, where the pixel's own gain enters too. The sink current at trim 255 is
532.7 nA at typical and moves by 0.2 nA between a capacitor node at 2.45 V and at
1.35 V (ramp bench, -20 C). The ramp resets to within 0.05 mV of its start level in
2 us at all three corners. The fall at the slow corner is limited by the bench's
63 us window, not by the slope. The plot gives the slope in 50 mV windows at the slow
corner, where the ramp_fall and ramp_slope rows are judged.

.. image:: ramp_slope.png

The ramp buffer's offset (output less input) was swept from 1.1 to 2.45 V under the
row load by ``make buffer_offset`` (doc/buffer_offset.rst, schematics), at typical and
at 2.7 V on the slow process at -20 and 85 C. With nominal devices it stays below
10 uV. Over 20 mismatch samples at each of those corners it lies between -6.7 and
+12.1 mV, and within one sample it moves by at most 0.63 mV over the range at
typical and 3.7 mV at 2.7 V. The largest change between levels 50 mV apart, 1.2 mV
at 2.7 V, lies below 1.35 V, near the handover of the tail current between the
input pairs at 1.2 V. A fall of 1.1 V from 2.45 V ends at 1.35 V, and from there up
the offset changes by at most 0.072 mV between levels 50 mV apart, which is 0.14 %
of the slope in the ramp bench's 50 mV windows.

Trip point
----------

The trip offset is the ramp at the column's input when COMP switches, less FD as the
reset left it. ``make mc`` and ``make corners`` run the trip bench over 40 fixed-seed mismatch samples at
each corner and FD level. The sigma is 8.7 / 8.5 mV (FD 2.3 / 1.7 V) at typical,
8.4 / 8.3 mV at slow and 8.8 / 8.7 mV at fast. The mean lies 4 to 13 mV below zero,
so the ramp has passed FD by that much when COMP switches. Calibration converts
through the same pixel and column, so the part of the offset that both levels share
cancels in the span and in the CDS.

.. image:: trip_offset.png

Start-up and streaking
----------------------

The powerup bench ramps both supplies and IBIAS in 10 us with the logic held in reset
from random register values, and waits for the ramp to sit within 5 mV of VSTART with
every level shifter in its reset state. The ramp settles 10.2 us after VDDA starts at
every corner, when VSTART ends its own ramp, so the startup row, taken from the later
supply, reads at most 1.18 us. The streak bench converts at trim 192 with the read
column alone and with the other 127 columns' pixels at the same level, and gives the
difference of the read column's code.

Overflow
--------

The overflow bench converts at trim 192 on the whole ramp generator and scales its
codes to the trim that calibration finds at each corner. It gives the code at which
the held rows alone trip the column, less 880, and 880 less the code of the lowest
signal (FD 1.7 V moved by the worst trip offset, -34.2 mV). Both rows ask for 20
codes. The figures are from the schematic, with the first four columns from
``signoff run signoff/overflow.toml`` and the last three from the same bench run once
at those crossings (make crossings). Where the dark ramp ended before the rows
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
   * - held rows past 880 (codes)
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

Linearity
---------

INL is a model figure. The inl bench fits the model at its corner from block runs
(a ramp at trim 224, the DAC's bit currents, trip runs at FD 2.3, 2.0 and 1.7 V at two
slopes), calibrates it with the whole search, and converts image pairs from the reset
level down to 0.6 V below it. The INL is each signal code's distance from the
least-squares line of code against FD. In CI the bench converts 16 levels (row inl,
at most 4 LSB, stretch 2 LSB). ``make inl`` converts 1024 levels over the same range
at each corner (doc/inl.rst) and draws the plot below.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - typ
     - slow
     - fast
   * - INL over 16 levels (make corners)
     - 0.854 LSB
     - 0.000 LSB
     - 1.721 LSB
   * - INL over 1024 levels (make inl)
     - 1.350 LSB
     - 0.749 LSB
     - 1.931 LSB

The model's trip level bows by about 16 mV/V² against FD (trip_bow at typical,
doc/model.rst), and the ramp's slope changes by under 0.1 % over the fall, so most
of the INL is the column's bow. The planted slip that draws the FD capacitor a tenth
as wide bends the trip level further and fails the row.

.. image:: inl.png

DAC array (extracted layout)
----------------------------

The array is drawn by layout/dac_array.tcl (``make layout``): 255 units of one 2/20
device each in a 16 by 16 common centroid, with the spare site, a ring of dummies and
two rows of the 30 reference units above it. Each bit's units are spread in point
pairs (bits 0 and 1 share the centre four sites with the spare), so every bit's
centroid is the array's centre. The cascodes (1/1) and switches (2/0.45), one of each
a unit, stand in rows below the bit buses. The cell measures 64,097 um2.

.. image:: dac_array.png

The picture is KLayout's view of build/layout/dac_array.gds, written by
``make plots``.

.. list-table::
   :header-rows: 1

   * - Check (signoff run signoff/dac_array.toml)
     - Limit
     - Figure
   * - drc (KLayout deck)
     - 0 errors
     - 0
   * - lvs (Magic and netgen)
     - match
     - match
   * - DNL at the step into 192, 40 samples
     - (printed)
     - -0.459 to +0.323 LSB (sigma 0.151)
   * - LSB current, 40 samples
     - (printed)
     - 66.42 to 67.08 nA (sigma 0.15 nA)

The dnl bench holds IOUT at VDDA - 1 V, feeds 2 uA into IREF and sweeps the code, and
takes the LSB from codes 0 and 255. The deck writes both sweeps, and benches/dnl.tcl
works out the DNL after each run. tests/dnl.test checks that script on hand-written
sweeps and runs the deck itself on an ideal array with units moved between bits,
where the DNL is known.

Noise
-----

Noise is an estimate from ngspice's .noise analysis at typical (``make noise``,
doc/noise.rst), on the schematics with the DAC array as its extracted layout. The
conversion is a clocked, large-signal event and ngspice's devices make no noise in a
transient run, so no simulated conversion includes noise. The column bench holds FD
with the input source, sets the ramp at the DC trip point (FD 1.7 V) and refers the noise at the
sense node to FD. The ramp bench gives the noise at RAMPX under the row load and,
apart, the random walk that the core's current noise leaves on the 20 pF capacitor
over the 880-code window.

The band is 10 kHz to 10 MHz. The count at 20 MHz resolves 50 ns, so its Nyquist
frequency of 10 MHz bounds what can move a code, and the comparator's gain from FD to
the sense node falls to one at 5.8 MHz (pole at 57 kHz, gain 96). Noise slower than
10 kHz appears alike in both conversions of a CDS pair, which take about 100 us.

.. list-table::
   :header-rows: 1

   * - Part (make noise, typical)
     - At FD (mV rms, which is codes rms)
   * - pixel, column and bias
     - 0.243
   * - ramp buffer, bias and ramp line at RAMPX
     - 0.109
   * - ramp core and DAC current over 880 codes, from 10 kHz
     - 0.071
   * - one conversion, root sum of squares
     - 0.276
   * - CDS pair
     - 0.390

The pixel's Mpix gives about half of the column's noise power. The count's
quantisation (0.29 codes rms a conversion) is of the same size. The reset's kTC noise
on FD (0.30 mV rms on about 45 fF) cancels in digital CDS and stays in each
calibration reference. Below 10 kHz the sink current's noise (342 ppm rms from 10 Hz
to 10 kHz) acts as a slope error, which is 0.2 codes on a 600-code CDS. The kit's
rppd resistors make their thermal noise in .noise (a single resistor gives 1.000 of
sqrt(4kTR)), and they carry 1 % of the sense node's noise power and 8 % of RAMPX's
(the buffer's zero resistors). The ramp and the bias lines are shared by 128 columns,
so their part is common to a row.

In electrons at FD the noise follows from the conversion gain of the node that
holds the charge: FD alone in an image conversion (about 43 fF, 3.8 uV per
electron) and the merged node in an HDR row (about 93 fF, 1.7 uV per electron). An
HDR row does not cancel its reset noise, so the kTC noise of the merged node before S
and of FD before R adds to the CDS pair's estimate. The capacitances are those that
the model fits from its block runs at each corner (make hdr_model, doc/hdr_model.rst),
and the CDS pair's 0.390 mV from make noise is taken at every corner.

.. list-table::
   :header-rows: 1

   * - Estimate (e- rms)
     - typ
     - slow
     - fast
   * - image conversion, CDS pair at FD
     - 104
     - 114
     - 95
   * - HDR dim pixel, E = S - R at the merged node
     - 314
     - 310
     - 321

HDR mode
--------

An HDR row converts during the exposure, as the high-dynamic-range mode of the
reference paper does (A dual mode PWM based 4T pixel CMOS image sensor for higher
dynamic range and low power imaging applications, Section II.C). The transfer gate
stays on, so FD and the photodiode form one merged node of about 93 fF, and the ramp
is held at a threshold near 1.80 V. While the merged node lies above the held ramp
the pixel holds the column's tail current and COMP is low. A bright pixel falls
through the threshold during the exposure, COMP rises, and the logic latches the
time count n. A dim pixel has not released when the exposure ends, and it is
converted as in an image conversion. The light in codes at the calibrated gain is

   E = (N_TH + G - R_rel) T_INT / (n + 1/2 - d) for a released pixel, and E = S - R_dim for a dim one,

with N_TH = 650 the hold count, n the time count (hdr_count), S the signal code,
R_rel and R_dim the two reset codes that every row converts, G the offset between a
hold count and a conversion code at the same FD, and d the release delay in clocks.
The logic measures G on the reference pixel (the first HDR row after calibration
with g_auto high, or any HDR row with g_req) in the direction in which a pixel
releases, and carries it to the threshold's level with a droop conversion (see G
measurement below). d comes from one table for every corner and supply, in the
logic's count frame:

   d = 2.2815 + 0.0364 sqrt(n) clocks

(benches/hdr_delay.txt, written by ``make hdr_delay`` from the hdr deck at typ, slow
and fast). The host computes E from hdr_count, the flag, hdr_reset (the R that the
flag chose), hdr_signal, G and that table. For example, a pixel with R_rel = 144 and
G = 21 that releases at n = 200 at T_INT = 2048 has d = 2.80 and reads
E = 527 x 2048 / 197.70 = 5459 codes, about eleven times the light that fills the
linear range. The accurate range starts where the measured time n + 1/2 - d reaches
20 clocks (n = 22), since below it one clock of quantisation is more than 5 %.

The ramp core holds the ramp by steering the sink's current from the 20 pF capacitor
to a dump follower (RAMP_HOLD, through a level shifter whose power-on state is off),
so the DAC and its mirror never stop. The column has a clamp on LINE, which holds a
tripped line 0.15 V under its trip level while the pixel keeps the tail through the
exposure, and which carries only 1.8 to 11.8 nA at a normal trip. doc/hdr.rst gives
both circuits and the hdr deck.

Sequence
~~~~~~~~

Clocks from the edge B that takes the request (busy rises, two to three clocks
after conv rises), with t0 the opening of the merged node's reset and E = t0 + T_INT.
Conversions here run the whole 880-code window, as in the product (early_stop low).

.. list-table::
   :header-rows: 1

   * - Step
     - Clock
   * - reference pixel parked at VSS
     - B+3 to B+23
   * - RD to VRST, merged reset on (rstb_img and txb_img low)
     - B+38
   * - threshold ramp released at the calibrated trim
     - B+39
   * - ramp_hold rises at count N_TH
     - B+689
   * - t0: rstb_img opens, the exposure starts
     - B+697
   * - RD back to VSS, rows held
     - t0+12
   * - release latched (n counts the clock t0+n to t0+n+1 in which COMP rose)
     - t0+n+3
   * - E: txb_img opens, ramp_hold falls, the ramp resets
     - t0+T_INT
   * - signal ramp released (S), held at count N_TH + 64
     - E+41, E+755
   * - R_dim: merged reset under the held ramp; the reset switch opens, the
       transfer gate a clock later as the ramp resets; R_dim's ramp released
     - E+778, E+798, E+840
   * - R_rel: merged reset with the ramp in reset; the transfer gate opens, the
       reset switch 4 clocks later; R_rel's ramp released
     - E+1735, E+1755, E+1777
   * - busy falls, results valid
     - E+2684

RSTB and TXB of a row are shared by its 128 columns, so every HDR row makes the
same three conversions in every column, whatever its pixel did: S, R_dim and
R_rel. A dim pixel takes R_dim, which is taken under the held signal ramp so that
it carries the same two edges as S: the transfer gate's turn-off and the ramp's jump
back to VSTART, which lift FD by about 13 and 12 mV at typical. A released pixel
takes R_rel, which stands for the merged node at t0, so there the ramp is already
reset and the transfer gate opens first. The logic gives the chosen R (hdr_reset),
S (hdr_signal) and the flag; the host needs nothing else.

.. list-table::
   :header-rows: 1

   * - T_INT (hdr_tint)
     - Exposure
     - Row
   * - 512 (0)
     - 25.6 us
     - 194.7 us
   * - 1024 (1)
     - 51.2 us
     - 220.3 us
   * - 2048 (2)
     - 102.4 us
     - 271.5 us
   * - 4096 (3)
     - 204.8 us
     - 373.9 us

Every row takes the same time, 3,381 clocks plus T_INT: 271.5 us at
T_INT = 2048, and 128 rows take 34.8 ms. A G measurement before its row adds its
VREFL conversion, the scan (84 clocks a step, 8 steps with g_load or up to 64
without) and the droop conversion: 2,003 clocks (100.2 us) with a scan of eight
steps. These times are from the logic testbench (make
logic), which prints each row's timeline.

G measurement
~~~~~~~~~~~~~

G is measured on the reference pixel at the calibrated trim, in four parts
(doc/hdr.rst gives each clock):

1. k_L: a conversion of VREFL, as in calibration.
2. The scan: one ramp is released and held at count k_L - G_hi. At each step the
   reference is reset to VREFH, which trips the column, then to VREFL under the
   held ramp, RD is parked, and COMP is read once FD has settled. A released column
   means that the held ramp lies above the reference's release level; the ramp then
   runs on one clock and the next step follows. The last count that released is N*,
   and G_L = k_L - N*. With g_load the scan covers G_L from g_in + 4 down to
   g_in - 3 (g_in from the model or the host), else from 63 down to 0.
3. The droop conversion: VREFL converted with the reference's reset held on until
   count N0 = N_TH - N* of the falling ramp, code k''.
4. G = G_L + (k_L - k''), clipped to 0..63.

The droop term is there because a conversion code carries FD's droop along the
ramp (about 2 % of the fall) while a release under a held ramp carries none, so G
at VREFL lies about 5 codes under G at the threshold's level. A scan that trips at
its first step or releases at every step sets g_edge. G, G_L (g_low) and the droop
term (g_droop) can be read out.

Results of the HDR mode
~~~~~~~~~~~~~~~~~~~~~~~

The HDR rows are the project's own. Every transistor figure is from the schematics
with the DAC array as its extracted layout, and the dynamic range is from the model.
The hdr deck's figures are from ``signoff sim signoff/hdr.toml hdr --corner C``, run
at each corner C on its own, and the slice's from ``signoff sim signoff/atrip.toml
slice --corner typ`` at typ and from CI's ``signoff run signoff/atrip.toml`` at slow
and fast (doc/cpu.rst, In CI).

.. list-table::
   :header-rows: 1

   * - Row (run)
     - Limit
     - typ
     - slow
     - fast
   * - HDR row of the slice at T_INT = 512, 42 nA, light against the model's row (slice)
     - <= 3 %
     - 4.13 % (missed)
     - 0.59 %
     - 0.56 %
   * - the same row against I T_INT / C (slice)
     - <= 5 %
     - -3.36 %
     - -1.93 %
     - -1.96 %
   * - released pixels with a measured time of 20 clocks or more, n up to T_INT, 2048 and 4096, light against I T_INT / C (hdr)
     - +-5 %
     - 1.55 %
     - 2.04 %
     - 1.72 %
   * - dim pixels over the linear range (hdr)
     - +-5 %
     - -1.54 %
     - -2.38 %
     - -1.16 %
   * - step at the knee (hdr)
     - +-1 %
     - 1.15 % (missed)
     - 0.97 %
     - 1.02 % (missed)
   * - G from the trial less G at the threshold (hdr)
     - +-1.5 codes
     - -1.37
     - +2.71 (missed)
     - +2.82 (missed)
   * - dark merged node over T_INT = 4096 (hdr)
     - +-1 mV
     - -0.003 mV
     - -0.007 mV
     - +0.309 mV
   * - merged node 1 us after t0 less the level that R_rel converts (hdr)
     - +-1 mV
     - -5.67 mV (missed)
     - -3.70 mV (missed)
     - -7.19 mV (missed)
   * - read column's release with the 127 others releasing, against alone (hdr)
     - +-1 clock
     - 1
     - 0
     - 0
   * - G from the trial, G_L + droop term (hdr)
     -
     - 18 + 5.91 = 24 codes
     - 20 + 3.81 = 24 codes
     - 17 + 7.03 = 24 codes
   * - G at the threshold, from FD at COMP's rise (hdr)
     -
     - 25.37 codes
     - 21.29 codes
     - 21.18 codes
   * - merged node (hdr)
     -
     - 92.85 fF
     - 96.81 fF
     - 89.12 fF
   * - dark signal of the merged node over T_INT = 4096 (hdr)
     -
     - 8.5 ke-/s
     - 20.8 ke-/s
     - -844 ke-/s (the node rises)

The delay table is one for every corner and supply, d = 2.2815 + 0.0364 sqrt(n)
clocks in the logic's count frame (n = hdr_count), fitted on four released columns
of the deck at each of the three corners that no row judges. The dark signal is the
dark column's fall over T_INT = 4096 times its merged node over the exposure, in
electrons; at typ and slow the fall is 3 and 7 uV, near the resolution of the run,
so those two figures are bounds more than values. The missed rows are in
signoff/pending: the released pixels' R_rel stands 3.7 to 7.2 mV above the merged
node's start, because the reset kick on FD alone is about twice that on the merged
node, and that alone gives about 1 % at the knee; the trial's G reads about 2.7 codes
over the threshold's at slow and fast; and the slice's row at 42 nA lands one count
from the model's at typ. The whole slice in HDR mode at the three corners (``make
hdr_slice``, doc/hdr_slice.rst) runs the fine search, the G measurement on
transistors, a dim row and a bright row at T_INT = 512: the dim row reads within
1.01 % of the model's and within 1.68 % of I T_INT / C, and the bright row within
2.61 % of I T_INT / C, with 3.73 % from the model's at typ for the same one count.

Transfer curve and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: hdr_transfer.png

The curve is E against photocurrent on the model at the three corners, fitted from
block runs at each corner (``make hdr_model``, doc/hdr_model.rst), with I T_INT / C
beside it, reconstructed with the delay table. The dynamic range adds the accurate
range, measured on the model (released pixels with a measured time n + 1/2 - d of 20
clocks or more and n up to T_INT, whose E lies within 5 %), to the linear range
over the noise floor, which is estimated from .noise with the kTC noise of the
merged node and of FD, since an HDR row does not cancel its reset noise.

.. list-table::
   :header-rows: 1

   * - Figure (make hdr_model)
     - typ
     - slow
     - fast
   * - accurate range at T_INT = 4096, measured on the model
     - 45.8 dB
     - 46.0 dB
     - 45.8 dB
   * - largest dim E at T_INT = 4096, measured on the model
     - 492 codes
     - 475 codes
     - 509 codes
   * - noise floor of E, estimated
     - 0.55 codes rms
     - 0.52 codes rms
     - 0.58 codes rms
   * - linear range at T_INT = 4096, estimated
     - 59.0 dB
     - 59.2 dB
     - 58.8 dB
   * - dynamic range at T_INT = 4096, estimated
     - 105.9 dB
     - 106.2 dB
     - 105.7 dB
   * - dynamic range at T_INT = 2048, estimated
     - 99.8 dB
     - 100.2 dB
     - 99.7 dB

The aim of 100 dB at T_INT = 4096 is met with 5.7 dB to spare, beyond the reference
paper's 100 dB with its 30 ms exposure.

Known limitations
-----------------

* Noise is an estimate from .noise at the typical corner only.
* The whole slice and every block bench ran once at the four crossings of
  sweeps/crossings.toml (doc/crossings.rst), and every row held there. That run and
  make corners used the logic before the dim HDR row's reset under its held signal
  ramp, which changes only dim HDR rows, and the CI slice runs none.
* In the HDR mode three of the hdr deck's rows miss (signoff/pending): a released
  pixel's R_rel stands 3.7 to 7.2 mV above the merged node's start, since the reset
  kick on FD alone is about twice that on the merged node, which puts the step at
  the knee at 1.15 % at typ and 1.02 % at fast; and the G trial reads 2.7 to 2.8
  codes over the threshold's G at slow and fast. The slice's HDR row at 42 nA lands
  one count from the model's at typ (4.13 %), while it lies within 3.4 % of
  I T_INT / C.
* Below a measured time of 20 clocks (n about 22) the time count's quantisation is
  more than 5 %, so the accurate range starts there; there is no finer time count.
* The line clamp holds a tripped line 0.15 V under its trip level, not within 50 mV,
  because its current must rise from a few nA at a normal trip to the 1 uA of the
  hold. The remaining release delay is fitted (d).
* Every HDR row makes S, R_dim and R_rel, since RSTB and TXB are shared by the row's
  columns: 271.5 us at T_INT = 2048, and a G measurement with a scan of eight steps
  adds 100.2 us once.
* The model's INL is only as good as its fit: a step inside the range (such as the
  buffer's input-pair handover near 1.2 V, below the range) would be smoothed by the
  straight-line buffer offset and the quadratic slope shape.
* The logic's flow stops at the routed database; no GDS of the logic is streamed or
  checked, and its slow and fast Liberty are characterised at 125 and -40 C.
* The ramp core (with the hold switch), the column (with the line clamp), the pixel
  and the ramp buffer are simulated as schematics with estimated wire loads. Only the
  DAC array is drawn.
