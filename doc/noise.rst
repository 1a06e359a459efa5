Noise estimate
==============

Written by scripts/noise_report.tcl from the runs of ``make noise`` (benches/noise_column.sp,
benches/noise_ramp.sp and benches/noise_rppd.sp) at the typical corner, on the schematics,
with the ramp bench's DAC array as its extracted layout. The figures are an estimate from ngspice's
small-signal .noise analysis at a fixed operating point. The conversion itself is a
large-signal, clocked event, and ngspice's devices make no noise in a transient run.

After calibration one code is 1 mV of FD, so a figure in mV rms at FD is also in
codes rms. The column bench holds FD with the input source and sets the ramp to the DC
trip point, where COMP crosses half of VDDD. The ramp bench holds the ramp capacitor
at 1.7 V with a source, takes the buffer and the line at RAMPX with that node quiet, and
takes the core's current into the capacitor apart.

Band
----

The column and the ramp buffer are integrated from 10 kHz to 10 MHz. The count at
20 MHz resolves 50 ns, so noise above its Nyquist frequency of 10 MHz cannot move a code
by more than the count's own quantisation, and the comparator passes little of it: from
FD to the sense node the gain at the trip point is 553 with a pole at
19 kHz and unity gain at 28.4 MHz.
Above the pole the sense node integrates, as it does while the ramp passes FD. Below
10 kHz a CDS pair (reset and signal conversion, about 100 us in all) sees the same
error twice, and it cancels. The ramp's capacitor integrates the core's current from
the release, so that part is taken over the whole 880-code window with the weight
(sin(pi f T) / (pi f C))^2, T = 44 us and C = 20 pF, from 10 kHz up. Below 10 kHz the
sink's current noise changes the slope alike in both conversions of a CDS pair, so it
acts as a gain error and is given apart, in ppm of the current.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Where
     - At FD (mV rms, codes rms)
   * - pixel, column and bias
     - sense node, referred to FD
     - 0.252
   * - ramp buffer, bias and ramp line
     - RAMPX under the row load
     - 0.109
   * - ramp core and DAC current, from 10 kHz
     - capacitor, integrated over 880 codes (44 us)
     - 0.071
   * - one conversion, root sum of squares
     - 
     - 0.283
   * - CDS pair (two conversions)
     - 
     - 0.401

.. list-table::
   :header-rows: 1

   * - Operating point and check
     - Figure
   * - DC trip point, ramp less FD (FD 1.7 V)
     - 9.32 mV
   * - gain from FD to the sense node at 10 kHz
     - 552.9
   * - its -3 dB frequency, unity-gain frequency
     - 19.2 kHz, 28.37 MHz
   * - noise at the sense node, 10 kHz to 10 MHz
     - 14.85 mV rms
   * - ramp sink current at trim 195, and its noise at 10 MHz
     - 407.4 nA, 295 fA/rtHz
   * - sink current noise from 10 Hz to 10 kHz, as a slope error
     - 342 ppm rms
   * - rppd noise in .noise against 4kTR (one 0.5/20 resistor)
     - 1.0000
   * - rppd share of the sense node's noise (bias resistors)
     - 0.66 % of the power
   * - rppd share of RAMPX's noise (buffer zero resistors, bias)
     - 7.97 % of the power

Largest shares at the sense node (column bench):

.. list-table::
   :header-rows: 1

   * - Device
     - Share of the output noise power
   * - xpix.xmpix
     - 55.4 %
   * - xbias.xmn3
     - 13.6 %
   * - xcol.xmfola
     - 7.4 %
   * - xcol.xmfolb
     - 7.1 %
   * - xcol.xmload
     - 4.5 %
   * - xbias.xmp8
     - 4.5 %
   * - xcol.xmt
     - 4.0 %
   * - xbias.xmp9
     - 1.3 %

Largest shares at RAMPX (ramp bench, capacitor node quiet):

.. list-table::
   :header-rows: 1

   * - Device
     - Share of the output noise power
   * - xbuf.xmtp2
     - 18.5 %
   * - xbuf.xmtp1
     - 18.2 %
   * - xbuf.xmbn2
     - 13.8 %
   * - xbuf.xmbn1
     - 12.7 %
   * - xbuf.xmn1
     - 11.2 %
   * - xbuf.xmn2
     - 11.1 %
   * - xbuf.xrzn
     - 4.3 %
   * - xbuf.xrzp
     - 3.7 %

Notes
-----

* The kit's rppd resistors make thermal noise in .noise: a single 0.5/20 resistor gives
  1.0000 of sqrt(4kTR) at 1 MHz (benches/noise_rppd.sp), and every rppd of the
  benches has its entry in the integrated listing. ngspice lists each OSDI device's own
  sources (body thermal, end resistance, 1/f) after the device. In the input-referred
  listing those sources are not divided by the gain, so only the output-referred sources
  and the device totals are read here.
* The reset switch's kTC noise on FD (about 45 fF, 0.30 mV rms) is not in the column
  bench, because the source holds FD. Digital CDS cancels it in an image conversion, where
  both conversions see the same reset. Calibration converts each reference after its own
  reset, so each reference carries it.
* The ramp and the bias lines are shared by the 128 columns, so the ramp's noise and the
  bias's share of the column's noise are common to a row.
* The count adds its quantisation, 0.29 codes rms a conversion.
