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
     - 256.02
     - 256.51
     - 255.85
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - span_stretch (stretch)
     - 254 to 258 codes
     - 256.02
     - 256.51
     - 255.85
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic (stretch)
   * - cds_code
     - 195 to 205 codes
     - 200.11
     - -
     - -
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - ramp_fall
     - >= 1.1 V
     - -
     - 1.4347 to 1.435 (2 runs)
     - -
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - ramp_slope
     - <= 2 %
     - -
     - 0.03041 to 0.04865 (2 runs)
     - -
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - trip_offset
     - -60 to 60 mV
     - -30.157 to 7.1698 (80 runs)
     - -31.618 to 0.80831 (80 runs)
     - -29.944 to 10.799 (80 runs)
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - buffer_pm
     - >= 55 deg
     - 80.694 to 81.169 (3 runs)
     - 82.558 to 82.927 (3 runs)
     - 77.782 to 78.159 (3 runs)
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - startup
     - <= 20 us
     - 0 to 1.18 (2 runs)
     - 0 to 1.2273 (2 runs)
     - 0 to 1.1693 (2 runs)
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - inl
     - <= 4 LSB
     - 1.029
     - 0.824
     - 1.485
     - -
     - model, fitted on the schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - inl_stretch (stretch)
     - <= 2 LSB
     - 1.029
     - 0.824
     - 1.485
     - -
     - model, fitted on the schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic (stretch)
   * - power
     - <= 550 uW
     - 374.3
     - -
     - -
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - model_agree
     - <= 2 %
     - 0.49
     - 0
     - 0.939
     - -
     - model against the schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - logic_bench
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - logic_checks
     - >= 1 count
     - 43323
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - logic_reset
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - logic_routed
     - <= 0 count
     - 0
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - logic_setup
     - >= 0 ns
     - 36.535
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - logic_hold
     - >= 0 ns
     - 0.044
     - -
     - -
     - -
     - RTL
     - signoff run signoff/atrip.toml (make test)
     - met
   * - streak
     - -1 to 1 codes
     - 0.543 to 0.549 (2 runs)
     - 0.5648 to 0.5798 (2 runs)
     - 0.502 to 0.5094 (2 runs)
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - hdr_slice
     - <= 3 %
     - 4.127
     - 0.585
     - 0.563
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - missed on the schematic
   * - hdr_slice_light
     - <= 5 %
     - 3.358
     - 1.93
     - 1.955
     - -
     - schematic
     - signoff run signoff/atrip.toml (make test)
     - met on the schematic
   * - parked_margin
     - >= 20 codes
     - 228.09
     - 151.55
     - 260.17
     - 68.828
     - schematic
     - signoff run signoff/overflow.toml (make test)
     - met on the schematic
   * - signal_margin
     - >= 20 codes
     - 98.209
     - 84.879
     - 106.71
     - 97.413
     - schematic
     - signoff run signoff/overflow.toml (make test)
     - met on the schematic
   * - dnl
     - <= 1.5 LSB
     - 0.048985 to 0.45864 (40 runs)
     - -
     - -
     - -
     - extracted layout
     - signoff run signoff/dac_array.toml (make test)
     - met
   * - held_ramp
     - <= 1 mV
     - 0.01
     - 0.011
     - 0.02
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - met on the schematic
   * - hdr_time_range
     - -5 to 5 %
     - 1.5459
     - 2.0375
     - 1.7198
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - met on the schematic
   * - hdr_linear_range
     - -5 to 5 %
     - -1.5441
     - -2.3832
     - -1.1609
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - met on the schematic
   * - hdr_knee_step
     - -1 to 1 %
     - 1.1521
     - 0.97234
     - 1.016
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - missed on the schematic
   * - hdr_crowd_release
     - -1 to 1 clocks
     - 1
     - 0
     - 0
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - met on the schematic
   * - hdr_g_trial
     - -1.5 to 1.5 codes
     - -1.3668
     - 2.7075
     - 2.8174
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - missed on the schematic
   * - hdr_dark_drift
     - -1 to 1 mV
     - -0.003
     - -0.007
     - 0.309
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - met on the schematic
   * - hdr_reset_level
     - -1 to 1 mV
     - -5.67
     - -3.7
     - -7.19
     - -
     - schematic
     - signoff run signoff/hdr.toml (make test)
     - missed on the schematic
