Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked concrete cases through it by hand. A second
reading of the plan added cases 12 to 15. Cases 16 and later came from runs of the
landed design, cases 23 to 25 from the model that now stands in for the whole
search, cases 26 to 30 from a reading of the plan for the HDR mode and the drawn
blocks, cases 31 to 38 from runs of the HDR landing and cases 39 to 42 from a reading
of the plan for its closure. Each row names the failing case, how much
it matters, what the design does about it, and the run that shows it. Where a run
does not exist yet, the row says so and the item is on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With FD floating on about 5 fF, Mpix's overlaps drag FD along as COL follows
       the ramp and the column line swings. At slow and 1.7 V the trip lands 100 to
       170 mV low, and the line's slew on 0.4 pF adds 35 to 45 mV of lag.
     - blocks trip_offset
     - Common-gate cascode on the column line, so the swing happens on a 15 fF sense
       node. About 40 fF of cap_cmim on FD. The row is taken against FD as the reset
       left it.
     - ``trip`` bench at every corner and 40 samples (trip_offset). It prints FD
       before the ramp, FD at the edge and the line's swing.
   * - 2
     - The reset PMOS turns off at a gate level that follows the level it passes, so
       the VREFL kick exceeds the VREFH kick and calibration puts 256 codes on a
       smaller gap.
     - blocks cds_code
     - FD capacitor, small reset PMOS, controlled RSTB edge through the level shifter.
     - ``slice`` prints both reference FD levels before each ramp and their gap
       (fd_gap_mv, 256 +- 1 mV), and the span per real FD step.
   * - 3
     - An NMOS transfer gate at VDDA passes nothing above 1.46 V at 2.7 V (body
       effect), and its kick leaves a large dark offset.
     - breaks the signal conversion at slow
     - PMOS transfer gate with its well at VDDA, and the FD capacitor.
     - ``slice`` runs at every corner with a 200 mV photo step and prints FD across
       the transfer pulse and the CDS code (judged at typical). The dark CDS is not
       recorded yet.
   * - 4
     - A ramp sink of 100 MOhm at trim 255 and slow loses 2.1% of slope over the
       1.1 V fall.
     - blocks ramp_slope
     - Cascoded sink with its output resistance over 1 GOhm at slow.
     - ``ramp`` bench at slow, -20 and 85 C. It prints the sink current at 2.45 and
       1.35 V and the slope in 50 mV windows.
   * - 5
     - At 2.7 V the buffer's PMOS pair drops out inside the ramp's range, and the
       handover step adds local slope error.
     - blocks ramp_slope, costs INL
     - A current switch hands the tail to the NMOS pair at a fixed 1.2 V, below every
       ramp level used.
     - ``ramp`` at slow, and ``buffer_ac`` at vcm 1.35, 1.9 and 2.45 V. ``make
       buffer_offset`` sweeps the input from 1.1 to 2.45 V (doc/buffer_offset.rst).
   * - 6
     - The trim range left out the pixel's own gain, so slow corners pinned the
       search at 255 and k + 1 wrapped to 0.
     - costs margin, can block span
     - FD capacitor (gain under 1.03), unit current set for trim 192 at typical, and
       k + 1 saturates at 255.
     - ``slice`` prints the final trim at every corner. The logic bench has a case
       whose needed trim is 255.
   * - 7
     - A trim from a model with 2% error is 5 codes of span off.
     - blocks span
     - Transistors finish with a three-bit search around the model's trim and the
       final k or k + 1 choice (trim_load).
     - ``slice`` at every corner in CI (trim_in from the model, fine search on
       transistors, the run fails at a window end); row 23 below.
   * - 8
     - The CPU budget had no run counts, and the whole search with an extracted array
       was near 56 core-minutes a corner.
     - CI time
     - Budget in core-minutes a bench and corner. The whole search runs in CI only
       while it fits 15 core-minutes a corner.
     - Every run prints its CPU time in the CI log (tests/cpu_report.tcl). Figures
       are in doc/cpu.rst.
   * - 9
     - Parked rows act like one pixel 0.22 to 0.29 V above their FDs, so a saturated
       pixel trips on them near code 900 to 990.
     - wrong code at overflow
     - The window ends at code 880 with ovf. Benches park their other rows through the
       real reset switch.
     - Logic bench case for ovf. The crossings are covered by case 16.
   * - 10
     - With VDDA up before VDDD, cross-coupled shifters settle anywhere, and the mux
       can short the references through RD.
     - costs margin
     - Each shifter powers up in a set state given by its PON pin, with the logic's
       registers starting from random values.
     - ``powerup`` at vddd_lag_us -5 and +5 (startup). It prints the bench
       references' currents.
   * - 11
     - The kit rates hv VGS to 3.3 V only for L >= 0.6 um (NMOS) and 0.5 um (PMOS),
       and 3.6 V at 85 C is outside the rating.
     - reliability
     - Gates that see VDDA are drawn at those lengths. The datasheet states the stress
       at 3.6 V.
     - tests/gate_length.tcl on every netlist.
   * - 12
     - One column's trip stops the ramp that 128 columns share, so a dark pixel in
       this column hides a bright one in the next.
     - wrong codes in other columns
     - Image ramps run to code 880. The early stop applies to calibration, and to
       image conversions only with the early_stop input, which transistor benches
       tie high.
     - Logic bench cases for both settings of early_stop.
   * - 13
     - If the search starts before the ramp has settled, the first VREFH conversion
       sees no edge, bit 7 is dropped, and cal_done is set at a span near 384 codes.
     - wrong calibration
     - rst_n is held until both supplies are valid, and the logic keeps the ramp in
       reset for at least 25 us before the first trial.
     - Logic bench case on the wait. The slice bench ramps both supplies from zero,
       releases rst_n 2 us after they are valid and runs the whole search on
       transistors at every corner.
   * - 14
     - After calibration the reference pixel floats and leaks up, and after tens of
       seconds it trips the column before the pixel read.
     - wrong codes after power-up
     - The reference pixel is parked again before every image conversion, and the
       other rows are parked again with it (rstb_rows).
     - Logic bench case on the re-park.
   * - 15
     - The span row converted the same pixel at the same references as the search, so
       it read 256 whatever FD did.
     - span row blind to FD errors
     - The span figure is (L - H) times 256 mV over the FD step measured before each
       ramp, and the CDS figure is scaled the same way to 200 mV.
     - ``slice`` (span_codes, cds_code). The measurement has its own known-answer
       tests (tests/measure.test).
   * - 16
     - At ss, 3.6 V and -20 C the reset PMOS leaves a parked FD at 1.37 V, and the
       rows, let go after a 1 us park, trip the column at code 865. A pixel darker
       than the window then reads code 865 instead of ovf.
     - wrong code at overflow
     - The other rows are held in reset whenever RD rests at VSS, and RD returns to
       VSS after every reset pulse, so the rows sit at their floor, still falling,
       through every ramp. Their trip moves to code 947 there, and the lowest signal
       stays 100 codes inside the window.
     - ``overflow`` bench (signoff/overflow.toml, rows parked_margin and
       signal_margin, 20 codes each) at the three corners and the slow, cold, 3.6 V
       crossing. Logic bench cases with the rows at 1.60 V when let go and 1.48 V
       when held.
   * - 17
     - With a unit sigma near 1.4%, the DNL sigma at the major carry is about
       0.23 LSB. Every one of 40 mismatch samples must hold, so a DNL limit of
       0.5 LSB fails some samples, although the span needs far less.
     - blocks dac_array's own row
     - The limit comes from the span. The search ends on an integer trim, which
       leaves half a trim step of span error, and the count adds one code of
       quantisation. A trim step moves the span by 1.1 to 1.6 codes over the
       trim range 165 to 229, and a carry of DNL d moves it by d times half a
       step. The sum step/2 + 1 + d step/2 must stay within the span's 3 codes,
       which at a step of 1.6 codes gives 0.8 + 1 + 0.8 d <= 3, so d <= 1.5 LSB.
       At 0.23 LSB sigma that limit lies more than 6 sigma out. The units keep
       their 40 um2 (one 2/20 device each).
     - ``dnl`` row of signoff/dac_array.toml: the extracted array, one device per
       unit, 40 samples at typical, every code step from 165 to 229.
   * - 18
     - When the other 127 columns trip together (a bright row, and every reset
       conversion), their sense nodes fall and drag the bias lines that every column
       shared with the ramp generator. The read column's trip moved 10.8 to 18.3 mV
       lower, 5.8 to 12.1 codes later, than when it tripped alone, and CDS does not
       cancel it when the reset and signal conversions see different crowds.
     - wrong codes, scene-dependent (streaking)
     - The ramp generator has a reference of its own, VBP is driven by a source
       follower, VBNC has its own branch, and the comparator's starve device is a
       small device on VBNC. The shift is 0.49 to 0.58 codes.
     - ``streak`` bench (row streak, at most 1 code either way) at every corner, FD
       2.3 and 1.7 V, in signoff/atrip.toml, with a planted fault on the follower's
       pull-up. Also at the four crossings (make crossings).
   * - 19
     - Start-up settled 18.0 us after the later supply at slow with VDDD leading,
       against 20 us, and the ramp settled the same time after VDDA in either order
       (25.9 us at slow). The 0.2 uA start-up leaker charged the shared VBNC line and
       its 128 cascode gates before any branch conducted.
     - costs margin
     - The bias split above leaves the leaker only the bias-internal cascode gate.
       The ramp settles 10.2 us after VDDA starts at every corner, when VSTART ends
       its own ramp, so the row reads at most 1.2 us.
     - ``powerup`` (startup) at every corner in both supply orders, and at the four
       crossings (make crossings).
   * - 20
     - Magic extracts the drawn array with one device per unit. With every unit an
       instance of its own, a window of the slice took 4.7 times the schematic's CPU,
       and the whole search would have taken about 110 core-minutes a corner.
     - CI time
     - Each unit is one 2/20 device whose drain and source are nets of its bit, with
       the cascodes and switches beside the array, so a bit's units share all four
       nets. make pex merges them (scripts/merge_units.tcl) for the slice's benches,
       with all of Magic's capacitance. A 62 us window holding one reference
       conversion costs 1.00 times the timepoints, 0.99 times the iterations and
       1.04 to 1.07 times the CPU of the schematic.
     - doc/cpu.rst (the window, run side by side). The DNL row keeps Magic's netlist
       with one device per unit.
   * - 21
     - lvs merges parallel devices before it compares, so two units swapped between
       bits keep every count and pass, and a slip in the placement table can go
       unseen.
     - planted fault not caught
     - The layout script checks that each label of its table has 2 to the power
       of its legend bit sites and its centroid at the array's centre, so a wrong
       letter in the table or a legend entry that names the wrong bit stops the
       script. A slip in the drawing itself, such as one unit's drain stub on the
       neighbouring bit's track, leaves the table as it was, and lvs must find it.
     - [[fault]] array_drain_on_neighbour_track in signoff/dac_array.toml (fails
       lvs). The legend slip that the fault used to plant (bits 0 and 1 swapped)
       now stops the script: "label g (bit 0) has 2 sites, not 1".
   * - 22
     - FD droops during every ramp, by about 6 mV at VREFH and 11 mV at VREFL on the
       reference pixel and by 2 to 5 mV on a floating parked pixel (slice, typical).
       COL follows the ramp down one VGS below it, and FD (about 45 fF) loses
       charge through Mpix's gate capacitance to COL. While Mpix is off only its
       overlap couples, and as the ramp nears FD its channel forms and the coupling
       about doubles. LINE moves only 50 to 140 mV behind the cascode, so the drain
       side adds little.
     - costs window margin
     - None needed. Calibration converts through the same cell, so the trim takes
       the droop in (the ramp falls slightly more than 1 mV a code) and the span
       is unchanged. CDS sees the same gain, and only the droop's change of slope
       between the reference range and the CDS range is left. The held rows do not
       droop, so the ramp's lower end comes nearer to them, which the overflow
       bench includes. The figures at each corner are in the table below.
     - ``slice`` at every corner prints droop_vrefh_mv, droop_vrefl_mv and the
       floating pixel's droop beside the ramp's fall (make corners).
   * - 23
     - The whole search on transistors holds 10 reference pairs and took 1,443 s of
       CPU at typical and 2,563 s at slow, which made the slice CI's longest run. If
       the model's trim is handed to a fine search on transistors instead, a model
       error beyond the fine window leaves the trim at the window's end, off by as
       much as the error. The three-bit window covers trim_in - 4 to trim_in + 4,
       so with its ends excluded it holds -1.4 % to +1.4 % at trim 212.
     - wrong trim, span row missed
     - The model's whole search gives trim_in and the slice runs the fine search
       on transistors. A final trim at either end of the window fails the slice.
       The model's search landed on the transistors' own whole-search trim at every
       corner (195, 212 and 176), so the window was left at three bits. The RTL
       has the width as a parameter (FINE_BITS), and the logic bench checks trim_in
       off by the most the window holds either way, and beyond it.
     - ``make model`` (doc/model.rst) against the whole search on transistors at
       d5e745e (make corners) and at typical again in ``make fullcal``
       (doc/fullcal.rst). The slice prints trim_in and trim_final at every corner.
   * - 24
     - model_agree compares the model's CDS with the transistors' for the same photo
       step. The bench's step is 196 to 212 mV over corners, not 200 mV, and FD
       droops about 6 mV during the reset conversion, so a model fed the nominal
       step, or FD just before the transfer, disagrees by itself. At typical, FD
       read before the transfer (2.30315 V) in place of FD at the reset ramp's
       start (2.30912 V) made the model's CDS 198 against the transistors' 204.
     - a false model error of about 3 %
     - The slice reads FD at the start of each ramp and the model converts exactly
       those two levels at its own calibrated trim. model_error_pct is the
       difference of the two raw CDS codes over the transistors'.
     - ``slice`` at every corner (model_agree), model_error_signed_pct beside it.
   * - 25
     - The INL row spans FD from the reset level to 0.6 V below it (about 2.31 to
       1.71 V), while the model's trip law is fitted from trip runs at 2.3, 2.0 and
       1.7 V. A level below the fitted range would be extrapolated, and a bow in
       the trip level or in the ramp's slope over the fall would show up as INL
       that no fitted point checks.
     - INL row without meaning
     - The trip runs bracket the whole INL range, and the ramp run at trim 224
       falls 1.1 V past every level of it. The fit's residuals are printed by
       make model. A planted slip that bends the trip level against FD (the FD
       capacitor drawn a tenth as wide) moved the INL to 4.4 to 10.5 LSB and failed
       the row. The sink-cascode slip bends the ramp's slope by about 3.5 % a volt
       but left the INL at 0.0 to 0.8 LSB, so it is kept on ramp_slope only. Both
       figures are from the inl bench on a patched copy at each corner.
     - ``inl`` (16 levels) at every corner in CI with [[fault]] fd_cap_width;
       ``make inl`` (1024 levels, doc/inl.rst, doc/inl.png).
   * - 26
     - In an HDR row the pixel holds the whole 4 uA tail through the exposure while the
       2 uA load supplies half of it, so LINE falls to about 0.7 V and SENSE with
       it. On release the line must climb back before SENSE moves, and COMP rises 5
       to 8 clocks late, which reads E 19 to 30 % low at n = 20.
     - breaks the HDR reconstruction
     - A clamp on LINE (MCL, a copy of the line cascode from VDDA, its gate about
       0.2 V under VCAS) holds a tripped line 0.15 V under its trip level. It
       carries 1.8 to 11.8 nA at a normal trip and moves trip_offset by under
       0.6 mV. It cannot hold the line within 50 mV, because its current must rise
       from nA at the trip to the 1 uA of the hold. The rest of the delay is fitted
       as d = a + b sqrt(n) on columns kept for the fit and subtracted.
     - ``hdr`` deck in signoff/hdr.toml at every corner (hdr_time_range, d printed),
       once at 2.7 and 3.6 V (doc/hdr.rst); ``trip`` prints clamp_trip_na.
   * - 27
     - The threshold is a hold count while R is a conversion code, which carries
       the trip offset against a moving ramp, the synchroniser's latency and the
       comparator's delay. With N_TH - R in place of the true distance every
       released pixel reads about 4.5 % low and the transfer curve steps at the knee.
     - breaks the HDR reconstruction
     - The logic measures G once after calibration (the first HDR row with g_auto,
       or on g_req): a VREFL conversion gives k_L, six trials hold the ramp at
       k_L - G and read COMP, and G = k_L - N*. g_edge flags a search that ends at
       0 or 63. In the hdr deck, with G from the release threshold, the released
       pixels read within 1.6 % at every corner, and the knee step is 0.57 % at
       typ and 0.96 % at slow but 1.17 % at fast (signoff/pending). On
       transistors the search itself reads G = 5 at typical against 23.9 for the
       release, because a trial trips the column where a released pixel lets it
       go (signoff/pending, hdr_g_search), so the CI slice takes G from the model.
     - logic bench (G inside its window and at both ends); ``hdr`` deck (G printed,
       hdr_knee_step); ``make hdr_slice`` (G on transistors at typical).
   * - 28
     - d_cosim's output vector is 31 bits. A 12-bit time count, the released flag
       and the hold line make 34, and past 32 bits the shim misroutes bits. An
       11-bit field would also wrap n above 2047.
     - HDR slice drives and reads wrong bits
     - The results share one 12-bit field chosen by a 2-bit select (code, cds,
       hdr_count, status), and cal_done and busy move into the status field. The
       output vector is 30 bits.
     - logic bench (n = 4095 at T_INT = 4096); the slice reads cds, hdr_count and
       status at its end at every corner.
   * - 29
     - The specification's ramp generator is the DAC array with the ramp core, and
       only the array is drawn, so cds_code stands on an extracted ramp generator
       only in the reading where the array is its drawn core. The buffer's
       compensation, which decides buffer_pm, is not drawn either.
     - cds_code not judged in the strictest reading
     - Not fixed here. The ramp core is the next block to draw, then the buffer.
       The item stands in signoff/pending (ramp_core_drawn).
     - not run yet
   * - 30
     - A whole-slice HDR run (calibration, the G search and two rows, about
       560 us) costs more than any bench of CI and covers typical only.
     - CI time and corner coverage
     - Each corner's slice in CI appends one bright HDR row at T_INT = 512 after
       its image conversion, reconstructed with the logic's own G and the d table
       (rows 33 and 41), and judges its E against the model's row (hdr_slice, 3 %)
       and against I T_INT / C (hdr_slice_light, 5 %). The dim path and long
       exposures run in the hdr deck at every corner, and make hdr_slice records
       the whole HDR slice at the three corners.
     - ``slice`` at every corner (hdr_slice); doc/cpu.rst gives its timepoints and
       iterations; ``make hdr_slice`` (doc/hdr_slice.rst).
   * - 31
     - CI on a clean clone with an empty HOME ran the four configurations at once,
       each on every core, so up to 32 ngspice runs shared 8 cores and each run's
       CPU time grew 2 to 4 times: the hdr deck at slow ran past its limit and CI
       failed after 43.4 minutes.
     - CI fails by its own load
     - tests/run.tcl runs the configurations in lanes with ``signoff run -j N``,
       5 cores for signoff/atrip.toml and 3 for signoff/hdr.toml (whose three
       corners of the deck run side by side) followed by signoff/overflow.toml and
       signoff/dac_array.toml, and checks that every
       configuration is in a lane and that the lanes add up to at most 8. Each
       configuration's wall time is printed and recorded in doc/cpu.rst; the hdr
       deck's minutes are 120 and the slice's and the flow's 90. signoff starts the
       flow after the benches with corners, so the flow routes on four threads.
     - ``.ci/run`` on a clean clone (doc/cpu.rst, In CI).
   * - 32
     - The dim pixels' +10.6 % at slow was charge drained by the simulator: the hdr
       deck's operating point failed gmin and source stepping there, and the
       transient operating point that followed left about 4 pS on every floating
       node for the whole run.
     - breaks the linear range at cold
     - The hdr deck starts its transient from zero without an operating point
       (uic); the AC and DC benches hold their parked rows' RD at 1.1 V and every sign-off
       configuration sets itl1 = 1000, so no bench of CI falls back (doc/failures.rst,
       Operating points and the HDR deck). The deck has a dark column with a row on
       its drift (hdr_dark_drift, 1 mV over T_INT = 4096): -0.003, -0.007 and
       +0.309 mV at typ, slow and fast, and hdr_linear_range reads -1.54, -2.38
       and -1.16 %.
     - ``signoff sim signoff/hdr.toml hdr`` at each corner (hdr_dark_drift,
       hdr_linear_range); copies of the deck at slow with the three starts
       (doc/failures.rst).
   * - 33
     - A G trial that holds the ramp and lets the column trip onto the reference
       reads about 19 codes from a release, and a chip has no model to take G from.
     - HDR reads 4 % low on silicon
     - The logic's G measurement works in the release direction (a scan on one
       held ramp, each step resetting the reference to VREFH, then to VREFL under
       the held ramp, COMP read after the park), with a droop conversion that
       carries G to the threshold's level (row 39). The slice's HDR row takes the
       logic's own G and prints the model's beside it.
     - ``slice`` at every corner (g_logic, hdr_g_model); ``make hdr_slice``.
   * - 34
     - The knee step read 0.57 to 1.17 % at the deck's photocurrents and more once
       the judged columns moved: the released pixels' R is FD alone after its
       reset, about 5 mV above the merged node's start.
     - step in the transfer curve
     - The deck judges two released and two dim columns within a factor of 1.5 of
       the knee (1.3, 1.15, 0.85 and 0.75 times). R_rel still stands above the
       merged node (row 40), and the knee step reads 1.15, 0.97 and 1.02 % at typ,
       slow and fast, so it is in signoff/pending.
     - ``signoff sim signoff/hdr.toml hdr`` at each corner (hdr_knee_step).
   * - 35
     - The slice's HDR row against the model grew with light, to 4.56 % at 45 nA
       (n = 24), where the model released a clock before the transistors.
     - the model misjudges the top of the accurate range
     - The model's release at short counts is fitted from block columns that
       release near n = 20, three of them a third of a clock apart (release
       residuals within 0.012 clocks there, make hdr_model), and the CI slice's
       HDR row sits at 42 nA, near n = 25. At typ it still reads 4.13 % from the
       model's row: COMP rises 1,292.03 ns after t0 on transistors and the
       model's release comes at 1,289.75 ns, and the two land on either side of a
       clock edge (n 26 against 25), one count in 25. The row is in
       signoff/pending; against I T_INT / C it reads -3.36 %.
     - ``slice`` at every corner (hdr_slice, hdr_slice_light, hdr_comp_rise_ns,
       hdr_model_release_ns).
   * - 36
     - The slice's photodiode was a capacitor with a current source, which fell to
       -1.8 V after the bright row.
     - bench not physical
     - The slice takes the hdr deck's photodiode, whose current dies away as it
       empties near 0 V.
     - ``slice`` waveforms (benches/slice.tcl).
   * - 37
     - The HDR transfer curve on a log scale hid a 5 % error.
     - datasheet
     - doc/hdr_transfer.png has a second panel with the error of E against
       I T_INT / C in %, the 5 % band, both T_INT and the three corners.
     - ``make hdr_model``.
   * - 38
     - The buffer's AC bench at typical found its operating point only through
       the transient fallback.
     - a figure on a doubtful state
     - The parked rows' RD sits at 1.1 V in the AC and DC benches, so the
       operating point converges by stepping, and buffer_ac prints the buffer's
       quiescent current beside the phase margin.
     - ``buffer_ac`` at every corner (buffer_iq_ua, buffer_pm).
   * - 39
     - A trial in the release direction still reads G at VREFL's level, about
       5.4 codes under G at the threshold's, because conversion codes carry FD's
       droop along the ramp and a release under a held ramp does not.
     - HDR reads low on silicon
     - G = G_L + (k_L - k''), with k'' a VREFL conversion whose reset opens at
       count N0 = N_TH - N*. The hdr deck runs the same trial on a reference pixel
       of its own and reconstructs every column with it; hdr_g_trial holds the
       trial's G within 1.5 codes of the threshold's G. It reads -1.37 codes at
       typ but +2.71 at slow and +2.82 at fast, so it is in signoff/pending.
     - ``signoff sim signoff/hdr.toml hdr`` at each corner (hdr_g_trial).
   * - 40
     - RSTB and TXB are shared by the row's 128 columns, but the logic chose the
       row's reset order from its own column's release, and a released pixel's R
       on FD alone carries a reset kick of 9.1 mV against about 4.2 mV on the
       merged node.
     - wrong R in most columns of a row; knee
     - Every HDR row converts S, R_dim and R_rel in every column, and each column
       takes its own by its flag. The kick is not matched: ``make kick`` and three
       attempts (doc/failures.rst, Released pixel's R above the merged node) left
       1.0 to 2.4 mV at best, and the deck's hdr_reset_level reads -5.67, -3.70
       and -7.19 mV at typ, slow and fast, in signoff/pending.
     - logic bench (both R in every row); ``signoff sim signoff/hdr.toml hdr``
       (hdr_reset_level); ``make kick``.
   * - 41
     - d was fitted per corner on the run that it judged, and given in the deck's
       count, two clocks from the logic's hdr_count.
     - HDR wrong on silicon
     - One table, d = 2.2815 + 0.0364 sqrt(n) clocks in the logic's count frame
       (benches/hdr_delay.txt, make hdr_delay), fitted on four columns of the deck
       at the three corners that no row judges. The deck, the slice and the model
       reconstruct with it.
     - ``signoff sim signoff/hdr.toml hdr`` (hdr_time_range 1.55, 2.04 and
       1.72 % at typ, slow and fast); ``slice`` (hdr_slice_light).
   * - 42
     - At n = 20 the measured time is 16 to 18 clocks, where quantisation, the
       delay's residual and G add to 5.4 to 6.0 %, and no judged column released
       below n = 34.
     - accurate range and DR overstated
     - The accurate range starts where the measured time n + 1/2 - d reaches 20
       clocks. The deck judges three columns near n = 22 at three phases (0.07,
       0.43 and 0.70 of a clock at typ), and make hdr_model restates the dynamic
       range from it: 105.9, 106.2 and 105.7 dB at T_INT = 4096.
     - ``signoff sim signoff/hdr.toml hdr`` (hdr_time_range); ``make hdr_model``
       (doc/hdr_model.rst).

FD droop at each corner
-----------------------

The slice prints the reference FD's droop over each reference ramp at the found
trim and the ramp's fall over the same ramp. The droop's slope between the two
references is the extra ramp that calibration adds, and it sets how far the
ramp's end at code 880 lies below 880 mV under the release level. The CDS cost is
the CDS gain (raw CDS codes over the measured FD step) against the span gain (raw
span codes over the measured reference gap), for a 200 mV step. Both raw counts
are whole codes, so this figure carries up to one code of quantisation.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - reference droop at VREFH / VREFL (mV)
     - 5.91 / 11.24
     - 6.05 / 9.78
     - 6.14 / 12.96
   * - ramp fall over those ramps (mV)
     - 154.1 / 413.9
     - 163.9 / 419.5
     - 149.3 / 410.1
   * - droop slope between the references
     - 2.05 %
     - 1.46 %
     - 2.61 %
   * - floating parked pixel's droop slope
     - 0.97 %
     - 0.83 %
     - 0.90 %
   * - span (codes for 256 mV, judged against FD before each ramp)
     - 256.02
     - 256.51
     - 255.85
   * - CDS gain against span gain, on 200 codes
     - +0.1 code
     - +0.6 code
     - +1.1 code
   * - ramp's end at code 880, below 880 mV under the release level
     - 18 mV
     - 13 mV
     - 23 mV

Figures from ``make corners`` (doc/corners.rst), schematic with the extracted DAC
array. The span row costs nothing, because it is taken against FD before each ramp
and calibration folds the droop into the trim. The window keeps its 880 codes of FD,
while the ramp itself ends 13 to 23 mV lower, and the held rows, which do not droop,
still trip at least 67 codes beyond it (overflow bench, doc/crossings.rst).
