Figures at the crossings
========================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/crossings.toml trip ramp buffer_ac powerup streak overflow``.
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
     - ss_cold_high
     - vfd=2.3
     - 1
     - -3.643
     - -3.643
     - -3.643
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_cold_high
     - vfd=1.7
     - 1
     - -6.502
     - -6.502
     - -6.502
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_hot_low
     - vfd=2.3
     - 1
     - -8.087
     - -8.087
     - -8.087
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_hot_low
     - vfd=1.7
     - 1
     - -11.64
     - -11.64
     - -11.64
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_low_bcs
     - vfd=2.3
     - 1
     - -11.65
     - -11.65
     - -11.65
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_low_bcs
     - vfd=1.7
     - 1
     - -12.82
     - -12.82
     - -12.82
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_high_wcs
     - vfd=2.3
     - 1
     - -0.5021
     - -0.5021
     - -0.5021
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_high_wcs
     - vfd=1.7
     - 1
     - -5.375
     - -5.375
     - -5.375
     - -
     - mV
     - schematic
   * - ramp_fall
     - ss_cold_high
     - -
     - 1
     - 1.44
     - 1.44
     - 1.44
     - -
     - V
     - schematic
   * - ramp_fall
     - ff_hot_low
     - -
     - 1
     - 1.754
     - 1.754
     - 1.754
     - -
     - V
     - schematic
   * - ramp_fall
     - ss_low_bcs
     - -
     - 1
     - 1.749
     - 1.749
     - 1.749
     - -
     - V
     - schematic
   * - ramp_fall
     - ff_high_wcs
     - -
     - 1
     - 1.445
     - 1.445
     - 1.445
     - -
     - V
     - schematic
   * - ramp_slope
     - ss_cold_high
     - -
     - 1
     - 0.03609
     - 0.03609
     - 0.03609
     - -
     - %
     - schematic
   * - ramp_slope
     - ff_hot_low
     - -
     - 1
     - 0.01768
     - 0.01768
     - 0.01768
     - -
     - %
     - schematic
   * - ramp_slope
     - ss_low_bcs
     - -
     - 1
     - 0.02986
     - 0.02986
     - 0.02986
     - -
     - %
     - schematic
   * - ramp_slope
     - ff_high_wcs
     - -
     - 1
     - 0.02284
     - 0.02284
     - 0.02284
     - -
     - %
     - schematic
   * - buffer_pm
     - ss_cold_high
     - vcm=1.35
     - 1
     - 83.99
     - 83.99
     - 83.99
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_cold_high
     - vcm=1.9
     - 1
     - 84.37
     - 84.37
     - 84.37
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_cold_high
     - vcm=2.45
     - 1
     - 84.63
     - 84.63
     - 84.63
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_hot_low
     - vcm=1.35
     - 1
     - 76.91
     - 76.91
     - 76.91
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_hot_low
     - vcm=1.9
     - 1
     - 77.06
     - 77.06
     - 77.06
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_hot_low
     - vcm=2.45
     - 1
     - 76.64
     - 76.64
     - 76.64
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_low_bcs
     - vcm=1.35
     - 1
     - 77.06
     - 77.06
     - 77.06
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_low_bcs
     - vcm=1.9
     - 1
     - 77.3
     - 77.3
     - 77.3
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_low_bcs
     - vcm=2.45
     - 1
     - 77.04
     - 77.04
     - 77.04
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_high_wcs
     - vcm=1.35
     - 1
     - 82.94
     - 82.94
     - 82.94
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_high_wcs
     - vcm=1.9
     - 1
     - 83.25
     - 83.25
     - 83.25
     - -
     - deg
     - schematic
   * - buffer_pm
     - ff_high_wcs
     - vcm=2.45
     - 1
     - 83.44
     - 83.44
     - 83.44
     - -
     - deg
     - schematic
   * - startup
     - ss_cold_high
     - vddd_lag_us=-5
     - 1
     - 1.24
     - 1.24
     - 1.24
     - -
     - us
     - schematic
   * - startup
     - ss_cold_high
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - startup
     - ff_hot_low
     - vddd_lag_us=-5
     - 1
     - 1.12
     - 1.12
     - 1.12
     - -
     - us
     - schematic
   * - startup
     - ff_hot_low
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - startup
     - ss_low_bcs
     - vddd_lag_us=-5
     - 1
     - 1.138
     - 1.138
     - 1.138
     - -
     - us
     - schematic
   * - startup
     - ss_low_bcs
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - startup
     - ff_high_wcs
     - vddd_lag_us=-5
     - 1
     - 1.229
     - 1.229
     - 1.229
     - -
     - us
     - schematic
   * - startup
     - ff_high_wcs
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - streak
     - ss_cold_high
     - vfd=2.3
     - 1
     - 0.546
     - 0.546
     - 0.546
     - -
     - codes
     - schematic
   * - streak
     - ss_cold_high
     - vfd=1.7
     - 1
     - 0.5418
     - 0.5418
     - 0.5418
     - -
     - codes
     - schematic
   * - streak
     - ff_hot_low
     - vfd=2.3
     - 1
     - 0.5392
     - 0.5392
     - 0.5392
     - -
     - codes
     - schematic
   * - streak
     - ff_hot_low
     - vfd=1.7
     - 1
     - 0.5176
     - 0.5176
     - 0.5176
     - -
     - codes
     - schematic
   * - streak
     - ss_low_bcs
     - vfd=2.3
     - 1
     - 0.5396
     - 0.5396
     - 0.5396
     - -
     - codes
     - schematic
   * - streak
     - ss_low_bcs
     - vfd=1.7
     - 1
     - 0.5246
     - 0.5246
     - 0.5246
     - -
     - codes
     - schematic
   * - streak
     - ff_high_wcs
     - vfd=2.3
     - 1
     - 0.5096
     - 0.5096
     - 0.5096
     - -
     - codes
     - schematic
   * - streak
     - ff_high_wcs
     - vfd=1.7
     - 1
     - 0.5034
     - 0.5034
     - 0.5034
     - -
     - codes
     - schematic
   * - parked_margin
     - ss_cold_high
     - -
     - 1
     - 67.48
     - 67.48
     - 67.48
     - -
     - codes
     - schematic
   * - parked_margin
     - ff_hot_low
     - -
     - 1
     - 371
     - 371
     - 371
     - -
     - codes
     - schematic
   * - parked_margin
     - ss_low_bcs
     - -
     - 1
     - 284.3
     - 284.3
     - 284.3
     - -
     - codes
     - schematic
   * - parked_margin
     - ff_high_wcs
     - -
     - 1
     - 141.6
     - 141.6
     - 141.6
     - -
     - codes
     - schematic
   * - signal_margin
     - ss_cold_high
     - -
     - 1
     - 98.64
     - 98.64
     - 98.64
     - -
     - codes
     - schematic
   * - signal_margin
     - ff_hot_low
     - -
     - 1
     - 92.65
     - 92.65
     - 92.65
     - -
     - codes
     - schematic
   * - signal_margin
     - ss_low_bcs
     - -
     - 1
     - 85.51
     - 85.51
     - 85.51
     - -
     - codes
     - schematic
   * - signal_margin
     - ff_high_wcs
     - -
     - 1
     - 105.3
     - 105.3
     - 105.3
     - -
     - codes
     - schematic

Verdict lines of the run, failures included:

::

   row trip_offset, met on the schematic: -12.824 mV (at least -60, at most 60) at ss_low_bcs vfd=1.7; 8 values from -12.824 to -0.50213
   row ramp_fall, met on the schematic: 1.440387 V (at least 1.1) at ss_cold_high; 4 values from 1.4404 to 1.7544
   row ramp_slope, met on the schematic: 0.03608666 % (at most 2) at ss_cold_high; 4 values from 0.017676 to 0.036087
   row buffer_pm, met on the schematic: 76.6437 deg (at least 55) at ff_hot_low vcm=2.45; 12 values from 76.644 to 84.628
   row startup, met on the schematic: 1.24 us (at most 20) at ss_cold_high vddd_lag_us=-5; 8 values from 0 to 1.24
   row streak, met on the schematic: 0.546 codes (at least -1, at most 1) at ss_cold_high vfd=2.3; 8 values from 0.5034 to 0.546
   row parked_margin, met on the schematic: 67.48382 codes (at least 20) at ss_cold_high; 4 values from 67.484 to 370.97
   row signal_margin, met on the schematic: 85.50535 codes (at least 20) at ss_low_bcs; 4 values from 85.505 to 105.3
