Figures at the crossings
========================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/crossings.toml trip ramp buffer_ac powerup streak overflow slice``.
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
     - -4.807
     - -4.807
     - -4.807
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_cold_high
     - vfd=1.7
     - 1
     - -7.684
     - -7.684
     - -7.684
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_hot_low
     - vfd=2.3
     - 1
     - -8.166
     - -8.166
     - -8.166
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_hot_low
     - vfd=1.7
     - 1
     - -11.71
     - -11.71
     - -11.71
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_low_bcs
     - vfd=2.3
     - 1
     - -11.79
     - -11.79
     - -11.79
     - -
     - mV
     - schematic
   * - trip_offset
     - ss_low_bcs
     - vfd=1.7
     - 1
     - -12.98
     - -12.98
     - -12.98
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_high_wcs
     - vfd=2.3
     - 1
     - -1.253
     - -1.253
     - -1.253
     - -
     - mV
     - schematic
   * - trip_offset
     - ff_high_wcs
     - vfd=1.7
     - 1
     - -6.135
     - -6.135
     - -6.135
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
     - 1.748
     - 1.748
     - 1.748
     - -
     - V
     - schematic
   * - ramp_fall
     - ff_high_wcs
     - -
     - 1
     - 1.444
     - 1.444
     - 1.444
     - -
     - V
     - schematic
   * - ramp_slope
     - ss_cold_high
     - -
     - 1
     - 0.03579
     - 0.03579
     - 0.03579
     - -
     - %
     - schematic
   * - ramp_slope
     - ff_hot_low
     - -
     - 1
     - 0.02102
     - 0.02102
     - 0.02102
     - -
     - %
     - schematic
   * - ramp_slope
     - ss_low_bcs
     - -
     - 1
     - 0.03108
     - 0.03108
     - 0.03108
     - -
     - %
     - schematic
   * - ramp_slope
     - ff_high_wcs
     - -
     - 1
     - 0.02004
     - 0.02004
     - 0.02004
     - -
     - %
     - schematic
   * - buffer_pm
     - ss_cold_high
     - vcm=1.35
     - 1
     - 84
     - 84
     - 84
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
     - 76.92
     - 76.92
     - 76.92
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
     - 76.65
     - 76.65
     - 76.65
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_low_bcs
     - vcm=1.35
     - 1
     - 77.07
     - 77.07
     - 77.07
     - -
     - deg
     - schematic
   * - buffer_pm
     - ss_low_bcs
     - vcm=1.9
     - 1
     - 77.31
     - 77.31
     - 77.31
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
     - 82.95
     - 82.95
     - 82.95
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
     - 83.45
     - 83.45
     - 83.45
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
     - 1.119
     - 1.119
     - 1.119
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
     - 1.128
     - 1.128
     - 1.128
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
     - 0.5594
     - 0.5594
     - 0.5594
     - -
     - codes
     - schematic
   * - streak
     - ss_cold_high
     - vfd=1.7
     - 1
     - 0.5552
     - 0.5552
     - 0.5552
     - -
     - codes
     - schematic
   * - streak
     - ff_hot_low
     - vfd=2.3
     - 1
     - 0.5446
     - 0.5446
     - 0.5446
     - -
     - codes
     - schematic
   * - streak
     - ff_hot_low
     - vfd=1.7
     - 1
     - 0.5246
     - 0.5246
     - 0.5246
     - -
     - codes
     - schematic
   * - streak
     - ss_low_bcs
     - vfd=2.3
     - 1
     - 0.5434
     - 0.5434
     - 0.5434
     - -
     - codes
     - schematic
   * - streak
     - ss_low_bcs
     - vfd=1.7
     - 1
     - 0.5318
     - 0.5318
     - 0.5318
     - -
     - codes
     - schematic
   * - streak
     - ff_high_wcs
     - vfd=2.3
     - 1
     - 0.5218
     - 0.5218
     - 0.5218
     - -
     - codes
     - schematic
   * - streak
     - ff_high_wcs
     - vfd=1.7
     - 1
     - 0.5138
     - 0.5138
     - 0.5138
     - -
     - codes
     - schematic
   * - parked_margin
     - ss_cold_high
     - -
     - 1
     - 68.83
     - 68.83
     - 68.83
     - -
     - codes
     - schematic
   * - parked_margin
     - ff_hot_low
     - -
     - 1
     - 370.5
     - 370.5
     - 370.5
     - -
     - codes
     - schematic
   * - parked_margin
     - ss_low_bcs
     - -
     - 1
     - 284.4
     - 284.4
     - 284.4
     - -
     - codes
     - schematic
   * - parked_margin
     - ff_high_wcs
     - -
     - 1
     - 141.5
     - 141.5
     - 141.5
     - -
     - codes
     - schematic
   * - signal_margin
     - ss_cold_high
     - -
     - 1
     - 97.41
     - 97.41
     - 97.41
     - -
     - codes
     - schematic
   * - signal_margin
     - ff_hot_low
     - -
     - 1
     - 92.62
     - 92.62
     - 92.62
     - -
     - codes
     - schematic
   * - signal_margin
     - ss_low_bcs
     - -
     - 1
     - 85.4
     - 85.4
     - 85.4
     - -
     - codes
     - schematic
   * - signal_margin
     - ff_high_wcs
     - -
     - 1
     - 104.4
     - 104.4
     - 104.4
     - -
     - codes
     - schematic
   * - span
     - ss_cold_high
     - -
     - 1
     - 255.4
     - 255.4
     - 255.4
     - -
     - codes
     - schematic
   * - span
     - ff_hot_low
     - -
     - 1
     - 256.9
     - 256.9
     - 256.9
     - -
     - codes
     - schematic
   * - span
     - ss_low_bcs
     - -
     - 1
     - 256.6
     - 256.6
     - 256.6
     - -
     - codes
     - schematic
   * - span
     - ff_high_wcs
     - -
     - 1
     - 255.9
     - 255.9
     - 255.9
     - -
     - codes
     - schematic
   * - cds_code
     - ss_cold_high
     - -
     - 1
     - 200.6
     - 200.6
     - 200.6
     - -
     - codes
     - schematic
   * - cds_code
     - ff_hot_low
     - -
     - 1
     - 201.9
     - 201.9
     - 201.9
     - -
     - codes
     - schematic
   * - cds_code
     - ss_low_bcs
     - -
     - 1
     - 200.8
     - 200.8
     - 200.8
     - -
     - codes
     - schematic
   * - cds_code
     - ff_high_wcs
     - -
     - 1
     - 200.9
     - 200.9
     - 200.9
     - -
     - codes
     - schematic
   * - model_agree
     - ss_cold_high
     - -
     - 1
     - 1.015
     - 1.015
     - 1.015
     - -
     - %
     - schematic
   * - model_agree
     - ff_hot_low
     - -
     - 1
     - 0.467
     - 0.467
     - 0.467
     - -
     - %
     - schematic
   * - model_agree
     - ss_low_bcs
     - -
     - 1
     - 0.935
     - 0.935
     - 0.935
     - -
     - %
     - schematic
   * - model_agree
     - ff_high_wcs
     - -
     - 1
     - 0.51
     - 0.51
     - 0.51
     - -
     - %
     - schematic
   * - hdr_slice
     - ss_cold_high
     - -
     - 1
     - 0.99
     - 0.99
     - 0.99
     - -
     - %
     - schematic
   * - hdr_slice
     - ff_hot_low
     - -
     - 1
     - 1.274
     - 1.274
     - 1.274
     - -
     - %
     - schematic
   * - hdr_slice
     - ss_low_bcs
     - -
     - 1
     - 0.848
     - 0.848
     - 0.848
     - -
     - %
     - schematic
   * - hdr_slice
     - ff_high_wcs
     - -
     - 1
     - 1.757
     - 1.757
     - 1.757
     - -
     - %
     - schematic

Verdict lines of the run, failures included:

::

   row trip_offset, met on the schematic: -12.9809 mV (at least -60, at most 60) at ss_low_bcs vfd=1.7; 8 values from -12.981 to -1.2532
   row ramp_fall, met on the schematic: 1.440078 V (at least 1.1) at ss_cold_high; 4 values from 1.4401 to 1.7539
   row ramp_slope, met on the schematic: 0.03578815 % (at most 2) at ss_cold_high; 4 values from 0.020036 to 0.035788
   row buffer_pm, met on the schematic: 76.6463 deg (at least 55) at ff_hot_low vcm=2.45; 12 values from 76.646 to 84.63
   row startup, met on the schematic: 1.24 us (at most 20) at ss_cold_high vddd_lag_us=-5; 8 values from 0 to 1.24
   row streak, met on the schematic: 0.5594 codes (at least -1, at most 1) at ss_cold_high vfd=2.3; 8 values from 0.5138 to 0.5594
   row parked_margin, met on the schematic: 68.82799 codes (at least 20) at ss_cold_high; 4 values from 68.828 to 370.54
   row signal_margin, met on the schematic: 85.39744 codes (at least 20) at ss_low_bcs; 4 values from 85.397 to 104.39
   row span, met on the schematic: 256.95 codes (at least 253, at most 259) at ff_hot_low; 4 values from 255.37 to 256.95
   row cds_code, met on the schematic: 201.91 codes (at least 195, at most 205) at ff_hot_low; 4 values from 200.63 to 201.91
   row model_agree, met on the schematic: 1.015 % (at most 2) at ss_cold_high; 4 values from 0.467 to 1.015
   row hdr_slice, met on the schematic: 1.757 % (at most 3) at ff_high_wcs; 4 values from 0.848 to 1.757
