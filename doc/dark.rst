Dark image conversion at typical
================================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/dark.toml slice --corner typ``.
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

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 256.02 codes (at least 253, at most 259) at typ

The slice bench printed these lines (benches/slice.tcl dark)::

   span_codes = 256.02
   trim_model = 195
   trim_in = 195
   fine_window_low = 191
   fine_window_high = 199
   span_raw_codes = 256
   trim_final = 195
   code_vrefh = 145
   code_vrefl = 401
   fd_vrefh_v = 2.30912
   fd_vrefl_v = 2.05314
   fd_gap_mv = 255.98
   cds_raw_codes = -1
   cds_model_codes = -1
   code_reset_model = 145
   code_signal_model = 144
   fd_step_mv = -1.02
   fd_before_transfer_v = 2.30371
   fd_after_transfer_v = 2.31014
   code_reset = 145
   code_signal = 144
   power_uw = 374.9
   droop_vrefh_mv = 5.50
   droop_parked_vrefh_mv = 1.89
   ramp_fall_vrefh_mv = 155.1
   droop_vrefl_mv = 10.77
   droop_parked_vrefl_mv = 4.34
   ramp_fall_vrefl_mv = 414.8
   first_row_us = 211.6
   conversions = 12
   cds_logic = -1
   timepoints = 46051
   iterations = 195950
   cpu_s = 633.081
   model_cpu_s = 104.2
