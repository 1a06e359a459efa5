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
     - 255
     - 255
     - 255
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
     - 255
     - 255
     - 255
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
     - 1.582
     - 1.582
     - 1.582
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
     - 1.758
     - 1.758
     - 1.758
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
     - 0.03089
     - 0.03089
     - 0.03089
     - -
     - %
     - schematic
   * - ramp_slope
     - typ
     - temp=85
     - 1
     - 0.03266
     - 0.03266
     - 0.03266
     - -
     - %
     - schematic
   * - ramp_slope
     - slow
     - temp=-20
     - 1
     - 0.02993
     - 0.02993
     - 0.02993
     - -
     - %
     - schematic
   * - ramp_slope
     - slow
     - temp=85
     - 1
     - 0.04817
     - 0.04817
     - 0.04817
     - -
     - %
     - schematic
   * - ramp_slope
     - fast
     - temp=-20
     - 1
     - 0.02254
     - 0.02254
     - 0.02254
     - -
     - %
     - schematic
   * - ramp_slope
     - fast
     - temp=85
     - 1
     - 0.01756
     - 0.01756
     - 0.01756
     - -
     - %
     - schematic
   * - trip_offset
     - typ
     - vfd=2.3
     - 40
     - -26.26
     - 7.17
     - -7.721
     - 8.661
     - mV
     - schematic
   * - trip_offset
     - typ
     - vfd=1.7
     - 40
     - -30.16
     - 2.898
     - -11.81
     - 8.517
     - mV
     - schematic
   * - trip_offset
     - slow
     - vfd=2.3
     - 40
     - -31.62
     - 0.697
     - -13.56
     - 8.439
     - mV
     - schematic
   * - trip_offset
     - slow
     - vfd=1.7
     - 40
     - -31.47
     - 0.8083
     - -13.48
     - 8.332
     - mV
     - schematic
   * - trip_offset
     - fast
     - vfd=2.3
     - 40
     - -23.64
     - 10.8
     - -4.827
     - 8.832
     - mV
     - schematic
   * - trip_offset
     - fast
     - vfd=1.7
     - 40
     - -29.94
     - 4.072
     - -11.38
     - 8.668
     - mV
     - schematic
   * - buffer_pm
     - typ
     - vcm=1.35
     - 1
     - 80.72
     - 80.72
     - 80.72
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
     - 82.58
     - 82.58
     - 82.58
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
     - 77.8
     - 77.8
     - 77.8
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
     - 1.227
     - 1.227
     - 1.227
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
     - 1.029
     - 1.029
     - 1.029
     - -
     - LSB
     - schematic
   * - inl
     - slow
     - -
     - 1
     - 0.612
     - 0.612
     - 0.612
     - -
     - LSB
     - schematic
   * - inl
     - fast
     - -
     - 1
     - 1.485
     - 1.485
     - 1.485
     - -
     - LSB
     - schematic
   * - inl_stretch
     - typ
     - -
     - 1
     - 1.029
     - 1.029
     - 1.029
     - -
     - LSB
     - schematic
   * - inl_stretch
     - slow
     - -
     - 1
     - 0.612
     - 0.612
     - 0.612
     - -
     - LSB
     - schematic
   * - inl_stretch
     - fast
     - -
     - 1
     - 1.485
     - 1.485
     - 1.485
     - -
     - LSB
     - schematic
   * - power
     - typ
     - -
     - 1
     - 374.3
     - 374.3
     - 374.3
     - -
     - uW
     - schematic
   * - power
     - slow
     - -
     - 1
     - 299.7
     - 299.7
     - 299.7
     - -
     - uW
     - schematic
   * - power
     - fast
     - -
     - 1
     - 410.9
     - 410.9
     - 410.9
     - -
     - uW
     - schematic
   * - model_agree
     - typ
     - -
     - 1
     - 0.49
     - 0.49
     - 0.49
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
     - 0.939
     - 0.939
     - 0.939
     - -
     - %
     - schematic
   * - streak
     - typ
     - vfd=2.3
     - 1
     - 0.549
     - 0.549
     - 0.549
     - -
     - codes
     - schematic
   * - streak
     - typ
     - vfd=1.7
     - 1
     - 0.543
     - 0.543
     - 0.543
     - -
     - codes
     - schematic
   * - streak
     - slow
     - vfd=2.3
     - 1
     - 0.5798
     - 0.5798
     - 0.5798
     - -
     - codes
     - schematic
   * - streak
     - slow
     - vfd=1.7
     - 1
     - 0.5648
     - 0.5648
     - 0.5648
     - -
     - codes
     - schematic
   * - streak
     - fast
     - vfd=2.3
     - 1
     - 0.5094
     - 0.5094
     - 0.5094
     - -
     - codes
     - schematic
   * - streak
     - fast
     - vfd=1.7
     - 1
     - 0.502
     - 0.502
     - 0.502
     - -
     - codes
     - schematic
   * - hdr_slice
     - typ
     - -
     - 1
     - 1.848
     - 1.848
     - 1.848
     - -
     - %
     - schematic
   * - hdr_slice
     - slow
     - -
     - 1
     - 0.798
     - 0.798
     - 0.798
     - -
     - %
     - schematic
   * - hdr_slice
     - fast
     - -
     - 1
     - 0.815
     - 0.815
     - 0.815
     - -
     - %
     - schematic

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 255.02 codes (at least 253, at most 259) at typ; 3 values from 255.02 to 256.51
   row span_stretch, met on the schematic: 255.02 codes (at least 254, at most 258) at typ; 3 values from 255.02 to 256.51
   row cds_code, met on the schematic: 201 codes (at least 195, at most 205) at slow; 3 values from 200.11 to 201
   row ramp_fall, met on the schematic: 1.434719 V (at least 1.1) at slow temp=-20; 6 values from 1.4347 to 1.76
   row ramp_slope, met on the schematic: 0.04817057 % (at most 2) at slow temp=85; 6 values from 0.017556 to 0.048171
   row trip_offset, met on the schematic: -31.6177 mV (at least -60, at most 60) at slow vfd=2.3 sample 25; 240 values from -31.618 to 10.799
   row buffer_pm, met on the schematic: 77.8035 deg (at least 55) at fast vcm=1.35; 9 values from 77.803 to 82.928
   row startup, met on the schematic: 1.22734 us (at most 20) at slow vddd_lag_us=-5; 6 values from 0 to 1.2273
   row inl, met on the schematic: 1.485 LSB (at most 4) at fast; 3 values from 0.612 to 1.485
   row inl_stretch, met on the schematic: 1.485 LSB (at most 2) at fast; 3 values from 0.612 to 1.485
   row power, met on the schematic: 410.9 uW (at most 550) at fast; 3 values from 299.7 to 410.9
   row model_agree, met on the schematic: 0.939 % (at most 2) at fast; 3 values from 0.49 to 0.939
   row streak, met on the schematic: 0.5798 codes (at least -1, at most 1) at slow vfd=2.3; 6 values from 0.502 to 0.5798
   row hdr_slice, met on the schematic: 1.848 % (at most 3) at typ; 3 values from 0.798 to 1.848
