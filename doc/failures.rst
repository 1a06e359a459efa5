Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and
the fix that went in. Figures are from schematic runs at the corner named.

Bias
----

Dead bias after a supply ramp
   The powerup bench left the ramp at 1.53 V with IBUF at 0.27 V and VHAND at 0 V
   (typical, VDDD 5 us behind VDDA). The cascodes of the input diode and of the
   PMOS reference branch take their gate from VBNC, and VBNC is fed from the PMOS
   reference, so all-off is a stable state. The operating point of a bench with
   its supplies already up had found the other state, which hid it. A long PMOS
   (0.3/160 um, about 0.2 uA) now feeds VBNC from VDDA, so the loop cannot rest
   with every cascode off. The bench settles 3.1 us after the later supply.

Streaking from the shared bias lines
   With the other 127 columns tripping at the read pixel's level, the read column
   tripped 10.8 to 18.3 mV lower than alone, 5.8 to 12.1 codes later, at all three
   corners (streak bench). Four paths added up. The ramp generator's mirrors hung
   on the column load line VBP, so a dip there raised the slope. VBP was fed by a
   2 uA diode and carries 128 load gates (about 7 pF), and each load's channel
   charge changes as SENSE sags before a trip, which dragged VBP by 21 to 31 mV.
   Each comparator's starve device sat on VBN and turned on at every trip, which
   kicked VBN by 29 to 36 mV. VCAS sat behind a long rppd and bounced as the line
   cascodes turned on. The ramp generator now has its own PMOS reference and
   internal cascode gate, VBP is driven by a PMOS source follower at 16 uA, VBNC
   has its own branch, the starve device is a small device on VBNC, and the VCAS
   resistor is short. The shift is now 0.49 to 0.58 codes at every corner.

Slow start-up
   The ramp settled 25.9 us after VDDA started at slow (17.1 at typical). The
   0.2 uA start-up leaker had to charge the shared VBNC line, with the gates of
   128 tail cascodes (about 2.5 pF), to near 0.8 V before any branch conducted.
   After the bias split the leaker charges only the bias-internal cascode gate,
   and the ramp settles 10.2 us after VDDA starts at all three corners, which is
   when VSTART ends its own 10 us ramp.

Weak inverter in place of the starved stack
   A plain inverter after SENSE, tried to take the starve device off the bias
   lines, moved the trip 8 mV lower. It was reverted, and the starve device moved
   to VBNC instead.

Streak bench operating point
   The bench's operating point with everything at full value failed and silently
   became a transient start from a wrong state (VBN near 1.9 V at the start). The
   supplies now ramp from zero and the ramp is released at 20 us. The reset-drain
   node needed 1 pF of wire, or the transient stopped there at one corner.

IBIAS with no supply
   The powerup bench drove IBIAS at a constant 10 uA, which pushed the node to
   13.9 V while VDDA was still at zero. IBIAS now ramps with VDDA.

Ramp generator
--------------

Undriven sink cascode gate
   xschem stopped on an undriven VBNC inside ramp_core. The sink's cascode gates
   had no driver. They now hang on the cascode bias stack fed from ICAS.

PMOS cascode in triode
   The mirror's output cascode had 0.125 V across it at typical, because the
   cascode bias put 0.6 V across the top devices while the output node sits only
   0.73 V below VDDA. The bias devices were resized to leave 0.2 to 0.3 V there.

NMOS cascode at the edge of saturation
   At the fast corner the sink's cascode node is only 0.64 V. Wider current-source
   units, 6/1 cascodes and a 1/4 triode device in the bias stack fixed it.

Buffer phase margin
   With the output devices shrunk for headroom, the phase margin fell to 57
   degrees at ff, -20 C, 3.6 V. A 10 kOhm rppd in series with each Miller
   capacitor brought it to at least 76 degrees.

DNL at the major carry
   With 1 um wide DAC units the DNL sigma at the major carry was 0.41 LSB,
   although the unit sigma was 1.4%. The kit draws its width spread once an
   instance, and m does not divide it, so the grouped MSB moved by 0.3% as one.
   Units of 2 um width brought the DNL sigma to 0.23 LSB.

Sink current over the fall
   The sink current moved 0.09% over the ramp, because the 2/4 um main device had
   only 18 MOhm. Lengthening it to 4/8 um and the cascode to 2 um left 0.04%.

Column and pixel
----------------

Half the load current
   ngspice drops the inner m of every copy of a subcircuit once any copy carries
   m on its own instance line, as the row load (m = 127) does. The column's load
   ran at half current, and the follower stack lost its parallel half (offset
   +41 mV). The column and pixel now use no inner m, only wider devices and ng
   fingers.

Offset from the column line swing
   The offset was -17 mV with a 330 mV swing on LINE. FD couples through Mpix to
   COL and LINE (about 0.9% each), and the LINE cascode started from zero current.
   A bleed of about 0.1 uA on LINE cut the swing to about 120 mV and moved the
   offset to between -10 and +1 mV.

Reference gap
   The gap between the two reference levels on FD was 254 mV. A fast RSTB edge
   left channel charge on FD in proportion to the level passed (about 9.7 mV/V).
   The level shifter's rising edge is now slowed to 14 to 19 ns, and the gap is
   255.6 to 256.4 mV over the three corners.

Level shifter powered up the wrong way
   A shifter with PON at VDDA came up low, because a PMOS-only latch cannot pull
   its low node down without VDDD. Weak cross-coupled NMOS keepers and 30 fF from
   the latch to PON (15 fF from the other side to VSS) fixed it.

Parked rows inside the window
   At ss, 3.6 V and -20 C the overflow bench read the parked rows' trip at code
   865, 15 codes inside the 880-code window, while the lowest signal read 779. The
   logic let the rows go after a 1 us park, so they floated at the reset PMOS's
   floor of 1.37 V, where the well at 3.6 V raises its threshold most. A window
   ending near code 822 would have left about 43 codes on each side there, but it
   would rest on rows that float, and floating rows creep up from leakage between
   parks as the reference pixel does. The rows are now held in reset whenever RD
   rests at VSS, and RD returns to VSS after every reset pulse and stays there
   through the ramp. Held rows keep sinking below the floor (1.25 V at the end of
   the dark ramp), and their trip moved to code 947 with the window left at 880.

Line clamp on the sense node
   A PMOS diode from VDDA to SENSE was tried first as the clamp, to keep the line
   cascode on while the pixel holds the tail. Sized 2/0.5 to 10/0.5 um, it held SENSE
   at 2.59 to 2.69 V, above the skewed inverter's threshold near 2.51 V, and COMP never
   fell (trip bench, typical). Sized 0.5/5 um it let the trip through but held the line
   only at 1.84 V, 0.31 V under its trip level, and carried 40 nA at the trip. The
   clamp now sits on LINE as a copy of the line cascode with its gate below VCAS.

Line clamp gate too near VDDA
   With the clamp's gate dropped by the bleed copy across a 0.5/40 um PMOS, the clamp
   carried 631 nA at the trip and moved the trip offset from -8.5 to -67.4 mV
   (trip bench, typical, FD 1.7 V). The drop grows with the PMOS's length, and the
   clamp's current at the trip falls about tenfold for every 20 um: 85 nA at 80 um,
   25 nA at 100 um, 7 nA at 120 um. 120 um is in, and the trip moves by about 0.6 mV.

DAC array layout
----------------

Diffusion contacts too near the gate
   Magic's check found 4,650 places where a source or drain contact sat 0.07 um
   from the gate, against 0.11 um (Cnt.f). The contacts had been placed with the
   diffusion's own surround on both sides. They now sit where the kit's device
   generator puts them, 0.11 to 0.27 um from the gate.

Stale cell in the build folder
   A second run of the layout script read the dac_array.mag left by the first, and
   drew the new shapes over the old ones. The script now deletes the cell file
   before it starts.

Cascodes out of reach of a substrate tie
   KLayout's deck reported 23 LU.b errors: the far end of the bit-7 cascode row
   (128 devices, 282 um) lay more than 20 um from a tie, because the tap strips of
   the shorter switch rows ended with their last device. Each switch row's tap now
   runs on to the risers at the right.

Short rows
   The rows of bit 0 hold one device, whose gate line was under Metal1's minimum
   area and whose Metal2 line ended 0.02 um past its via. Both now extend at least
   1 um.

DNL bench time
   Sweeping all 256 codes took about 50 s of CPU a sample. The bench now solves the
   two end codes for the LSB and then the 65 codes of the trim range, which takes
   about 20 s.

HDR
---

Merged node read as 23 fF
   The hdr deck's first run gave every dim pixel a swing four times its photocurrent's
   and a merged node of 23 fF (typical). A kit junction diode (dantenna, 2 by 2 um)
   on each photodiode was to stop a bright one at the substrate once empty, but its
   model's soft reverse breakdown leaks 0.2 to 0.9 nA at 2.3 V, more than the dim
   photocurrents. The photocurrent now dies away as the photodiode nears 0 V, and the
   merged node reads 93 fF.

Delay fit pulled by the long counts
   Fitted by plain least squares, d = a + b sqrt(n) came out as 10.3 - 0.58 sqrt(n)
   and read the shortest columns 8 to 18 % high (hdr deck, typical). The long counts
   carry a proportional error of about 1.4 % (R is taken from FD alone, 5 mV above
   the merged node's start), which shows up as tens of clocks of delay. Weighting
   each point by 1/n^2 fits the reconstruction's relative error instead, and the
   judged columns now lie within 1.4 %.

Dim pixels read about 20 codes short
   In the hdr deck every pixel that has not released read S - R about 20 codes
   under I T_INT / C at typical and fast, so the linear-range row and the knee step
   missed (-30.3 % and 4.17 % at typical). At the end of the exposure FD is lifted
   by about 25 mV, while R, taken with the transfer gate opened ahead of the reset,
   sat only 5 mV above the merged node's start.

   Opening the reset switch ahead of the transfer gate for a pixel that has not
   released (so that R carries the transfer gate's turn-off kick too) took the dim
   pixels to about 10 codes short (-16.4 % at 54 codes, 2.75 % knee step, typical).
   The rest was the ramp's jump from the held threshold back to VSTART at the end
   of the exposure: COL rises with it and lifts FD by about 12 mV through Mpix,
   while R's reset opened with the ramp already at VSTART.

   A dim row's signal ramp now runs on past every trip above the threshold and holds
   at N_TH + 64. The merged node is reset for R under that held ramp as at t0, the
   reset switch opens, and a clock later the transfer gate opens as the ramp
   resets, so S and R see the same edges. A released pixel keeps its old R (ramp in
   reset, transfer gate first), which stands for the merged node at t0. The deck
   resets its row both ways, and at typical the linear range then read -0.92 % and
   the knee step 0.57 % (signoff sim signoff/hdr.toml hdr --corner typ).

G search against the release threshold
   The whole slice in HDR mode at typical (make hdr_slice) measured G = 5 on
   transistors, where the hdr deck's release threshold gives 23.9 and the model 18,
   and its bright row read 4.4 % under the model's. A G trial holds the ramp and
   lets the column trip onto the reference pixel, while a released pixel lets a
   tripped column go with its line clamped 0.15 V low, and the two switch about 19 mV
   apart. This is open (signoff/pending, hdr_g_search). The CI slice takes G from the
   model, whose hold and hdr block runs fit the release. The trial should be made in
   the release direction: the reference reset to VREFH trips the column, the ramp
   holds at the trial count, and the reference is reset to VREFL under it before
   COMP is read.

Logic and benches
-----------------

Outputs wider than 32 bits
   ngspice's d_cosim shim handles at most 32 bits a vector. With a 40-bit output,
   bit 7 came out on bit 39. The wrapper's result field now carries the code or the
   CDS, chosen by the show_code input, and the output vector has 31 bits.

Random register start
   d_cosim passes no arguments to the Verilated model, so the random register start
   could not be asked for at run time. The wrapper sets random reset with a fixed
   seed before the model's variables are initialised.

Start-up figure read as zero
   The first powerup measure took the last fall of the "unsettled" flag. With the
   bias dead the flag never fell again after the first picosecond, and the run read
   0 us. The bench now also reads the flag at the end of the run, and a run still
   unsettled there reads as the whole 25 us window.

Reference reset long before the first ramp
   At the slow corner the first reference pair of the search read an FD gap of
   352 mV instead of 256 mV (typical: 262 mV). The logic reset the reference pixel
   to VREFH right after the start-up park and only then waited out the 25 us
   start-up hold, so FD floated for 19 us while the column's bias and the ramp came
   up, and LINE and COL pulled it up by about 100 mV through Mpix. The first trial
   happened to keep the right bit. The logic now waits out the hold before the
   first reference reset, and the logic bench checks that every calibration ramp
   starts within 80 clocks of the reference reset that precedes it.

Slice operating point
   With its supplies at full value from the start, the slice's operating point did
   not converge (gmin and source stepping failed) and the transient fallback took
   577 s of CPU before the first timepoint. The slice bench now ramps its supplies
   from zero in 10 us, as the powerup bench does, and releases rst_n 2 us later.

Timepoints forced by the clock
   A pulse clock sets four breakpoints a period, and ngspice restarts with small
   steps after each one, so the clock alone asked for about 25 timepoints a period
   (see doc/cpu.rst).

Overflow bench analysed twice
   The first overflow deck had both a .tran line and a control block that called
   run, and ngspice in batch mode ran the transient twice (242 s of CPU instead of
   about 100 s). The analysis now runs only from the control block.

Measure results in .meas param lines
   .meas param lines that combined earlier results failed with "insertnumber:
   fails" in a deck with a control block, and every figure read as failed. The
   figures are now computed with let in the control block, from times that
   .csparam passes in.

Slice stopped at the ramp buffer's wake-up
   Once the rows were held in reset, the typical slice run stopped at 17.07 us with
   its time step too small. The ramp buffer's output sat at 1.53 V for about 6 us
   after the supplies were valid and then woke toward VSTART, and the solver failed
   in that fast swing. The same deck ran through with a 5 ns step limit, with
   reltol at 5e-5 or with a shunt on every node, so the solver and not the circuit
   was stuck. The slice deck now sets rshunt to 1e15 Ohm, which droops FD by 22 uV
   over the whole run.

First reference pair read short
   With trim_in from the model, the slice's first reference pair at trim 195 read
   253 codes (VREFH 147, VREFL 400), and the same trim read 256 codes (144, 400)
   three pairs later. The trim register comes out of reset at zero and was set in
   CAL_TRIAL, about 45 clocks before the first ramp, and the DAC's mirror still
   lagged the step from zero when the ramp left. The fine search still ended on
   trim 195, but a first trial 3 codes short can send it the wrong way. The logic
   now sets the first trial's trim while it waits out the start-up hold. In the
   CI run of the slice at typical the trim rose at 17.6 us and the first ramp left
   at 40.7 us, so the DAC has about 23 us to settle, and the first pair read 256
   codes (144, 400). Later trials of the
   fine search move the trim by at most 4 steps; scaling the first pair's 3 codes
   by 4/195 puts their lag near 0.06 codes, an estimate that no run isolates.

Sink-cascode slip kept off the INL row
   The ramp sink's cascode slip bends the ramp's slope by about 3.5 % a volt, which
   fails ramp_slope, but the inl bench on a patched copy read 0.0, 0.8 and 0.6 LSB
   at typ, slow and fast, because at typical the bend nearly cancels the trip
   level's own bow. The INL row's planted fault is the FD capacitor drawn a tenth
   as wide, which bends the trip level against FD (4.4 to 10.5 LSB in the same
   runs).

Model releases taken from an earlier HDR row
   In a sweep of HDR rows on the model, a row of 0.13 nA was released 97 us into
   its exposure, although a node at that current crosses the threshold after
   395 us. The time was the release scheduled in the row before, at a lower
   current, which was still pending in the event queue. Each change of comp was a
   process that fork with join_none left waiting in an automatic task, and Icarus
   let every pending process read the arguments of the task's latest call, so the
   stale process carried the present run number and was not dropped. The model now
   schedules each change as a delayed nonblocking update that carries its own run.
   The same hazard stood in the image conversions for a trip scheduled past the
   window's end, which no bench had met.

HDR reconstruction on the model read 3 to 10 % off near n = 20
   The first sweeps of the model at fast read E 5 to 10 % high near n = 20 and
   then, with one cause mended, 3 % low. The fit takes the release delay as
   base + root sqrt(t) with t the time of the release, while the model applied
   it at the time of the crossing, which at n = 20 is 8 clocks earlier, so d was
   2 clocks too large. And d's share from the logic was read as the count less
   the clocks begun before comp rose, which is one clock short of the mean of
   n + 1/2 - t/T over the release's phase. The model now solves for the delay at
   the release, and the logic's share is the count less the whole clocks before
   comp rose (2 clocks with this logic). Both must hold for the transistors' E too.
   A release that came sooner than the comparator's delay was also overwritten
   by the trip scheduled for that delay, so pixels near 1.2 uA read as dim with
   an overflowed signal. The trip is now scheduled no later than the release.

Model block runs
----------------

Block decks on the transient fallback
   With ``optran 0 0 0 100n 10u 0``, which starts ngspice's transient operating
   point directly, the trip and hdr decks stopped at the first timepoint
   ("timestep too small", trouble with node VDDA, typical). They had found their
   operating point with the supplies at full level only through gmin stepping.
   The DAC deck's nine operating points ran as 10 us transients that had not
   settled, and the current at trim 255 came out 1.99 uA above the sum of its
   bits (0.43 nA with gmin stepping). Newton now runs first and no deck steps
   its sources. The trip and hdr decks bring their supplies, bench levels and
   photocurrents up from zero over 2 us and start their sequence 5 us in, as the
   ramp and hold decks did already, and the DAC deck keeps gmin stepping. A run
   whose log shows a transient operating point after failed stepping fails.
   The trip levels moved by under 0.04 mV and the DAC currents not at all.

Model's release early at short counts
   The release fit took the merged node's level at comp's rise, while the model
   runs the node as a straight line from VRST plus the mean kick. On the
   eight-column hdr run of make hdr_model at typical, the node at comp's rise lay
   1.3 to 3.8 mV above that line, the most in the bright columns: their kick is
   larger (6.0 against the mean 5.5 mV), and every node ends about 2.5 mV above
   the line of its own early fall. Parameters fitted that way put the model's
   release 0.13 to 0.20 clocks early near n = 20 at the three corners, and 8.8
   (typical) and 13.4 clocks (fast) early near n = 3200. The fit now takes the
   model's own line, VRST plus the mean kick less I t / C, at comp's rise, and the
   same run gives residuals within 0.012 clocks near n = 20 and 0.57, 1.51 and
   2.10 clocks near n = 3200 (typical, slow, fast).

G measurement and HDR rows
--------------------------

Slice's HDR row cut short by the G scan
   The first slice run with the release scan (``signoff sim signoff/atrip.toml slice
   --corner typ``) ended with the logic still busy, before the row's R_rel
   conversion. The bench had timed the G measurement for a scan of five steps and
   loaded the model's G (19) as g_in. The transistors' scan ran all eight steps of
   its window, from G 23 down to 16 (eight holds of the scan ramp from 287.07 to
   316.82 us), so their G_L was 16 or 17 and the measurement took 2,006 clocks
   where the bench expected 1,758. The window counts in the scan's own G, which is
   G_L, while the model's G adds its droop term (the model's G_L was 14 and its
   droop term 5). The slice now loads the model's G_L and times every row for the
   longest scan, and its photocurrent starts 2.5 us after the reference's park,
   after the merged reset's start for a scan of eight steps and before t0 for one
   of a single step. In the next run the scan took four steps (G_L 16 against a
   window from 18 down to 11).

Model's release taken from the R_dim reset
   Every HDR row now resets its merged node for R_dim with the reset switch opened a
   clock ahead of the transfer gate under the held signal ramp. The model took that
   opening for the start of an exposure and replaced the row's release time with
   the one that it predicted for that exposure of one clock. In the second slice
   run the model's latency read -14 clocks and the slice's d -8.05 clocks, and the
   model of that run, given one row of 10 nA at T_INT = 512 (vvp with its
   atrip_model.par and a rows file), read count 101 with its release at 5,714 ns,
   114 clocks into the exposure. The model now clears the times when a threshold
   ramp leaves, and an exposure that ends before its release keeps the times from
   before it. The same row then read its release at 5,088 ns and the latency 0.

G trial over the threshold's G at slow and fast
   On the hdr deck's reference pixel the release-direction trial gave G = 24 at
   every corner (G_L 18, 20 and 17 with droop terms 5.91, 3.81 and 7.03), against
   25.37, 21.29 and 21.18 for the threshold's G from FD at COMP's rise, so
   hdr_g_trial reads -1.37, +2.71 and +2.82 codes (``signoff sim signoff/hdr.toml
   hdr`` at each corner; at most 1.5). The deck's scan also showed that the
   model's G_L (15, 13 and 16) lies 3, 7 and 1 codes under the deck's, so the
   logic's eight-step window around it would end at its edge at slow.

   The scan's data (hdr_2048.txt of each run) split the error in two. Every
   one-clock resume moves the held ramp by the same amount within a corner, 1.02,
   1.21 and 0.34 mV at typ, slow and fast, while a running ramp falls about 1.02,
   1.01 and 1.04 mV a count there (from the run's codes per mV and the droop slopes
   of make corners). So a count reached by resumes is not a count of the held
   threshold: with N* 7, 16 and 2 steps above the scan's start at count 377, the
   resumes put G_L about 0, +3.2 and -1.3 codes off. What is left, -1.4, -0.5 and
   +4.2 codes, is not from the droop term, which agrees with the droop slopes
   (5.57, 3.81 and 7.26 codes expected against 5.91, 3.81 and 7.03). It lies either
   in the release, whose offset may differ between VREFL's level and the
   threshold's (the reference releases when the held ramp lies 7.0, 3.0 and 9.3 mV
   above its FD), or in the threshold's G as the deck reads it from a moving node;
   these runs do not tell the two apart. Neither part
   was fixed: the first wants a scan whose every trial holds a ramp that ran
   without a stop (or a hold switch whose one-clock resume is one count at every
   corner), the second a trial nearer the threshold's level. The row is open
   (signoff/pending).

Slice's HDR row one count from the model's
   The CI slice's HDR row at 42 nA (T_INT = 512) released at n = 26 on transistors
   and at n = 25 on the model at typ, so its light read 4.13 % from the model's
   (hdr_slice, at most 3). The slice prints COMP's rise after t0 beside the
   model's release: 1,292.03 against 1,289.75 ns, 2.3 ns apart, on either side of
   a clock edge, where one count at n = 25 is 4 %. make hdr_slice's bright row,
   the same light, read 1,291.79 against 1,289.75 ns and 3.73 %. Against
   I T_INT / C the CI row reads -3.36 %. The row keeps its light and stays open
   (signoff/pending).

Released pixel's R above the merged node at t0
   A released pixel's light is N_TH + G - R_rel, so R_rel must convert the merged
   node's level at t0. R_rel resets FD alone (transfer gate opened first), and the
   reset switch's kick on FD alone is about twice that on the 93 fF merged node. ``make kick`` (benches/kick.sp, sweeps/kick.toml, one
   pixel with its column, the reset released from VRST) measures FD 1 us after
   the reset opens less FD just before it: 9.08, 5.89 and 11.51 mV on FD alone and 4.88,
   3.66 and 5.73 mV on the merged node at typ, slow and fast, so R_rel stands
   4.21, 2.23 and 5.77 mV above the merged node's start, against 1 mV that the
   deck's hdr_reset_level row allows. Three attempts, each in that bench:

   1. The row's reset line slowed to a 200 ns edge (``make kick`` with
      rrow = 300k and crow = 200f), so that more of the kick's charge flows back
      through the switch while it closes: 4.18, 2.59 and 5.30 mV on FD alone and
      2.43, 1.58 and 2.95 mV merged, 1.75, 1.01 and 2.35 mV apart. The edge also
      moves the exposure's start by tens of ns, by corner.
   2. A dummy NMOS (W 0.3 um, L 0.6 um, drain and source on FD) driven by the
      complement of the reset, to take back the switch's channel charge, in a copy
      of benches/kick.sp that was not kept: 4.14, 5.10 and 2.52 mV on FD alone and
      1.04, 2.20 and -0.28 mV merged, 3.1, 2.9 and 2.8 mV apart. The dummy cancels
      a share of the kick on both nodes alike, so the two nodes stay apart by about
      the same charge.
   3. The dummy with the slow line: the figures of attempt 2 within 0.1 mV.

   The difference is a charge on two capacitances, so it is cancelled only by a
   charge that reaches FD alone and not the merged node, or by converting R_rel
   with the photodiode joined, which a released pixel's full photodiode forbids.
   It stays open (signoff/pending) with its best figure, the slow line's 1.01 to
   2.35 mV. The pixel keeps the line as built, since the slow edge was not run
   through the slice's rows.

Power-up bench on the old logic ports
   The logic's d_cosim wrapper grew to 29 inputs (g_load, a third select bit and
   g_in) while benches/powerup.sp still gave it 21, and in CI every power-up run
   stopped with "mismatched XSPICE/co-simulator input counts: 21/29", so the
   startup row had no value. The slice bench writes its vectors from one list in
   benches/slice.tcl, but the power-up deck had its own copy. The deck now gives all
   29 inputs (the new ones low), and ``signoff sim signoff/atrip.toml powerup
   --corner typ`` reads startup 1.18 us.

Flow past its limit in CI
   In the CI run with the configurations in lanes, signoff started the flow bench
   32 minutes in, after every bench with corners, whatever its place in
   signoff/atrip.toml, and the stock flow on one thread ran past the script's
   20-minute limit in detailed routing, with the hdr deck's three corners beside it.
   The flow now routes on four threads, since little else of its lane runs by
   then, and its limit is 60 minutes.

Operating points and the HDR deck
---------------------------------

Floating nodes drained after a failed operating point
   The hdr deck's dimmest column read 9.9 and 10.6 % high at slow (ss, 2.7 V,
   -20 C), as if its merged node held 84 fF. The deck's operating point there, at
   zero supply, failed gmin and source stepping (a singular matrix at the gate nodes
   of the row's 127 other pixels, which only level shifters without supply drive),
   and the transient operating point that ngspice runs after that left a conductance
   to ground on every floating node for the rest of the run. The deck's dark column
   (column 16, no photocurrent) tells the three starts apart at slow, from 1 us after
   t0 to the end of T_INT = 2048, in two copies of the deck that run T_INT = 2048
   alone (not kept; ``signoff sim`` at slow): with the operating point as ngspice
   found it (gmin, true gmin and source stepping failed, then the transient
   operating point) the node fell 9.62 mV (2.30399 to 2.29437 V); with the transient
   operating point started directly (optran 0 0 0 100n 10u 0) it held to within
   0.01 mV (2.30409 V at both ends). The deck now starts its transient from zero
   without an operating point (uic), which its supplies, all at zero at t = 0, make
   exact, and there the node held to within 0.01 mV over T_INT = 2048 and moved
   -0.007 mV over 4096 (``signoff sim signoff/hdr.toml hdr --corner slow``).

Parked rows with no DC level
   The AC and DC benches with the row load (buffer_ac and buffer_offset at typical,
   both noise benches) and the ramp bench at typical, -20 C fell back on the
   transient operating point after failed stepping. Their parked rows hold RD at VSS
   through an open reset switch, so only junction leakage sets their FD and the
   solver finds no level. Without the row's parked pixels the buffer_offset bench at
   typical converged by gmin stepping. The parked rows' RD now sits at 1.1 V (the
   level that a parked FD reaches in the trip bench) in the AC and DC benches, and
   starts there in the ramp bench, falling to VSS within 1 us, and every one of
   those operating points converges. The phase margin at typical stays 80.99 deg
   (vcm 1.9 V), but the noise bench's operating point at the trip point moved:
   the gain from FD to the sense node at 10 kHz read 96 on the fallback's state and
   553 on the converged one, and the column's noise at FD went from 0.243 to
   0.252 mV rms (make noise).

Iteration limit of the operating point
   With RD at 1.1 V, one of the 60 mismatch samples of the buffer_offset sweep
   (typical, sample 15) still fell back. ngspice's dynamic gmin stepping ends with
   a plain solution at the DC iteration limit (itl1, 100 by default), which that
   sample missed. Every configuration now sets itl1 to 1000, and the sample
   converges by gmin stepping, as it does with RD at 1.0 or 1.2 V.

Transient operating point for every bench
   Starting every bench's transient operating point directly (optran 0 0 0 100n
   10u 0 as an init line of the configuration) avoids the drain too, but the trip
   bench at typical then stopped with "Transient op failed, timestep too small",
   and signoff notes every run as a fallback. It is not used.
