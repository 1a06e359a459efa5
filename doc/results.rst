.. Written by scripts/datasheet_table.tcl from spec/values.csv and spec/table.md of the
   record folders named in the Run column. Regenerate it with make results.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - fast
     - slow_3v6_cold
     - View
     - Run
     - Status
   * - span
     - 253 to 259 codes
     - 255.02
     - 256.51
     - 255.85
     - -
     - schematic
     - make corners
     - met on the schematic
   * - span_stretch (stretch)
     - 254 to 258 codes
     - 255.02
     - 256.51
     - 255.85
     - -
     - schematic
     - make corners
     - met on the schematic (stretch)
   * - cds_code
     - 195 to 205 codes
     - 200.11
     - 201
     - 200.78
     - -
     - schematic
     - make corners
     - met on the schematic
   * - ramp_fall
     - >= 1.1 V
     - 1.5816 to 1.5823 (2 runs)
     - 1.4347 to 1.435 (2 runs)
     - 1.7582 to 1.76 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - ramp_slope
     - <= 2 %
     - 0.030894 to 0.032657 (2 runs)
     - 0.02993 to 0.048171 (2 runs)
     - 0.017556 to 0.02254 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - trip_offset
     - -60 to 60 mV
     - -30.157 to 7.1698 (80 runs)
     - -31.618 to 0.80831 (80 runs)
     - -29.944 to 10.799 (80 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - buffer_pm
     - >= 55 deg
     - 80.719 to 81.169 (3 runs)
     - 82.58 to 82.928 (3 runs)
     - 77.803 to 78.159 (3 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - startup
     - <= 20 us
     - 0 to 1.18 (2 runs)
     - 0 to 1.2273 (2 runs)
     - 0 to 1.1693 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - inl
     - <= 4 LSB
     - 1.029
     - 0.612
     - 1.485
     - -
     - model, fitted on the schematic
     - make corners
     - met on the schematic
   * - inl_stretch (stretch)
     - <= 2 LSB
     - 1.029
     - 0.612
     - 1.485
     - -
     - model, fitted on the schematic
     - make corners
     - met on the schematic (stretch)
   * - power
     - <= 550 uW
     - 374.3
     - 299.7
     - 410.9
     - -
     - schematic
     - make corners
     - met on the schematic
   * - model_agree
     - <= 2 %
     - 0.49
     - 0.508
     - 0.939
     - -
     - model against the schematic
     - make corners
     - met on the schematic
   * - logic_bench
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - signoff sim signoff/atrip.toml logic
     - met
   * - logic_checks
     - >= 1 count
     - 12051
     - -
     - -
     - -
     - RTL
     - signoff sim signoff/atrip.toml logic
     - met
   * - logic_reset
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - signoff sim signoff/atrip.toml logic
     - met
   * - logic_routed
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - make flow
     - met
   * - logic_setup
     - >= 0 ns
     - 36.347
     - -
     - -
     - -
     - RTL
     - make flow
     - met
   * - logic_hold
     - >= 0 ns
     - 0.063
     - -
     - -
     - -
     - RTL
     - make flow
     - met
   * - streak
     - -1 to 1 codes
     - 0.543 to 0.549 (2 runs)
     - 0.5648 to 0.5798 (2 runs)
     - 0.502 to 0.5094 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - hdr_slice
     - <= 3 %
     - 1.848
     - 0.798
     - 0.815
     - -
     - schematic
     - make corners
     - met on the schematic
   * - parked_margin
     - >= 20 codes
     - 228.09
     - 151.55
     - 260.17
     - 68.828
     - schematic
     - signoff run signoff/overflow.toml
     - met on the schematic
   * - signal_margin
     - >= 20 codes
     - 98.209
     - 84.879
     - 106.71
     - 97.413
     - schematic
     - signoff run signoff/overflow.toml
     - met on the schematic
   * - dnl
     - <= 1.5 LSB
     - 0.048985 to 0.45864 (40 runs)
     - -
     - -
     - -
     - extracted layout
     - signoff run signoff/dac_array.toml
     - met
   * - held_ramp
     - <= 1 mV
     - 0.01
     - 0.011
     - 0.02
     - -
     - schematic
     - signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast
     - met on the schematic
   * - hdr_time_range
     - -5 to 5 %
     - -1.3538
     - 1.5565
     - -1.3957
     - -
     - schematic
     - signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast
     - met on the schematic
   * - hdr_linear_range
     - -5 to 5 %
     - -0.91756
     - 10.608
     - -1.4358
     - -
     - schematic
     - signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast
     - missed on the schematic
   * - hdr_knee_step
     - -1 to 1 %
     - 0.56886
     - 0.95596
     - 1.174
     - -
     - schematic
     - signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast
     - missed on the schematic
   * - hdr_crowd_release
     - -1 to 1 clocks
     - 0
     - 0
     - 0
     - -
     - schematic
     - signoff sim signoff/hdr.toml hdr hdr_hold --corner typ,slow,fast
     - met on the schematic
