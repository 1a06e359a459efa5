Figures at the three corners
============================

Written by scripts/corner_table.tcl from the runs of
``signoff sim signoff/atrip.toml slice inl ramp buffer_ac powerup streak trip --corner typ,slow,fast``.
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
   * - span
     - typ
     - -
     - 1
     - 256
     - 256
     - 256
     - -
     - codes
     - schematic
   * - span
     - slow
     - -
     - 1
     - 256.5
     - 256.5
     - 256.5
     - -
     - codes
     - schematic
   * - span
     - fast
     - -
     - 1
     - 255.8
     - 255.8
     - 255.8
     - -
     - codes
     - schematic
   * - span_stretch
     - typ
     - -
     - 1
     - 256
     - 256
     - 256
     - -
     - codes
     - schematic
   * - span_stretch
     - slow
     - -
     - 1
     - 256.5
     - 256.5
     - 256.5
     - -
     - codes
     - schematic
   * - span_stretch
     - fast
     - -
     - 1
     - 255.8
     - 255.8
     - 255.8
     - -
     - codes
     - schematic
   * - cds_code
     - typ
     - -
     - 1
     - 200.1
     - 200.1
     - 200.1
     - -
     - codes
     - schematic
   * - cds_code
     - slow
     - -
     - 1
     - 201
     - 201
     - 201
     - -
     - codes
     - schematic
   * - cds_code
     - fast
     - -
     - 1
     - 200.8
     - 200.8
     - 200.8
     - -
     - codes
     - schematic
   * - ramp_fall
     - typ
     - temp=-20
     - 1
     - 1.582
     - 1.582
     - 1.582
     - -
     - V
     - schematic
   * - ramp_fall
     - typ
     - temp=85
     - 1
     - 1.583
     - 1.583
     - 1.583
     - -
     - V
     - schematic
   * - ramp_fall
     - slow
     - temp=-20
     - 1
     - 1.435
     - 1.435
     - 1.435
     - -
     - V
     - schematic
   * - ramp_fall
     - slow
     - temp=85
     - 1
     - 1.435
     - 1.435
     - 1.435
     - -
     - V
     - schematic
   * - ramp_fall
     - fast
     - temp=-20
     - 1
     - 1.759
     - 1.759
     - 1.759
     - -
     - V
     - schematic
   * - ramp_fall
     - fast
     - temp=85
     - 1
     - 1.76
     - 1.76
     - 1.76
     - -
     - V
     - schematic
   * - ramp_slope
     - typ
     - temp=-20
     - 1
     - 0.02953
     - 0.02953
     - 0.02953
     - -
     - %
     - schematic
   * - ramp_slope
     - typ
     - temp=85
     - 1
     - 0.03214
     - 0.03214
     - 0.03214
     - -
     - %
     - schematic
   * - ramp_slope
     - slow
     - temp=-20
     - 1
     - 0.02903
     - 0.02903
     - 0.02903
     - -
     - %
     - schematic
   * - ramp_slope
     - slow
     - temp=85
     - 1
     - 0.04837
     - 0.04837
     - 0.04837
     - -
     - %
     - schematic
   * - ramp_slope
     - fast
     - temp=-20
     - 1
     - 0.0272
     - 0.0272
     - 0.0272
     - -
     - %
     - schematic
   * - ramp_slope
     - fast
     - temp=85
     - 1
     - 0.02145
     - 0.02145
     - 0.02145
     - -
     - %
     - schematic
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
   * - buffer_pm
     - typ
     - vcm=1.35
     - 1
     - 80.71
     - 80.71
     - 80.71
     - -
     - deg
     - schematic
   * - buffer_pm
     - typ
     - vcm=1.9
     - 1
     - 80.99
     - 80.99
     - 80.99
     - -
     - deg
     - schematic
   * - buffer_pm
     - typ
     - vcm=2.45
     - 1
     - 81.17
     - 81.17
     - 81.17
     - -
     - deg
     - schematic
   * - buffer_pm
     - slow
     - vcm=1.35
     - 1
     - 82.57
     - 82.57
     - 82.57
     - -
     - deg
     - schematic
   * - buffer_pm
     - slow
     - vcm=1.9
     - 1
     - 82.93
     - 82.93
     - 82.93
     - -
     - deg
     - schematic
   * - buffer_pm
     - slow
     - vcm=2.45
     - 1
     - 82.67
     - 82.67
     - 82.67
     - -
     - deg
     - schematic
   * - buffer_pm
     - fast
     - vcm=1.35
     - 1
     - 77.79
     - 77.79
     - 77.79
     - -
     - deg
     - schematic
   * - buffer_pm
     - fast
     - vcm=1.9
     - 1
     - 78.01
     - 78.01
     - 78.01
     - -
     - deg
     - schematic
   * - buffer_pm
     - fast
     - vcm=2.45
     - 1
     - 78.16
     - 78.16
     - 78.16
     - -
     - deg
     - schematic
   * - startup
     - typ
     - vddd_lag_us=-5
     - 1
     - 1.18
     - 1.18
     - 1.18
     - -
     - us
     - schematic
   * - startup
     - typ
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - startup
     - slow
     - vddd_lag_us=-5
     - 1
     - 1.178
     - 1.178
     - 1.178
     - -
     - us
     - schematic
   * - startup
     - slow
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - startup
     - fast
     - vddd_lag_us=-5
     - 1
     - 1.169
     - 1.169
     - 1.169
     - -
     - us
     - schematic
   * - startup
     - fast
     - vddd_lag_us=5
     - 1
     - 0
     - 0
     - 0
     - -
     - us
     - schematic
   * - inl
     - typ
     - -
     - 1
     - 0.854
     - 0.854
     - 0.854
     - -
     - LSB
     - schematic
   * - inl
     - slow
     - -
     - 1
     - 0
     - 0
     - 0
     - -
     - LSB
     - schematic
   * - inl
     - fast
     - -
     - 1
     - 1.721
     - 1.721
     - 1.721
     - -
     - LSB
     - schematic
   * - inl_stretch
     - typ
     - -
     - 1
     - 0.854
     - 0.854
     - 0.854
     - -
     - LSB
     - schematic
   * - inl_stretch
     - slow
     - -
     - 1
     - 0
     - 0
     - 0
     - -
     - LSB
     - schematic
   * - inl_stretch
     - fast
     - -
     - 1
     - 1.721
     - 1.721
     - 1.721
     - -
     - LSB
     - schematic
   * - power
     - typ
     - -
     - 1
     - 374
     - 374
     - 374
     - -
     - uW
     - schematic
   * - power
     - slow
     - -
     - 1
     - 299.5
     - 299.5
     - 299.5
     - -
     - uW
     - schematic
   * - power
     - fast
     - -
     - 1
     - 410.5
     - 410.5
     - 410.5
     - -
     - uW
     - schematic
   * - model_agree
     - typ
     - -
     - 1
     - 0
     - 0
     - 0
     - -
     - %
     - schematic
   * - model_agree
     - slow
     - -
     - 1
     - 0.508
     - 0.508
     - 0.508
     - -
     - %
     - schematic
   * - model_agree
     - fast
     - -
     - 1
     - 0.469
     - 0.469
     - 0.469
     - -
     - %
     - schematic
   * - streak
     - typ
     - vfd=2.3
     - 1
     - 0.5388
     - 0.5388
     - 0.5388
     - -
     - codes
     - schematic
   * - streak
     - typ
     - vfd=1.7
     - 1
     - 0.5356
     - 0.5356
     - 0.5356
     - -
     - codes
     - schematic
   * - streak
     - slow
     - vfd=2.3
     - 1
     - 0.5752
     - 0.5752
     - 0.5752
     - -
     - codes
     - schematic
   * - streak
     - slow
     - vfd=1.7
     - 1
     - 0.5588
     - 0.5588
     - 0.5588
     - -
     - codes
     - schematic
   * - streak
     - fast
     - vfd=2.3
     - 1
     - 0.501
     - 0.501
     - 0.501
     - -
     - codes
     - schematic
   * - streak
     - fast
     - vfd=1.7
     - 1
     - 0.4942
     - 0.4942
     - 0.4942
     - -
     - codes
     - schematic

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 256.51 codes (at least 253, at most 259) at slow; 3 values from 255.85 to 256.51
   row span_stretch, met on the schematic: 256.51 codes (at least 254, at most 258) at slow; 3 values from 255.85 to 256.51
   row cds_code, met on the schematic: 201 codes (at least 195, at most 205) at slow; 3 values from 200.12 to 201
   row ramp_fall, met on the schematic: 1.435019 V (at least 1.1) at slow temp=-20; 6 values from 1.435 to 1.7605
   row ramp_slope, met on the schematic: 0.04837386 % (at most 2) at slow temp=85; 6 values from 0.021451 to 0.048374
   row trip_offset, met on the schematic: -31.4943 mV (at least -60, at most 60) at slow vfd=2.3 sample 25; 240 values from -31.494 to 11.559
   row buffer_pm, met on the schematic: 77.7944 deg (at least 55) at fast vcm=1.35; 9 values from 77.794 to 82.925
   row startup, met on the schematic: 1.18 us (at most 20) at typ vddd_lag_us=-5; 6 values from 0 to 1.18
   row inl, met on the schematic: 1.721 LSB (at most 4) at fast; 3 values from 0 to 1.721
   row inl_stretch, met on the schematic: 1.721 LSB (at most 2) at fast; 3 values from 0 to 1.721
   row power, met on the schematic: 410.5 uW (at most 550) at fast; 3 values from 299.5 to 410.5
   row model_agree, met on the schematic: 0.508 % (at most 2) at slow; 3 values from 0 to 0.508
   row streak, met on the schematic: 0.5752 codes (at least -1, at most 1) at slow vfd=2.3; 6 values from 0.4942 to 0.5752
