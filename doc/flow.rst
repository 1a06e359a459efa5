Logic flow
==========

The logic of the column (atrip_ctrl, rtl/atrip_ctrl.sv) is placed and routed on
sg13g2_stdcell by the stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2), and the routed design is then timed at the kit's slow and fast
Liberty. One script does both, flow/run.tcl, and it is the bench ``flow`` of
signoff/atrip.toml, which judges the rows logic_routed, logic_setup and
logic_hold from its figures. ``make flow`` runs the same script with its work
folder in build/flow.

What the script does
--------------------

1. It runs ``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk route`` with
   ``NUM_CORES=2`` and the flow's work folders under the bench's run folder (or
   build/flow), so nothing of the flow is written into the sources. The old work
   folder is removed first, so every run starts from the RTL. The flow reads the
   SystemVerilog through Yosys's built-in slang frontend
   (``SYNTH_HDL_FRONTEND = slang``).
2. It reads the detailed router's violation report and checks its count against
   the last iteration of the router's log.
3. It starts openroad twice on the routed database (flow/sta.tcl), once with the
   slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), both
   from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``. Each session reads
   flow/constraint.sdc, propagates the clock, stops if ``check_setup`` finds an
   untimed path, extracts the routed wires with the platform's OpenRCX rules,
   sets a derate of 0.95 early and 1.05 late on cells and wires, and reports the
   worst setup and hold slack and the cell count.
4. It prints the figures below and writes them to figures.txt in its work folder.

A missing report, an unread line, a failed step or a time-out (60 minutes for
the flow and 4 for each timing session, inside the bench's 90) ends the script
with a message on stderr and a non-zero exit. The parsing is in flow/report.tcl, and tests/flow.test
checks it against the excerpts in tests/cases/flow_*.

Constraints
-----------

The clock runs at 20 MHz, so the constraints are loose, and the flow's work is
mostly the clock tree and hold repair.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Why
   * - clk period
     - 50 ns
     - the 20 MHz counter clock
   * - clock uncertainty
     - 0.25 ns setup, 0.05 ns hold
     - jitter of the clock source, with a small hold margin so that the flow
       does not pad every register path
   * - input delay
     - 10 ns max, 0 min, on every input but clk
     - the chip's logic launches rst_n, trim_load, trim_in, early_stop, hdr,
       hdr_tint, g_req, g_auto, g_load and g_in on the same clock, and we give
       its paths 20 % of the period
   * - comp and conv
     - hold check removed
     - both are asynchronous and enter two-flop synchronisers, so only the setup
       bound of the input delay is kept, which bounds the wire to the first flop
   * - output delay
     - 10 ns max, 0 min, on every output
     - the level shifters and the chip's logic take the outputs on the next edge
   * - drive and load
     - sg13g2_buf_4 on every input, 10 fF on every output
     - a modest driver and a level shifter's input with its wire

Flow settings
-------------

The settings in flow/config.mk that differ from the platform's defaults:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORNERS``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - slow fast, the kit's own Liberty
     - the flow repairs setup and hold at both ends at once. The platform ships
       an older revision of the same Liberty, so the kit's files are given to the
       flow too, and the timing check afterwards sees the same cells.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - covers the 5 % derate of the check, which the flow does not apply
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty's fanout limit of 8 binds the clock tree's leaves, and the
       root needs buffers along its wire
   * - ``MAKE_TRACKS`` (flow/make_tracks.tcl)
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL`` (flow/fastroute.tcl)
     - layer adjustment 0.3
     - leaves room on each layer in global routing, so the detailed router has
       less to repair
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells inserted as fill after routing are not clean
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     - a small block with room for hold buffers

Results
-------

The figures below are from ``make flow`` (``signoff sim signoff/atrip.toml flow
--out build/flow``) on this machine, on the RTL whose G measurement scans in the
release direction and adds a droop conversion, and whose HDR rows convert S, R_dim
and R_rel in every row, with two threads for OpenROAD while other jobs shared the
cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Judged
   * - setup slack (ns)
     - 36.535
     - 38.409
     - 36.535 (logic_setup, at least 0)
   * - hold slack (ns)
     - 0.205
     - 0.044
     - 0.044 (logic_hold, at least 0)
   * - router violations
     -
     -
     - 0 (logic_routed, at most 0)

Yosys mapped 3,024 cells with 277 flip-flops (sg13g2_dfrbpq_1) in 38,592 um².
After the clock tree, the port buffers and hold repair the routed design holds
3,453 standard cells (fill and antenna diodes aside) in 45,692 um² of a core of
94,940 um² (48 %), and its worst hold path runs from the input g_auto to the G
scan's step counter (g_steps). The timing sessions list no slew, capacitance or
fanout violation at either corner (``report_check_types -violators`` in
sta_slow.log and sta_fast.log of the run folder), but the script does not judge
them.

The run spent 913 s of wall time and 1,607 s of CPU time (user and system, both
threads) in the flow, 592 s of the wall time in the detailed router, whose passes
left 1,171, 456, 513, 22 and 0 violations.

The RTL before it, with a six-trial G search and one reset conversion a row, held
2,609 cells after routing and gave 36.347 ns of setup and 0.063 ns of hold slack
with 0 router violations, in 359 s of wall time and 583 s of CPU. The logic before
the HDR row (1,444 cells and 149 flip-flops in Yosys) gave 37.057 ns of setup
slack and 0.097 ns of hold slack in the same flow, in 448 to 582 s of wall time.

Limits of the check
-------------------

The kit's slow and fast Liberty are characterised at 125 C and -40 C, beyond the
-20 to 85 C of the specification, so both corners are pessimistic. The platform
has one set of OpenRCX rules, so both corners use the same nominal parasitics and
not a worst and best RC. The flow stops at the routed database, and no GDS is
streamed. The flow's own ``make lvs`` fails as installed, so it is not run. DRC
and LVS of the logic's layout are therefore not checked by this bench.
