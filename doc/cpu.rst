Simulation time
===============

Every ngspice run prints its own CPU time, and ``make test`` lists the CPU time and
the number of timepoints of each run after ``signoff run`` (tests/cpu_report.tcl),
so the CI log carries them. The figures below are ngspice's "Total analysis time",
which is CPU time of one thread, from schematic netlists at the typical corner on
this machine. They were measured while other simulations shared the machine, so
they are good to about 20%.

Why the clock sets the cost
---------------------------

The slice holds about 330 MOS devices of the kit's PSP model after the hierarchy is
expanded (2325 circuit equations), and one Newton iteration costs about 4 ms, almost
all of it in evaluating the devices. The run time is therefore the number of
iterations, and that is set by how the 20 MHz clock reaches the logic:

* A pulse clock sets four breakpoints a period, and ngspice restarts with small
  steps after each one. The clock alone then asks for about 25 timepoints a period,
  some 200,000 for the search.
* A sine clock through its source resistor sets no breakpoints, so the step limit
  of the transient decides the timepoints. The bridge sees each clock edge at the
  first timepoint after it, so a 10 ns limit bounds the error of each edge to a
  fifth of a count.
* XSPICE lowers the truncation tolerance trtol to 1 when digital devices are
  present. The slice sets it back to the default of 7 (``.option xtrtol=7``), since
  the step limit already bounds the edges.

Measured windows
----------------

.. list-table::
   :header-rows: 1

   * - Run
     - Window
     - Timepoints
     - Iterations
     - CPU (s)
   * - slice, 5 ns step limit, trtol 1
     - 0 to 20 us
     - 8,103
     - 27,091
     - 114
   * - slice, 5 ns step limit, trtol 7
     - 0 to 20 us
     - 6,099
     - 21,610
     - 93
   * - slice, 5 ns step limit, trtol 7
     - 0 to 60 us
     - 14,940
     - 50,566
     - 228
   * - slice, 10 ns step limit, trtol 7 (as committed)
     - 0 to 60 us
     - 9,115
     - 39,425
     - 169

The first 20 us hold the supply ramp and the first park, and the first conversion
starts at 38 us. Each window was run with ``tclsh benches/slice.tcl window T`` on the
netlists that ``signoff sim signoff/atrip.toml slice --corner typ`` had written.

Whole search
------------

``signoff sim signoff/atrip.toml slice --corner typ,slow,fast -j 3`` ran the whole
slice (470 us, with the search ending near 366 us) in three parallel runs while
other simulations shared the machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Iterations
     - CPU (s)
   * - typ
     - 75,261
     - 325,751
     - 1,441
   * - fast
     - 76,354
     - 337,875
     - 1,456

With the committed bench (440 us, one image conversion) the typical corner took
65,434 timepoints, 288,354 iterations and 1,296 s (benches/slice.tcl on the netlists
of the run above, with other runs beside it). That is 22 to 24 core-minutes a corner, over the 15 core-minutes that the plan allows the
whole search on transistors. At about 4.4 ms an iteration, 15 minutes holds some
200,000 iterations. The search needs 10 reference pairs over about 330 us, and the
step limit alone asks for 100 timepoints a microsecond, so the remaining levers are
fewer devices a timepoint (the nine level shifters hold 135 of the 330 devices) and
fewer iterations a timepoint (4.3 now). The plan's fallback, a coarse trim from the
model's search with only the three-bit trim_load search on transistors, is what the
slice now runs (below).

Slice at each corner
--------------------

``make corners`` ran the slice at the three corners with the drawn array, the held
rows and the new bias, side by side with the other block benches (460 us, the whole
search and one image conversion):

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Iterations
     - CPU (s)
   * - typ
     - 77,157
     - 329,993
     - 1,443
   * - slow
     - 76,493
     - 317,775
     - 2,563
   * - fast
     - 76,937
     - 332,284
     - 1,417

The first landing's slice took 65,434 timepoints and 288,354 iterations at typical
over 440 us. The run is now 20 us longer (the slow corner's signal conversion ended
at 439 us, where the result field already showed the CDS), and with RD back at VSS
before every ramp the search ends 14 us later (383 against 369 us at typical).
Together these lengthen the simulated time by about 8%, and the rest of the 18% more
timepoints has not been traced. The drawn array itself costs no more than the
schematic (see The drawn array, below). The slow corner took 8.1 ms an iteration
against 4.4 ms at typical and 4.3 ms at fast, with fewer iterations; the cause was
not traced.

The slow corner's extra cost was in factoring the matrix. Its run log gave 1,195 s
of factoring against 125 s at typical, with the same matrix and a tenth of a second
of reordering. A 40 us window at slow (``tclsh benches/slice.tcl window 40e-6`` on
the netlists of that run) took 213.1 s with ngspice's default Sparse 1.3 solver, 95.1 s
of it factoring, and 104.7 s with KLU (``.option klu``), 7.5 s of it factoring. Both
took 6,593 timepoints and 27,504 iterations. The slice now uses KLU. The other
benches keep Sparse 1.3, because KLU breaks .noise and their runs are short.

Fine search around the model's trim
-----------------------------------

The slice in CI now takes trim_in from the model's whole search at its own corner and
runs five reference pairs on transistors. ``make corners`` ran it to 330 us, with
KLU, side by side with the other benches (5 jobs), with the model's block runs before
it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Iterations
     - CPU (s)
     - Model's block runs, CPU (s)
   * - typ
     - 51,182
     - 222,551
     - 1,004
     - 108
   * - slow
     - 50,832
     - 212,473
     - 946
     - 132
   * - fast
     - 51,033
     - 223,957
     - 998
     - 111

That is 18 to 19 core-minutes a corner with the block runs, against 24 to 43 for
the whole search. Calibration ends near 207 us in place of 383 us, and the image
conversion's signal ramp ended at 238.9, 245.7 and 235.9 us (typ, slow, fast), so
the run now stops at 275 us. ``signoff sim signoff/atrip.toml slice --corner slow``
then took 45,332 timepoints, 189,373 iterations and 752 s, with 112 s of block
runs. That is 66 % of the first landing's 288,354 iterations a corner; the plan's
aim of under half is not met, and the item stays on the pending list. The whole search
on transistors at typical (``make fullcal``, doc/fullcal.rst, run beside make
corners) took 77,166 timepoints, 328,707 iterations and 1,404 s of CPU with KLU,
against 1,443 s with Sparse 1.3 in the earlier make corners; at typical the solver
was never the bulk of the cost (125 s of factoring).

With one HDR row
----------------

Each corner's slice now appends one bright HDR row at T_INT = 512 after its image
conversion, and the model's block runs gain the hold and hdr runs that the row's
comparison needs. The run stops at 340 us. ``make corners`` ran it with 6 jobs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Iterations
     - CPU (s)
     - Model's block runs, CPU (s)
   * - typ
     - 55,295
     - 235,849
     - 749
     - 101
   * - slow
     - 55,033
     - 230,889
     - 718
     - 140
   * - fast
     - 55,228
     - 242,499
     - 786
     - 102

Against the 275 us run without it (45,332 to 45,682 timepoints, 189,373 to 196,457
iterations in CI), the HDR row adds about 21 % of timepoints and 22 % of
iterations, and it is 80 to 84 % of the first landing's 288,354 iterations. The
hold and hdr block runs take 29 to 51 s of that corner's block-run time. The hdr
configuration (signoff/hdr.toml) runs the hdr deck twice (T_INT 2048 and 4096) and
the hold bench once a corner: 331 s of CPU at typ, 814 s at slow and 357 s at fast
for the deck, with 10,161 to 11,785 timepoints and 38,694 to 43,265 iterations a
run, and 10 to 16 s for the hold bench (doc/hdr.rst). The slow corner costs about
twice as much per iteration, as the slice did before KLU; the deck keeps Sparse 1.3.
The whole slice in HDR mode at typical (``make hdr_slice``, 560 us with the G
search and two rows) took 86,715 timepoints, 374,486 iterations and 1,000 s.

With the G measurement on transistors
-------------------------------------

The slice's HDR row now follows a G measurement on transistors (k_L, a scan of up
to eight held steps and the droop conversion, about 2,000 clocks) and sits at
42 nA, and the model's block runs gain the droop run. ``signoff sim
signoff/atrip.toml slice --corner typ``, with up to six other ngspice runs on the
machine, took 81,912 timepoints, 347,421 iterations and 1,377 s of CPU, and the
model's block runs 268 s: 48 % more timepoints and 47 % more iterations than the
run with one HDR row above, and 120 % of the first landing's 288,354 iterations.

The hdr deck now makes the G measurement on a reference pixel of its own after the
row of its 2048 run, with a fixed scan of twenty steps that holds the three corners'
N*, and sixteen columns. ``signoff sim signoff/hdr.toml hdr --corner C``, each
corner run on its own beside up to six other runs, took:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2048 run with G: timepoints, CPU (s)
     - 4096 run: timepoints, CPU (s)
   * - typ
     - 52,627; 1,893
     - 12,511; 436
   * - slow
     - 51,629; 1,808
     - 11,989; 407
   * - fast
     - 54,191; 1,957
     - 12,734; 433

About 36 ms a timepoint at every corner (KLU). The G measurement takes about
40,000 of the 2048 run's timepoints: the run's 52,000 less about 12,000 for a row,
as the 4096 run takes. That is up to 2,000 timepoints for each of the scan's twenty
steps of 88 clocks, each with two reset pulses and three selections of RD. The whole slice in HDR mode (``make
hdr_slice``, 3 jobs, with the G measurement, a dim and a bright row) took 90,628,
88,264 and 97,253 timepoints, 388,708, 374,057 and 422,863 iterations and 1,565,
1,498 and 1,667 s of CPU at typ, slow and fast.

In CI
-----

The run of ``.ci/run`` on a clean clone of 89b5b00 (the power-up deck on the
logic's 29 inputs, the flow on four threads, and the lanes of tests/run.tcl: 5 cores
for signoff/atrip.toml, 3 for signoff/hdr.toml followed by signoff/overflow.toml and
signoff/dac_array.toml), with an empty HOME and ../shared beside it, took 54 minutes
(3,242 s) on 8 cores and ended "350 passed, 0 failed". signoff/overflow.toml and
signoff/dac_array.toml ended SIGNOFF PASS, and signoff/atrip.toml and
signoff/hdr.toml SIGNOFF OPEN with all that failed on the pending list. Its
configurations' wall times, from tests/run.tcl:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Lane
     - Wall time (s)
   * - signoff/atrip.toml
     - 5 cores
     - 2,895
   * - signoff/hdr.toml
     - 3 cores
     - 2,536
   * - signoff/overflow.toml
     - 3 cores, after hdr
     - 187
   * - signoff/dac_array.toml
     - 3 cores, after overflow
     - 489

The hdr lane (3,212 s) set the run's length, and the aim of 30 minutes is missed
(signoff/pending, ci_time). In signoff/atrip.toml the slice's three corners started
27 s in and ended after 1,688 to 1,762 s, the flow started at 1,880 s, after every
bench with corners, and ended at 2,554 s (670 s of wall time on four threads), and
the five planted faults took 367 s. In signoff/hdr.toml the three corners of the hdr
deck ran side by side for 2,495 s of the spec check. The ngspice runs added up to
301.4 core-minutes (tests/cpu_report.tcl): the slice 1,406, 1,359 and 1,461 s of CPU
at typ, slow and fast (81,912, 77,884 and 85,055 timepoints), its model's block runs
224, 343 and 221 s, and the hdr deck 2,362, 2,396 and 2,448 s over its two runs
(65,138, 63,618 and 66,925 timepoints). Each bench's minutes are at least three
times its wall time there: the hdr deck's 120 against 41, the slice's 90 against
29, the flow's 90 against 11, and the default 30 for every other bench, whose runs
took at most about 3 minutes.

The run before it, of ``.ci/run`` on a clean clone of a73d73f (configurations in two
lanes, 5 cores for signoff/atrip.toml followed by signoff/overflow.toml and
signoff/dac_array.toml, 3 for signoff/hdr.toml) with an empty HOME, took 67 minutes
(4,030 s) on 8 cores and ended "349 passed, 1 failed": signoff/atrip.toml SIGNOFF
FAIL, because the power-up deck still gave the logic 21 inputs and the flow ran past
its 20-minute limit on one thread (doc/failures.rst). Its configurations' wall
times, from tests/run.tcl:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time (s)
   * - signoff/atrip.toml
     - 3,494
   * - signoff/overflow.toml
     - 128
   * - signoff/dac_array.toml
     - 375
   * - signoff/hdr.toml
     - 2,640

signoff started the slice's three corners 30 s into the run and they ended after
1,796 to 1,893 s; the trip bench's 240 runs ran beside them. The flow bench started
at 1,949 s, after every bench with corners, whatever its place in the file. The hdr
deck's three corners ran side by side for 2,591 s of the configuration's spec
check. Its ngspice runs added up to 315.2 core-minutes (tests/cpu_report.tcl, with
both runs of the hdr deck counted): the slice 1,525, 1,487 and 1,618 s of CPU at typ,
slow and fast with 81,912, 77,884 and 85,055 timepoints, its model's block runs 211,
329 and 213 s, and the hdr deck 2,407, 2,375 and 2,545 s with 65,138, 63,618 and
66,925 timepoints over its two runs.

The run of ``.ci/run`` on a clean clone of 43a0e90 (the slice with its HDR row, the
hdr configuration beside the other three), with an empty HOME and ../shared beside
it, took 25.5 minutes on 8 cores and ended "277 passed, 0 failed". signoff/atrip.toml,
signoff/overflow.toml and signoff/dac_array.toml ended SIGNOFF PASS and signoff/hdr.toml
SIGNOFF OPEN, with its two missed rows on the pending list. signoff/atrip.toml took
1,300 s for its rows and 208 s for its five planted faults, and signoff/hdr.toml 1,290 s
for its rows and 27 s for its fault. The ngspice runs added up to 203.4 core-minutes
(tests/cpu_report.tcl). The slice took these figures, with the model's block runs
before it on the same core while every core was busy:

.. list-table::
   :header-rows: 1

   * - Corner
     - Timepoints
     - Iterations
     - CPU (s)
     - Model's block runs, CPU (s)
   * - typ
     - 55,295
     - 235,849
     - 757
     - 287
   * - slow
     - 55,033
     - 230,889
     - 737
     - 348
   * - fast
     - 55,228
     - 242,499
     - 782
     - 290

The hdr deck took 459, 797 and 473 s at typ, slow and fast in that run, and the hold
bench 57 to 67 s.

The run before it, on a clean clone of 85f9094 (the slice without its HDR row), took
28 minutes and ended "201 passed, 0 failed", with 193.7 core-minutes of ngspice; its
slice took 45,332 to 45,682 timepoints, 189,373 to 196,457 iterations and 791 to
879 s over 275 us.

The earlier run of ``.ci/run`` on a clean clone of the commit that added the DNL bench's CPU
print (d8a0c5b), with the whole search on transistors, with an empty HOME, took 45.5 minutes on 8 cores and ended
"54 passed, 0 failed". The three sign-off configurations ran side by side. Its
ngspice runs added up to 220.2 core-minutes (tests/cpu_report.tcl), of which the
slice took 1,364 s (typ, 77,157 timepoints), 2,576 s (slow, 76,493) and 1,360 s
(fast, 76,937). The slow slice alone sets the run's length. signoff/dac_array.toml
(40 DNL samples, DRC, LVS, its fault) and signoff/overflow.toml (four corners)
finished within the first 15 minutes.

The first landing's CI run took about 47 minutes, with 129.6 core-minutes of
ngspice, when the configurations ran one after another.

The drawn array
---------------

Magic's extraction of the DAC array holds 930 devices, one for every unit, cascode,
switch and dummy, and 246 capacitances. With every unit as an instance of its own,
the slice would slow down by far: ``tclsh scripts/expand_units.tcl`` wrote such a
netlist from the old schematic (1,262 instances against 158), and a 20 us window
took 436 s of CPU against 93 s (4,208 against 4,245 timepoints, 17,498 against
17,622 iterations).

The array is drawn so that this cost goes away. Each unit is a single 2/20 device
whose drain and source are nets of its bit (D0 to D7, S0 to S7), and the cascodes
and switches stand beside the array, so every device of a bit shares all four nets
with the others of its kind. ``make pex`` merges such parallel devices into one
instance with m (scripts/merge_units.tcl), which leaves 28 instances, and keeps all
of Magic's capacitance, summed by net pair. signoff/atrip.toml gives this netlist
as the array's ``extracted`` view, so every bench that holds the array simulates it.
The DNL row of signoff/dac_array.toml simulates Magic's netlist as it is, with one
device and one mismatch draw per unit.

The window below runs from 0 to 62 us at typical and holds the supply ramp, the
park and the first reference conversion (40.0 to 51.3 us). The two netlists came
from ``signoff sim signoff/atrip.toml slice --corner typ --out build/cpu_drawn`` and
the same command with ``--schematic --out build/cpu_schematic``, and
``tclsh benches/slice.tcl window 62e-6`` ran on each with the SIGNOFF variables
that signoff sets for the bench. The two windows ran side by side, twice.

.. list-table::
   :header-rows: 1

   * - Array netlist
     - Timepoints
     - Iterations
     - CPU (s), two runs
   * - schematic (xschem/dac_array.sch)
     - 9,246
     - 40,042
     - 150.3, 159.6
   * - extracted layout, units merged by bit
     - 9,220
     - 39,811
     - 160.9, 166.1

The extracted array takes 1.00 times the timepoints, 0.99 times the iterations and
1.04 to 1.07 times the CPU of the schematic. Each iteration costs about 5% more,
which is the capacitances' share of the matrix.

Other benches
-------------

The powerup bench took 99 s a run with a sine clock and a 10 ns step limit, against
252 to 520 s with a pulse clock. A trip run takes about 9 s and a ramp run about
27 s for its two temperatures.

The overflow bench (four conversions, 170 us) took 76 to 80 s a corner at 5,804 to
6,375 timepoints, and ``signoff run signoff/overflow.toml`` 314 s of CPU over its
four corners. A step limit of 200 ns gave codes within 0.6 of those at 50 ns, with
28% fewer timepoints (first deck, ss, 3.6 V, -20 C).

The model's block runs
----------------------

The inl bench runs eight decks a corner before it fits the model (``make inl``, the
DAC array extracted and every other block as its schematic):

.. list-table::
   :header-rows: 1

   * - Deck
     - Timepoints
     - CPU (s), typ / slow / fast
   * - ramp, 84.5 us with a 50 ns step limit
     - 2,959 to 2,989
     - 19.5 / 23.9 / 17.5
   * - DAC, nine operating points
     - 0
     - 4.9 / 5.3 / 4.5
   * - trip, each of six
     - 1,428 to 2,108
     - 7.7 to 14.0

All of them take 89.2 s of CPU at typ, 104.6 s at slow and 82.0 s at fast. The model's whole search and 1024
image conversions then take under ten seconds in Icarus.
