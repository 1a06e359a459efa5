Trip offset over mismatch
=========================

Written by scripts/corner_table.tcl from the runs of
``signoff sim signoff/atrip.toml trip --corner typ,slow,fast --samples 40``.
The DAC array is simulated as its extracted layout (make pex) and every other
block as its schematic, which signoff reports as a schematic run.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Condition
     - Runs
     - Least
     - Greatest
     - Mean
     - Sigma
     - Unit
     - Netlist
   * - trip_offset
     - typ
     - vfd=2.3
     - 40
     - -25.76
     - 7.771
     - -7.135
     - 8.65
     - mV
     - schematic
   * - trip_offset
     - typ
     - vfd=1.7
     - 40
     - -29.62
     - 3.507
     - -11.2
     - 8.503
     - mV
     - schematic
   * - trip_offset
     - slow
     - vfd=2.3
     - 40
     - -31.49
     - 0.8157
     - -13.42
     - 8.435
     - mV
     - schematic
   * - trip_offset
     - slow
     - vfd=1.7
     - 40
     - -31.33
     - 0.9337
     - -13.33
     - 8.328
     - mV
     - schematic
   * - trip_offset
     - fast
     - vfd=2.3
     - 40
     - -22.97
     - 11.56
     - -4.075
     - 8.819
     - mV
     - schematic
   * - trip_offset
     - fast
     - vfd=1.7
     - 40
     - -29.27
     - 4.838
     - -10.62
     - 8.654
     - mV
     - schematic

Verdict lines of the run, failures included:

::

   row trip_offset, met on the schematic: -31.4943 mV (at least -60, at most 60) at slow vfd=2.3 sample 25; 240 values from -31.494 to 11.559
