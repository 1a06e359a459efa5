Ramp buffer offset against its input level
==========================================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/buffer_offset.toml buffer_offset``.
Every block of the bench (bias, ramp buffer, column and pixel) is simulated as its schematic.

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
   * - buffer_offset_least
     - typ
     - -
     - 1
     - 0.007053
     - 0.007053
     - 0.007053
     - -
     - mV
     - schematic
   * - buffer_offset_least
     - slow_cold
     - -
     - 1
     - 0.00171
     - 0.00171
     - 0.00171
     - -
     - mV
     - schematic
   * - buffer_offset_least
     - slow_hot
     - -
     - 1
     - 0.0004244
     - 0.0004244
     - 0.0004244
     - -
     - mV
     - schematic
   * - buffer_offset_greatest
     - typ
     - -
     - 1
     - 0.009489
     - 0.009489
     - 0.009489
     - -
     - mV
     - schematic
   * - buffer_offset_greatest
     - slow_cold
     - -
     - 1
     - 0.008875
     - 0.008875
     - 0.008875
     - -
     - mV
     - schematic
   * - buffer_offset_greatest
     - slow_hot
     - -
     - 1
     - 0.009901
     - 0.009901
     - 0.009901
     - -
     - mV
     - schematic
   * - buffer_offset_spread
     - typ
     - -
     - 1
     - 0.002436
     - 0.002436
     - 0.002436
     - -
     - mV
     - schematic
   * - buffer_offset_spread
     - slow_cold
     - -
     - 1
     - 0.007165
     - 0.007165
     - 0.007165
     - -
     - mV
     - schematic
   * - buffer_offset_spread
     - slow_hot
     - -
     - 1
     - 0.009476
     - 0.009476
     - 0.009476
     - -
     - mV
     - schematic
   * - buffer_offset_least_mc
     - typ
     - -
     - 20
     - -6.366
     - 11.73
     - 2.353
     - 4.867
     - mV
     - schematic
   * - buffer_offset_least_mc
     - slow_cold
     - -
     - 20
     - -6.255
     - 9.146
     - 1.377
     - 4.112
     - mV
     - schematic
   * - buffer_offset_least_mc
     - slow_hot
     - -
     - 20
     - -6.67
     - 9.683
     - 1.467
     - 4.355
     - mV
     - schematic
   * - buffer_offset_greatest_mc
     - typ
     - -
     - 20
     - -6.016
     - 11.93
     - 2.571
     - 4.827
     - mV
     - schematic
   * - buffer_offset_greatest_mc
     - slow_cold
     - -
     - 20
     - -5.885
     - 11.84
     - 2.774
     - 4.699
     - mV
     - schematic
   * - buffer_offset_greatest_mc
     - slow_hot
     - -
     - 20
     - -6.445
     - 12.1
     - 2.729
     - 4.884
     - mV
     - schematic
   * - buffer_offset_spread_mc
     - typ
     - -
     - 20
     - 0.009445
     - 0.6268
     - 0.2181
     - 0.167
     - mV
     - schematic
   * - buffer_offset_spread_mc
     - slow_cold
     - -
     - 20
     - 0.04429
     - 3.704
     - 1.397
     - 0.9269
     - mV
     - schematic
   * - buffer_offset_spread_mc
     - slow_hot
     - -
     - 20
     - 0.03685
     - 3.277
     - 1.262
     - 0.8231
     - mV
     - schematic
   * - buffer_offset_step_mc
     - typ
     - -
     - 20
     - 0.0008594
     - 0.03732
     - 0.01431
     - 0.01012
     - mV
     - schematic
   * - buffer_offset_step_mc
     - slow_cold
     - -
     - 20
     - 0.02061
     - 1.195
     - 0.4974
     - 0.3105
     - mV
     - schematic
   * - buffer_offset_step_mc
     - slow_hot
     - -
     - 20
     - 0.01363
     - 0.9562
     - 0.3848
     - 0.2435
     - mV
     - schematic
   * - buffer_offset_step_ramp_mc
     - typ
     - -
     - 20
     - 0.0004878
     - 0.02861
     - 0.0104
     - 0.007691
     - mV
     - schematic
   * - buffer_offset_step_ramp_mc
     - slow_cold
     - -
     - 20
     - 0.002407
     - 0.03082
     - 0.01418
     - 0.007501
     - mV
     - schematic
   * - buffer_offset_step_ramp_mc
     - slow_hot
     - -
     - 20
     - 0.002244
     - 0.07162
     - 0.0254
     - 0.01612
     - mV
     - schematic

Verdict lines of the run, failures included:

::

   row buffer_offset_least, measured on the schematic: 0.00705288 mV (no limit) at typ; 3 values from 0.00042445 to 0.0070529
   row buffer_offset_greatest, measured on the schematic: 0.00948932 mV (no limit) at typ; 3 values from 0.008875 to 0.0099008
   row buffer_offset_spread, measured on the schematic: 0.00243644 mV (no limit) at typ; 3 values from 0.0024364 to 0.0094764
   row buffer_offset_least_mc, measured on the schematic: -6.36635 mV (no limit) at typ sample 1; 60 values from -6.6695 to 11.728
   row buffer_offset_greatest_mc, measured on the schematic: -6.01636 mV (no limit) at typ sample 1; 60 values from -6.4445 to 12.103
   row buffer_offset_spread_mc, measured on the schematic: 0.349997 mV (no limit) at typ sample 1; 60 values from 0.0094454 to 3.7036
   row buffer_offset_step_mc, measured on the schematic: 0.0261227 mV (no limit) at typ sample 1; 60 values from 0.00085939 to 1.1946
   row buffer_offset_step_ramp_mc, measured on the schematic: 0.0176821 mV (no limit) at typ sample 1; 60 values from 0.0004878 to 0.071621

Offset at each level
--------------------

Written by scripts/offset_levels.tcl from the post logs in build/buffer_offset/first/spec/buffer_offset.
Offset is the buffer's output less its input, in mV, with nominal devices.

.. list-table::
   :header-rows: 1

   * - Input (V)
     - typ
     - slow_cold
     - slow_hot
   * - 1.10
     - 0.009489
     - 0.00171
     - 0.0004244
   * - 1.15
     - 0.009379
     - 0.004537
     - 0.003617
   * - 1.20
     - 0.00927
     - 0.006804
     - 0.006293
   * - 1.25
     - 0.009163
     - 0.008293
     - 0.008296
   * - 1.30
     - 0.009058
     - 0.008822
     - 0.009404
   * - 1.35
     - 0.008956
     - 0.008875
     - 0.009821
   * - 1.40
     - 0.008856
     - 0.008809
     - 0.009901
   * - 1.45
     - 0.008759
     - 0.008719
     - 0.009856
   * - 1.50
     - 0.008663
     - 0.008626
     - 0.009771
   * - 1.55
     - 0.008569
     - 0.008533
     - 0.009672
   * - 1.60
     - 0.008477
     - 0.008441
     - 0.00957
   * - 1.65
     - 0.008386
     - 0.008351
     - 0.009469
   * - 1.70
     - 0.008296
     - 0.008262
     - 0.009367
   * - 1.75
     - 0.008208
     - 0.008174
     - 0.009267
   * - 1.80
     - 0.008121
     - 0.008087
     - 0.009166
   * - 1.85
     - 0.008035
     - 0.008
     - 0.009066
   * - 1.90
     - 0.00795
     - 0.007915
     - 0.008967
   * - 1.95
     - 0.007866
     - 0.00783
     - 0.008867
   * - 2.00
     - 0.007783
     - 0.007745
     - 0.008767
   * - 2.05
     - 0.0077
     - 0.007661
     - 0.008666
   * - 2.10
     - 0.007618
     - 0.007576
     - 0.008563
   * - 2.15
     - 0.007537
     - 0.007491
     - 0.008457
   * - 2.20
     - 0.007456
     - 0.007404
     - 0.008347
   * - 2.25
     - 0.007375
     - 0.007316
     - 0.008231
   * - 2.30
     - 0.007294
     - 0.007224
     - 0.008104
   * - 2.35
     - 0.007214
     - 0.007126
     - 0.007958
   * - 2.40
     - 0.007134
     - 0.007016
     - 0.007778
   * - 2.45
     - 0.007053
     - 0.006869
     - 0.007527

ngspice took 381.1 s of CPU over 63 runs (nominal and mismatch).
