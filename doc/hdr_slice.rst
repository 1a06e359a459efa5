Whole slice in HDR mode at the three corners
============================================

Written by scripts/corner_table.tcl from the runs of
``signoff sim sweeps/hdr_slice.toml slice --corner typ,slow,fast``.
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
   * - hdr_dim
     - typ
     - -
     - 1
     - 0.524
     - 0.524
     - 0.524
     - -
     - %
     - schematic
   * - hdr_dim
     - slow
     - -
     - 1
     - 0.541
     - 0.541
     - 0.541
     - -
     - %
     - schematic
   * - hdr_dim
     - fast
     - -
     - 1
     - 1.01
     - 1.01
     - 1.01
     - -
     - %
     - schematic
   * - hdr_bright
     - typ
     - -
     - 1
     - 3.733
     - 3.733
     - 3.733
     - -
     - %
     - schematic
   * - hdr_bright
     - slow
     - -
     - 1
     - 0.585
     - 0.585
     - 0.585
     - -
     - %
     - schematic
   * - hdr_bright
     - fast
     - -
     - 1
     - 0.752
     - 0.752
     - 0.752
     - -
     - %
     - schematic
   * - hdr_dim_light
     - typ
     - -
     - 1
     - 0.779
     - 0.779
     - 0.779
     - -
     - %
     - schematic
   * - hdr_dim_light
     - slow
     - -
     - 1
     - 0.396
     - 0.396
     - 0.396
     - -
     - %
     - schematic
   * - hdr_dim_light
     - fast
     - -
     - 1
     - 1.676
     - 1.676
     - 1.676
     - -
     - %
     - schematic
   * - hdr_bright_light
     - typ
     - -
     - 1
     - 2.61
     - 2.61
     - 2.61
     - -
     - %
     - schematic
   * - hdr_bright_light
     - slow
     - -
     - 1
     - 1.93
     - 1.93
     - 1.93
     - -
     - %
     - schematic
   * - hdr_bright_light
     - fast
     - -
     - 1
     - 2.139
     - 2.139
     - 2.139
     - -
     - %
     - schematic

Verdict lines of the run, failures included:

::

   row span, met on the schematic: 255.02 codes (at least 253, at most 259) at typ; 3 values from 255.02 to 256.51
   row hdr_dim, met on the schematic: 1.01 % (at most 3) at fast; 3 values from 0.524 to 1.01
   row hdr_bright, missed on the schematic: 3.733 % (at most 3) at typ; 3 values from 0.585 to 3.733, 1 outside
   row hdr_dim_light, met on the schematic: 1.676 % (at most 5) at fast; 3 values from 0.396 to 1.676
   row hdr_bright_light, met on the schematic: 2.61 % (at most 5) at typ; 3 values from 1.93 to 2.61

The slice bench printed these lines at typ (benches/slice.tcl hdr)::

   pair at trim 195: VREFH 145, VREFL 401, codes 256, FD gap 255.98 mV
   pair at trim 193: VREFH 146, VREFL 405, codes 259, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 403, codes 258, FD gap 255.98 mV
   pair at trim 194: VREFH 145, VREFL 403, codes 258, FD gap 255.98 mV
   pair at trim 195: VREFH 145, VREFL 400, codes 255, FD gap 255.98 mV
   span_codes = 255.02
   trim_model = 195
   trim_in = 195
   fine_window_low = 191
   fine_window_high = 199
   span_raw_codes = 255
   trim_final = 195
   code_vrefh = 145
   code_vrefl = 400
   fd_vrefh_v = 2.30912
   fd_vrefl_v = 2.05314
   fd_gap_mv = 255.98
   droop_vrefh_mv = 5.50
   droop_parked_vrefh_mv = 1.89
   ramp_fall_vrefh_mv = 155.1
   droop_vrefl_mv = 10.70
   droop_parked_vrefl_mv = 4.30
   ramp_fall_vrefl_mv = 413.7
   first_row_us = 293.5
   conversions = 21
   hdr_g_model = 20
   hdr_g_low_model = 15
   hdr_g_droop_model = 5
   hdr_g_edge_model = 0
   hdr_latency_model = 0
   hdr_d20_model = 2.430
   hdr_delay_a = 2.2815
   hdr_delay_b = 0.0364
   hdr_merged_ff = 92.74
   hdr1_flag = dim
   hdr1_released = 0
   hdr1_code_signal = 316
   hdr1_code_reset = 125
   hdr1_code_reset_dim = 125
   hdr1_code_reset_released = 125
   hdr1_g = 23
   hdr1_light_codes = 191.00
   hdr1_light_model_codes = 192.00
   hdr1_model_flag = dim
   hdr1_model_n = 0
   hdr1_model_release_ns = -1.00
   hdr1_model_code_reset = 149
   hdr1_expected_codes = 192.76
   hdr1_truth_codes = 192.50
   hdr1_truth_error_pct = 0.779
   hdr1_truth_error_signed_pct = -0.779
   hdr1_error_pct = 0.524
   hdr1_error_signed_pct = 0.524
   hdr1_photocurrent_na = 0.700
   hdr1_fd_merged_v = 2.30548
   hdr1_fd_reset_v = 2.32822
   hdr1_ramp_held_v = 1.78908
   hdr1_ramp_move_mv = 0.005
   hdr1_power_uw = 378.9
   hdr1_t0_us = 326.37
   hdr2_flag = released
   hdr2_released = 1
   hdr2_n = 26
   hdr2_comp_rise_ns = 1291.79
   hdr2_d = 2.467
   hdr2_code_signal = 880
   hdr2_code_reset = 145
   hdr2_code_reset_dim = 148
   hdr2_code_reset_released = 145
   hdr2_g = 23
   hdr2_light_codes = 11248.58
   hdr2_light_model_codes = 11668.44
   hdr2_model_flag = released
   hdr2_model_n = 25
   hdr2_model_release_ns = 1289.75
   hdr2_model_code_reset = 145
   hdr2_expected_codes = 11565.54
   hdr2_truth_codes = 11550.03
   hdr2_truth_error_pct = 2.610
   hdr2_truth_error_signed_pct = -2.610
   hdr2_error_pct = 3.733
   hdr2_error_signed_pct = 3.733
   hdr2_photocurrent_na = 42.000
   hdr2_fd_merged_v = 2.30411
   hdr2_fd_reset_v = 2.30912
   hdr2_ramp_held_v = 1.78920
   hdr2_ramp_move_mv = 0.005
   hdr2_power_uw = 375.6
   hdr2_t0_us = 447.47
   g_in = 15
   g_logic = 23
   g_low = 17
   g_droop = 6
   g_edge = 0
   cds_logic = 0
   timepoints = 90628
   iterations = 388708
   cpu_s = 1564.99
   model_cpu_s = 237.2

The slice bench printed these lines at slow (benches/slice.tcl hdr)::

   pair at trim 212: VREFH 156, VREFL 412, codes 256, FD gap 255.49 mV
   pair at trim 210: VREFH 157, VREFL 416, codes 259, FD gap 255.49 mV
   pair at trim 211: VREFH 157, VREFL 414, codes 257, FD gap 255.49 mV
   pair at trim 211: VREFH 157, VREFL 414, codes 257, FD gap 255.49 mV
   pair at trim 212: VREFH 156, VREFL 412, codes 256, FD gap 255.49 mV
   span_codes = 256.51
   trim_model = 212
   trim_in = 212
   fine_window_low = 208
   fine_window_high = 216
   span_raw_codes = 256
   trim_final = 212
   code_vrefh = 156
   code_vrefl = 412
   fd_vrefh_v = 2.30590
   fd_vrefl_v = 2.05040
   fd_gap_mv = 255.49
   droop_vrefh_mv = 5.55
   droop_parked_vrefh_mv = 2.01
   ramp_fall_vrefh_mv = 163.8
   droop_vrefl_mv = 9.32
   droop_parked_vrefl_mv = 4.13
   ramp_fall_vrefl_mv = 419.5
   first_row_us = 296.8
   conversions = 21
   hdr_g_model = 16
   hdr_g_low_model = 13
   hdr_g_droop_model = 3
   hdr_g_edge_model = 0
   hdr_latency_model = 0
   hdr_d20_model = 2.486
   hdr_delay_a = 2.2815
   hdr_delay_b = 0.0364
   hdr_merged_ff = 96.67
   hdr1_flag = dim
   hdr1_released = 0
   hdr1_code_signal = 321
   hdr1_code_reset = 136
   hdr1_code_reset_dim = 136
   hdr1_code_reset_released = 136
   hdr1_g = 19
   hdr1_light_codes = 185.00
   hdr1_light_model_codes = 186.00
   hdr1_model_flag = dim
   hdr1_model_n = 0
   hdr1_model_release_ns = -1.00
   hdr1_model_code_reset = 156
   hdr1_expected_codes = 185.39
   hdr1_truth_codes = 185.74
   hdr1_truth_error_pct = 0.396
   hdr1_truth_error_signed_pct = -0.396
   hdr1_error_pct = 0.541
   hdr1_error_signed_pct = 0.541
   hdr1_photocurrent_na = 0.700
   hdr1_fd_merged_v = 2.30596
   hdr1_fd_reset_v = 2.32514
   hdr1_ramp_held_v = 1.79905
   hdr1_ramp_move_mv = 0.002
   hdr1_power_uw = 303.8
   hdr1_t0_us = 329.72
   hdr2_flag = released
   hdr2_released = 1
   hdr2_n = 26
   hdr2_comp_rise_ns = 1310.64
   hdr2_d = 2.467
   hdr2_code_signal = 880
   hdr2_code_reset = 156
   hdr2_code_reset_dim = 160
   hdr2_code_reset_released = 156
   hdr2_g = 19
   hdr2_light_codes = 10929.02
   hdr2_light_model_codes = 10865.11
   hdr2_model_flag = released
   hdr2_model_n = 26
   hdr2_model_release_ns = 1309.32
   hdr2_model_code_reset = 156
   hdr2_expected_codes = 11123.12
   hdr2_truth_codes = 11144.15
   hdr2_truth_error_pct = 1.930
   hdr2_truth_error_signed_pct = -1.930
   hdr2_error_pct = 0.585
   hdr2_error_signed_pct = -0.585
   hdr2_photocurrent_na = 42.000
   hdr2_fd_merged_v = 2.30477
   hdr2_fd_reset_v = 2.30590
   hdr2_ramp_held_v = 1.79916
   hdr2_ramp_move_mv = 0.002
   hdr2_power_uw = 301.0
   hdr2_t0_us = 451.92
   g_in = 13
   g_logic = 19
   g_low = 16
   g_droop = 3
   g_edge = 0
   cds_logic = 0
   timepoints = 88264
   iterations = 374057
   cpu_s = 1498.48
   model_cpu_s = 353.1

The slice bench printed these lines at fast (benches/slice.tcl hdr)::

   pair at trim 177: VREFH 138, VREFL 393, codes 255, FD gap 256.15 mV
   pair at trim 175: VREFH 139, VREFL 397, codes 258, FD gap 256.15 mV
   pair at trim 176: VREFH 138, VREFL 395, codes 257, FD gap 256.15 mV
   pair at trim 176: VREFH 139, VREFL 395, codes 256, FD gap 256.15 mV
   pair at trim 177: VREFH 138, VREFL 393, codes 255, FD gap 256.15 mV
   span_codes = 255.85
   trim_model = 177
   trim_in = 177
   fine_window_low = 173
   fine_window_high = 181
   span_raw_codes = 256
   trim_final = 176
   code_vrefh = 139
   code_vrefl = 395
   fd_vrefh_v = 2.31158
   fd_vrefl_v = 2.05542
   fd_gap_mv = 256.15
   droop_vrefh_mv = 5.84
   droop_parked_vrefh_mv = 1.77
   ramp_fall_vrefh_mv = 149.8
   droop_vrefl_mv = 12.76
   droop_parked_vrefl_mv = 4.18
   ramp_fall_vrefl_mv = 410.9
   first_row_us = 305.6
   conversions = 21
   hdr_g_model = 24
   hdr_g_low_model = 16
   hdr_g_droop_model = 8
   hdr_g_edge_model = 0
   hdr_latency_model = 0
   hdr_d20_model = 2.758
   hdr_delay_a = 2.2815
   hdr_delay_b = 0.0364
   hdr_merged_ff = 88.94
   hdr1_flag = dim
   hdr1_released = 0
   hdr1_code_signal = 315
   hdr1_code_reset = 117
   hdr1_code_reset_dim = 117
   hdr1_code_reset_released = 117
   hdr1_g = 21
   hdr1_light_codes = 198.00
   hdr1_light_model_codes = 200.00
   hdr1_model_flag = dim
   hdr1_model_n = 0
   hdr1_model_release_ns = -1.00
   hdr1_model_code_reset = 144
   hdr1_expected_codes = 200.84
   hdr1_truth_codes = 201.37
   hdr1_truth_error_pct = 1.676
   hdr1_truth_error_signed_pct = -1.676
   hdr1_error_pct = 1.010
   hdr1_error_signed_pct = 1.010
   hdr1_photocurrent_na = 0.700
   hdr1_fd_merged_v = 2.30586
   hdr1_fd_reset_v = 2.33327
   hdr1_ramp_held_v = 1.78574
   hdr1_ramp_move_mv = 0.000
   hdr1_power_uw = 415.7
   hdr1_t0_us = 338.52
   hdr2_flag = released
   hdr2_released = 1
   hdr2_n = 25
   hdr2_comp_rise_ns = 1275.21
   hdr2_d = 2.463
   hdr2_code_signal = 880
   hdr2_code_reset = 139
   hdr2_code_reset_dim = 139
   hdr2_code_reset_released = 139
   hdr2_g = 21
   hdr2_light_codes = 11824.02
   hdr2_light_model_codes = 11912.92
   hdr2_model_flag = released
   hdr2_model_n = 25
   hdr2_model_release_ns = 1282.23
   hdr2_model_code_reset = 138
   hdr2_expected_codes = 12050.31
   hdr2_truth_codes = 12082.47
   hdr2_truth_error_pct = 2.139
   hdr2_truth_error_signed_pct = -2.139
   hdr2_error_pct = 0.752
   hdr2_error_signed_pct = 0.752
   hdr2_photocurrent_na = 42.000
   hdr2_fd_merged_v = 2.30435
   hdr2_fd_reset_v = 2.31158
   hdr2_ramp_held_v = 1.78546
   hdr2_ramp_move_mv = 0.009
   hdr2_power_uw = 412.2
   hdr2_t0_us = 458.92
   g_in = 16
   g_logic = 21
   g_low = 14
   g_droop = 7
   g_edge = 0
   cds_logic = 0
   timepoints = 97253
   iterations = 422863
   cpu_s = 1666.5
   model_cpu_s = 227.9
