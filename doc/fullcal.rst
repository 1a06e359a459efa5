Whole search on transistors at typical
======================================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/fullcal.toml slice --corner typ``.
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

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 256.02 codes (at least 253, at most 259) at typ
   row span_stretch, met on the schematic: 256.02 codes (at least 254, at most 258) at typ
   row cds_code, met on the schematic: 200.11 codes (at least 195, at most 205) at typ
   row power, met on the schematic: 374 uW (at most 550) at typ
   row model_agree, met on the schematic: 0 % (at most 2) at typ

The slice bench printed these lines (benches/slice.tcl whole)::

   pair at trim 128: VREFH 217, VREFL 607, codes 390, FD gap 255.98 mV
   pair at trim 192: VREFH 147, VREFL 406, codes 259, FD gap 255.97 mV
   pair at trim 224: VREFH 126, VREFL 349, codes 223, FD gap 255.98 mV
   pair at trim 208: VREFH 135, VREFL 375, codes 240, FD gap 255.98 mV
   pair at trim 200: VREFH 140, VREFL 390, codes 250, FD gap 255.98 mV
   pair at trim 196: VREFH 143, VREFL 398, codes 255, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 402, codes 257, FD gap 255.98 mV
   pair at trim 195: VREFH 144, VREFL 400, codes 256, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 402, codes 257, FD gap 255.98 mV
   pair at trim 195: VREFH 144, VREFL 400, codes 256, FD gap 255.98 mV
   span_codes = 256.02
   trim_model = 195
   span_raw_codes = 256
   trim_final = 195
   code_vrefh = 144
   code_vrefl = 400
   fd_vrefh_v = 2.30912
   fd_vrefl_v = 2.05314
   fd_gap_mv = 255.98
   cds_code = 200.11
   cds_raw_codes = 204
   cds_logic = 204
   cds_model_codes = 204
   code_reset_model = 144
   code_signal_model = 348
   model_error_pct = 0.000
   model_error_signed_pct = 0.000
   fd_step_mv = 203.89
   fd_before_transfer_v = 2.30315
   fd_after_transfer_v = 2.10523
   code_reset = 144
   code_signal = 348
   power_uw = 374.0
   droop_vrefh_mv = 5.95
   droop_parked_vrefh_mv = 2.33
   ramp_fall_vrefh_mv = 154.3
   droop_vrefl_mv = 11.24
   droop_parked_vrefl_mv = 4.81
   ramp_fall_vrefl_mv = 414.0
   cal_done_us = 383.1
   conversions = 22
   timepoints = 77166
   iterations = 328707
   cpu_s = 1404.08
   model_cpu_s = 110.7
