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
     - make corners
     - met on the schematic
   * - span_stretch (stretch)
     - 254 to 258 codes
     - 256.02
     - 256.51
     - 255.85
     - -
     - schematic
     - make corners
     - met on the schematic (stretch)
   * - cds_code
     - 195 to 205 codes
     - 200.12
     - 201
     - 200.78
     - -
     - schematic
     - make corners
     - met on the schematic
   * - ramp_fall
     - >= 1.1 V
     - 1.582 to 1.5827 (2 runs)
     - 1.435 to 1.4353 (2 runs)
     - 1.7587 to 1.7605 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - ramp_slope
     - <= 2 %
     - 0.029526 to 0.032136 (2 runs)
     - 0.029026 to 0.048374 (2 runs)
     - 0.021451 to 0.027198 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - trip_offset
     - -60 to 60 mV
     - -29.621 to 7.7709 (80 runs)
     - -31.494 to 0.93366 (80 runs)
     - -29.268 to 11.559 (80 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - buffer_pm
     - >= 55 deg
     - 80.709 to 81.167 (3 runs)
     - 82.567 to 82.925 (3 runs)
     - 77.794 to 78.156 (3 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - startup
     - <= 20 us
     - 0 to 1.18 (2 runs)
     - 0 to 1.1778 (2 runs)
     - 0 to 1.1693 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - inl
     - <= 4 LSB
     - 0.854
     - 0
     - 1.721
     - -
     - model, fitted on the schematic
     - make corners
     - met on the schematic
   * - inl_stretch (stretch)
     - <= 2 LSB
     - 0.854
     - 0
     - 1.721
     - -
     - model, fitted on the schematic
     - make corners
     - met on the schematic (stretch)
   * - power
     - <= 550 uW
     - 374
     - 299.5
     - 410.5
     - -
     - schematic
     - make corners
     - met on the schematic
   * - model_agree
     - <= 2 %
     - 0
     - 0.508
     - 0.469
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
     - 6667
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
     - 37.057
     - -
     - -
     - -
     - RTL
     - make flow
     - met
   * - logic_hold
     - >= 0 ns
     - 0.097
     - -
     - -
     - -
     - RTL
     - make flow
     - met
   * - streak
     - -1 to 1 codes
     - 0.5356 to 0.5388 (2 runs)
     - 0.5588 to 0.5752 (2 runs)
     - 0.4942 to 0.501 (2 runs)
     - -
     - schematic
     - make corners
     - met on the schematic
   * - parked_margin
     - >= 20 codes
     - 227.32
     - 151.75
     - 259.39
     - 67.484
     - schematic
     - signoff run signoff/overflow.toml
     - met on the schematic
   * - signal_margin
     - >= 20 codes
     - 98.779
     - 85.069
     - 107.29
     - 98.645
     - schematic
     - signoff run signoff/overflow.toml
     - met on the schematic
   * - dnl
     - <= 1.5 LSB
     - 0.048986 to 0.45864 (40 runs)
     - -
     - -
     - -
     - extracted layout
     - signoff run signoff/dac_array.toml
     - met
