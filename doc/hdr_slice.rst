Whole slice in HDR mode at typical
==================================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/hdr_slice.toml slice --corner typ``.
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
   * - hdr_dim
     - typ
     - -
     - 1
     - 1.047
     - 1.047
     - 1.047
     - -
     - %
     - schematic
   * - hdr_bright
     - typ
     - -
     - 1
     - 4.444
     - 4.444
     - 4.444
     - -
     - %
     - schematic

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 256.02 codes (at least 253, at most 259) at typ
   row hdr_dim, met on the schematic: 1.047 % (at most 3) at typ
   row hdr_bright, missed on the schematic: 4.444 % (at most 3) at typ

The slice bench printed these lines (benches/slice.tcl hdr)::

   pair at trim 195: VREFH 145, VREFL 401, codes 256, FD gap 255.98 mV
   pair at trim 193: VREFH 146, VREFL 405, codes 259, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 403, codes 258, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 402, codes 257, FD gap 255.98 mV
   pair at trim 195: VREFH 145, VREFL 401, codes 256, FD gap 255.98 mV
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
   droop_vrefh_mv = 5.50
   droop_parked_vrefh_mv = 1.89
   ramp_fall_vrefh_mv = 155.1
   droop_vrefl_mv = 10.77
   droop_parked_vrefl_mv = 4.34
   ramp_fall_vrefl_mv = 414.8
   first_row_us = 368.3
   conversions = 22
   hdr_g_model = 18
   hdr_latency_model = 0
   hdr_d20_model = 2.344
   hdr1_flag = dim
   hdr1_released = 0
   hdr1_code_signal = 316
   hdr1_code_reset = 125
   hdr1_g = 5
   hdr1_light_codes = 191.00
   hdr1_light_model_codes = 193.00
   hdr1_model_flag = dim
   hdr1_model_n = 0
   hdr1_model_code_reset = 154
   hdr1_expected_codes = 192.88
   hdr1_error_pct = 1.047
   hdr1_error_signed_pct = 1.047
   hdr1_photocurrent_na = 0.700
   hdr1_fd_merged_v = 2.29998
   hdr1_fd_reset_v = 2.32822
   hdr1_ramp_held_v = 1.78915
   hdr1_ramp_move_mv = 0.005
   hdr1_power_uw = 379.3
   hdr1_t0_us = 401.17
   hdr2_flag = released
   hdr2_released = 1
   hdr2_n = 168
   hdr2_d = 5.741
   hdr2_code_reset = 145
   hdr2_g = 5
   hdr2_light_codes = 1604.33
   hdr2_light_model_codes = 1675.63
   hdr2_model_flag = released
   hdr2_model_n = 165
   hdr2_model_code_reset = 145
   hdr2_expected_codes = 1653.24
   hdr2_error_pct = 4.444
   hdr2_error_signed_pct = 4.444
   hdr2_photocurrent_na = 6.000
   hdr2_fd_merged_v = 2.29980
   hdr2_fd_reset_v = 2.30912
   hdr2_ramp_held_v = 1.78923
   hdr2_ramp_move_mv = 0.005
   hdr2_power_uw = 377.7
   hdr2_t0_us = 511.72
   g_logic = 5
   g_edge = 0
   cds_logic = 0
   timepoints = 86715
   iterations = 374486
   cpu_s = 1000.23
   model_cpu_s = 113.5
