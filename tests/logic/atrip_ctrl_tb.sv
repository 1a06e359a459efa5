// Self-checking testbench of atrip_ctrl around a behavioural column

`timescale 1ns/1ps

module atrip_ctrl_tb;

  localparam real CLK_NS = 50.0;

  localparam int COUNT_MAX         = 880;
  localparam int STOP_DELAY_CLKS   = 8;
  localparam int PULSE_CLKS        = 20;
  localparam int RD_SETTLE_CLKS    = 10;
  localparam int RAMP_RESET_CLKS   = 40;
  localparam int RELEASE_GAP_CLKS  = 4;
  localparam real STARTUP_HOLD_NS  = 25000.0;
  localparam int SPAN_TARGET       = 256;
  localparam real SPAN_TOLERANCE   = 1.7;
  localparam real VRST             = 2.3;
  localparam real VREFH            = 2.3;
  localparam real VREFL            = 2.044;
  localparam int N_TH              = 650;
  localparam int HOLD_SETTLE_CLKS  = 8;
  localparam int TINT_BASE_CLKS    = 512;
  localparam int G_TOP             = 63;
  localparam int G_FINE_ABOVE      = 4;
  localparam int G_FINE_STEPS      = 8;
  localparam int G_STEPS           = 64;
  localparam int MODEL_G           = -1000;  // g_shown for a G measurement that the model answers
  localparam real FORCE_RELEASE_NS = 200.0;  // past the model's comp delay after a ramp reset

  localparam logic [3:0] RD_OFF   = 4'b0000;
  localparam logic [3:0] RD_VRST  = 4'b0001;
  localparam logic [3:0] RD_VREFH = 4'b0010;
  localparam logic [3:0] RD_VREFL = 4'b0100;
  localparam logic [3:0] RD_VSS   = 4'b1000;

  // Event log entries: kind in the upper bits, rd_sel in the low nibble
  localparam int EV_PD   = 1 << 4;   // photodiode reset (rstb_img and txb_img)
  localparam int EV_FD   = 2 << 4;   // image FD reset
  localparam int EV_REF  = 3 << 4;   // reference FD reset
  localparam int EV_TX   = 4 << 4;   // transfer
  localparam int EV_RAMP = 5 << 4;   // ramp release
  localparam int EV_HOLD = 6 << 4;   // ramp held
  localparam int EV_T0   = 7 << 4;   // exposure start with the transfer gate on

  // Image cases
  localparam int IN_WINDOW    = 0;
  localparam int SIGNAL_BELOW = 1;
  localparam int RESET_BELOW  = 2;

  // HDR pixels
  localparam int RELEASE = 0;
  localparam int DIM     = 1;
  localparam int EARLY   = 2;

  // Requests made while a job runs
  localparam int NO_REQUEST  = 0;
  localparam int LN_REQUEST  = 1;
  localparam int HDR_REQUEST = 2;

  // Conversions, by the event before their release
  localparam int CONV_CAL        = 0;
  localparam int CONV_LN_RESET   = 1;
  localparam int CONV_LN_SIGNAL  = 2;
  localparam int CONV_G_LOW      = 3;
  localparam int CONV_HDR_SIGNAL = 4;
  localparam int CONV_HDR_RESET  = 5;
  localparam int CONV_G_SCAN     = 6;
  localparam int CONV_G_DROOP    = 7;
  localparam int CONV_OTHER      = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       conv = 1'b0;
  logic       trim_load = 1'b0;
  logic [7:0] trim_in = 8'd0;
  logic       early_stop = 1'b0;
  logic       hdr = 1'b0;
  logic [1:0] hdr_tint = 2'd0;
  logic       g_req = 1'b0;
  logic       g_auto = 1'b0;
  logic       g_load = 1'b0;
  logic [5:0] g_in = 6'd0;
  wire        comp;

  logic [7:0]         trim;
  logic               ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [3:0]         rd_sel;
  logic [9:0]         code;
  logic signed [10:0] cds;
  logic               cal_done, busy, ovf;
  logic        [11:0] hdr_count, status;
  logic         [9:0] hdr_reset, hdr_signal;
  logic signed  [7:0] g_low;
  logic signed [10:0] g_droop;

  // status fields
  wire       released = status[8];
  wire       early    = status[7];
  wire       g_edge   = status[6];
  wire [5:0] g_found  = status[5:0];

  always #(CLK_NS / 2) clk = ~clk;

  atrip_ctrl dut (
    .clk, .rst_n, .comp, .conv, .hdr, .hdr_tint, .g_req, .g_auto, .g_load, .g_in,
    .trim_load, .trim_in, .early_stop,
    .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count, .hdr_reset, .hdr_signal, .g_low, .g_droop, .status, .cal_done, .busy, .ovf
  );

  atrip_model_analog analog (
    .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel, .trim, .comp
  );

  string params;

  int checks   = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    end
  endtask

  function automatic bit onehot0(input logic [3:0] value);
    return (value & (value - 4'd1)) == 4'd0;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Codes between two reset levels that the model gives at a trim
  function automatic real codes_between(input real high_level, input real low_level, input int trim_value);
    return 1e9 * (analog.trip_time(analog.trip_level(low_level), trim_value)
                  - analog.trip_time(analog.trip_level(high_level), trim_value)) / CLK_NS;
  endfunction

  function automatic real true_span(input int trim_value);
    return codes_between(analog.reset_level(VREFH), analog.reset_level(VREFL), trim_value);
  endfunction

  // Trim whose span lies nearest the target, at the model's present gain
  function automatic int best_trim();
    int best = 1;
    for (int t = 2; t < 256; t++)
      if (abs_real(true_span(t) - SPAN_TARGET) < abs_real(true_span(best) - SPAN_TARGET))
        best = t;
    return best;
  endfunction

  // Monitor state, sampled on the falling clock edge
  int  cycle = 0;
  bit  monitoring = 1'b0;
  bit  calibrating = 1'b0;
  bit  hdr_allowed = 1'b0;
  real reset_rise_ns;
  bit  first_release;

  logic [3:0] rd_prev = RD_OFF;
  int  rd_since = 0;
  bit  ramp_prev = 1'b0, hold_prev = 1'b0, img_prev = 1'b1, tx_prev = 1'b1, ref_prev = 1'b1, rows_prev = 1'b1,
       busy_prev = 1'b1;
  int  ramp_low_at = 0, img_low_at = 0, tx_low_at = 0, ref_low_at = 0, tx_high_at = 0, ref_high_at = 0;
  bit  pd_pulse = 1'b0;

  int  events[$];
  int  event_cycles[$];

  // One entry per conversion
  int  release_cycle;
  real release_ns;
  real fall_ns;
  bit  fell;
  int  conversion;
  bit  holding;
  bit  threshold;
  int  expected_code;
  int  pair_first_code;
  bit  pair_first_ovf;
  int  pair_index = 0;
  int  pair_second_code;
  bit  pair_ovf;
  int  pair_trim;
  int  pair_check_at = -1;
  int  code_check_at = -1;
  int  code_expected = 0;
  int  pair_trims[$];
  int  pair_spans[$];
  int  served = 0;
  int  output_glitches = 0;

  // Last HDR row and G search, for the tasks that check them
  int  threshold_release_at, hold_rise_at, hold_count_seen, t0_at, exposure_end_at, hold_fall_at;
  int  img_first_at = -1;
  bit  rows_held_at_end;
  int  hdr_signal_code;
  bit  hdr_signal_ovf;
  int  hdr_reset_codes[$];
  bit  hdr_reset_ovfs[$];
  int  hdr_reset_order[$];     // 1 for the reset switch opened first, 0 for the transfer gate
  int  g_low_code;
  bit  g_low_ovf;
  int  g_droop_code;
  int  g_holds[$];             // count at each hold of the scan ramp
  int  g_resumes;
  int  g_read_after_park[$];   // clocks from the park's end to the step's read (resume or scan end)
  int  ramp_running;           // clocks that the ramp has run since its release, holds left out
  int  resume_at = -1;
  int  rows_held_cycle;

  // Droop conversion and the park of the k_L conversion, for their timing
  int  droop_open_count, droop_off_at, droop_vss_at, droop_rows_at, droop_open_cycle;
  int  park_off, park_vss, park_rows;
  int  ref_park_start = -1;

  function automatic void log_event(input int entry);
    events.push_back(entry);
    event_cycles.push_back(cycle);
  endfunction

  // Other edges of the last job, for its printed timeline only
  string marks[$];
  int    mark_cycles[$];

  function automatic void mark(input string name);
    marks.push_back(name);
    mark_cycles.push_back(cycle);
  endfunction

  always @(negedge comp)
    if (ramp_rstb === 1'b1 && !fell) begin
      fell    = 1'b1;
      fall_ns = $realtime;
    end

  // Outputs may change only at a rising clock edge
  always @(trim, ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows, rd_sel, code, cds, hdr_count, status,
           hdr_reset, hdr_signal, g_low, g_droop, cal_done, busy, ovf)
    if (monitoring && $realtime > 0.0) begin
      real phase_ns;
      phase_ns = $realtime - CLK_NS / 2.0;
      phase_ns = phase_ns - CLK_NS * $floor(phase_ns / CLK_NS);
      if (phase_ns > 0.001) output_glitches++;
    end

  always @(negedge clk) if (monitoring) begin
    cycle++;

    // Reset drain
    if (rd_sel !== rd_prev) begin
      check(onehot0(rd_sel), $sformatf("rd_sel %b is not one-hot", rd_sel));
      check(rd_prev == RD_OFF || rd_sel == RD_OFF,
            $sformatf("rd_sel went %b to %b without an all-off clock", rd_prev, rd_sel));
      check(!rst_n || rstb_rows && rows_prev || rd_sel == RD_VSS, "RD left VSS with the rows held in reset");
      rd_since = cycle;
      if (rd_sel == RD_OFF && ref_park_start >= 0 && park_off < 0)
        park_off = cycle - ref_park_start;
      if (rd_sel == RD_VSS && ref_park_start >= 0 && park_vss < 0)
        park_vss = cycle - ref_park_start;
      if (rd_sel == RD_OFF && droop_open_cycle >= 0 && droop_off_at < 0)
        droop_off_at = cycle - droop_open_cycle;
      if (rd_sel == RD_VSS && droop_open_cycle >= 0 && droop_vss_at < 0)
        droop_vss_at = cycle - droop_open_cycle;
    end

    // Pulse starts
    if (img_prev && !rstb_img) begin
      check(rd_sel != RD_OFF && cycle - rd_since >= RD_SETTLE_CLKS,
            "RD not settled when rstb_img fell");
      img_low_at = cycle;
      pd_pulse   = !txb_img;
      log_event((pd_pulse ? EV_PD : EV_FD) | rd_sel);
    end
    if (ref_prev && !rstb_ref) begin
      check(rd_sel != RD_OFF && cycle - rd_since >= RD_SETTLE_CLKS,
            "RD not settled when rstb_ref fell");
      ref_low_at = cycle;
      log_event(EV_REF | rd_sel);
    end
    // The other rows are held in reset only with RD settled at VSS
    if (rows_prev && !rstb_rows) begin
      check(rd_sel == RD_VSS && cycle - rd_since >= RD_SETTLE_CLKS,
            "rstb_rows fell without RD settled at VSS");
      mark("rows-held");
      rows_held_cycle = cycle;
      if (ref_park_start >= 0 && park_rows < 0)
        park_rows = cycle - ref_park_start;
      if (droop_open_cycle >= 0 && droop_rows_at < 0)
        droop_rows_at = cycle - droop_open_cycle;
    end
    if (!rows_prev && rstb_rows)
      mark("rows-free");
    if (!rows_prev && rstb_rows)
      check(!ramp_rstb || ramp_hold, "rows let go during a running ramp");
    if (ref_prev && !rstb_ref && rd_sel == RD_VSS)
      check(!rstb_rows, "reference parked without refreshing the other rows");
    if (tx_prev && !txb_img) begin
      tx_low_at = cycle;
      if (rstb_img) log_event(EV_TX | rd_sel);
    end

    // Pulse ends. rstb_img rising with the transfer gate still on is an HDR
    // exposure's start, which only an HDR row may have, on the held ramp, or
    // the first of an HDR row's two resets after its exposure, which is made
    // under the held signal ramp and opens the reset switch a clock ahead of
    // the transfer gate. The second opens the transfer gate first.
    if (!img_prev && rstb_img) begin
      mark("img-open");
      check(cycle - img_low_at >= PULSE_CLKS, "rstb_img pulse too short");
      if (pd_pulse && !txb_img && (t0_at < 0 || exposure_end_at < t0_at)) begin
        check(hdr_allowed && ramp_rstb && ramp_hold, "exposure started outside an HDR row or off the held ramp");
        t0_at = cycle;
        log_event(EV_T0 | rd_sel);
      end else if (pd_pulse && !txb_img) begin
        check(hdr_allowed && dut.row_hdr && ramp_rstb && ramp_hold,
              "rstb_img released ahead of txb_img outside an HDR row's reset on its held ramp");
        img_first_at = cycle;
        hdr_reset_order.push_back(1);
      end else if (pd_pulse) begin
        check(txb_img && tx_high_at < cycle, "txb_img not released ahead of rstb_img");
        if (dut.row_hdr && t0_at >= 0 && exposure_end_at > t0_at)
          hdr_reset_order.push_back(0);
      end
    end
    if (!ref_prev && rstb_ref) begin
      check(cycle - ref_low_at >= PULSE_CLKS, "rstb_ref pulse too short");
      ref_high_at = cycle;
      if (ramp_rstb && !ramp_hold) begin
        check(conversion == CONV_G_DROOP, "the reference's reset opened on a running ramp outside the droop conversion");
        droop_open_count = ramp_running;
        droop_open_cycle = cycle;
      end
      if (!ramp_rstb && !calibrating && hdr_allowed && events[events.size() - 1] == (EV_REF | RD_VREFL))
        ref_park_start = cycle;
    end
    if (!tx_prev && txb_img) begin
      mark("tx-open");
      check(cycle - tx_low_at >= PULSE_CLKS, "txb_img pulse too short");
      if (img_first_at >= 0) begin
        check(cycle - img_first_at == 1 && ramp_prev && !ramp_rstb && !ramp_hold,
              "dim HDR row's transfer gate not released a clock after its reset, as the held ramp resets");
        img_first_at = -1;
      end
      tx_high_at = cycle;
      if (rstb_img && hold_prev && t0_at >= 0 && exposure_end_at < t0_at) begin
        exposure_end_at  = cycle;
        rows_held_at_end = rd_sel == RD_VSS && !rstb_rows;
      end
    end
    if (!rstb_ref)
      check(rd_sel == rd_prev, "rd_sel moved during a reference reset");

    // The hold only in an HDR row or a G measurement, only on a released ramp,
    // and dropped with the ramp's reset, but for the G scan's one-clock resumes
    if (!hold_prev && ramp_hold) begin
      check(hdr_allowed && !calibrating, "ramp_hold rose outside an HDR row or a G measurement");
      check(ramp_prev && ramp_rstb, "ramp_hold rose on a ramp in reset");
      holding         = 1'b1;
      if (t0_at < 0 && conversion != CONV_G_SCAN)
        hold_rise_at = cycle;
      hold_count_seen = cycle - release_cycle;
      if (conversion == CONV_G_SCAN)
        g_holds.push_back(ramp_running);
      if (resume_at >= 0) begin
        check(cycle - resume_at == 1, $sformatf("the G scan resumed for %0d clocks", cycle - resume_at));
        resume_at = -1;
      end
      log_event(EV_HOLD | rd_sel);
    end
    if (hold_prev && !ramp_hold && ramp_rstb) begin
      check(conversion == CONV_G_SCAN, "ramp_hold fell on a running ramp outside the G scan");
      resume_at = cycle;
      g_resumes++;
      g_read_after_park.push_back(cycle - rows_held_cycle);
    end else if (hold_prev && !ramp_hold) begin
      check(ramp_prev && !ramp_rstb, "ramp_hold fell without the ramp's reset");
      if (t0_at >= 0 && hold_fall_at < t0_at)
        hold_fall_at = cycle;
      if (conversion == CONV_G_SCAN)
        g_read_after_park.push_back(cycle - rows_held_cycle);
    end
    if (ramp_hold && !ramp_rstb)
      check(1'b0, "ramp_hold high with the ramp in reset");

    // Ramp release. A threshold ramp runs with the merged pixel in reset
    // through RD at VRST, every other ramp with the rows held at VSS.
    if (!ramp_prev && ramp_rstb) begin
      check(cycle - ramp_low_at >= RAMP_RESET_CLKS, "ramp held in reset too briefly");
      if (first_release) begin
        check($realtime - reset_rise_ns >= STARTUP_HOLD_NS,
              $sformatf("first release %0.2f us after rst_n", ($realtime - reset_rise_ns) / 1000.0));
        first_release = 1'b0;
      end
      if (calibrating) begin
        check(trim != 8'd0, "calibration conversion at trim 0");
        // the reference FD floats from its reset to the release, so that must be short
        check(cycle - ref_high_at <= 2 * RAMP_RESET_CLKS,
              $sformatf("reference reset ended %0d clocks before the release", cycle - ref_high_at));
      end
      if (rd_sel == RD_VRST && !rstb_img && !txb_img) begin
        check(hdr_allowed && !calibrating, "threshold ramp outside an HDR row");
        threshold_release_at = cycle;
        threshold = 1'b1;
      end else if (rd_sel == RD_VREFL && !rstb_ref) begin
        check(hdr_allowed && !calibrating && rstb_rows, "droop ramp outside a G measurement, or with the rows held");
        threshold = 1'b0;
      end else begin
        threshold = 1'b0;
        // the rows are held at their floor through every ramp
        check(rd_sel == RD_VSS && !rstb_rows, "rows not held in reset at the ramp release");
      end
      case (events[events.size() - 1])
        EV_REF | RD_VREFH:  conversion = CONV_CAL;
        EV_REF | RD_VREFL:  conversion = calibrating ? CONV_CAL : rstb_ref ? CONV_G_LOW : CONV_G_DROOP;
        EV_REF | RD_VSS:    conversion = CONV_G_SCAN;
        EV_FD | RD_VRST:    conversion = CONV_LN_RESET;
        EV_TX | RD_VSS:     conversion = CONV_LN_SIGNAL;
        EV_T0 | RD_VRST:    conversion = CONV_HDR_SIGNAL;
        EV_PD | RD_VRST:    conversion = CONV_HDR_RESET;
        default:            conversion = CONV_OTHER;
      endcase
      log_event(EV_RAMP | rd_sel);
      release_cycle = cycle;
      release_ns    = $realtime - CLK_NS / 2.0;
      fell          = 1'b0;
      holding       = 1'b0;
      ramp_running  = 0;
    end
    if (ramp_rstb && !ramp_hold)
      ramp_running++;

    // Ramp stop. A held ramp has its own checks in the HDR tasks, and every
    // other is judged against the trip that the model saw.
    if (ramp_prev && !ramp_rstb) begin
      mark("ramp-reset");
      ramp_low_at = cycle;
      if (holding && conversion == CONV_HDR_SIGNAL) begin
        // a dim row's signal ramp, held past every trip above the threshold
        check(hold_count_seen == N_TH + 64, $sformatf("signal ramp held at count %0d", hold_count_seen));
        expected_code = fell && fall_ns - release_ns < hold_count_seen * CLK_NS ?
                        $rtoi($ceil((fall_ns - release_ns) / CLK_NS)) + 1 : COUNT_MAX;
        hdr_signal_code = expected_code;
        hdr_signal_ovf  = expected_code >= COUNT_MAX;
        code_check_at = cycle + 2;
        code_expected = expected_code;
      end else if (holding) begin
        check(threshold || conversion == CONV_G_SCAN, "a held ramp outside an HDR row's threshold or the G scan");
      end else begin
        int  duration;
        bit  stops_early;
        bit  overflow;
        duration = cycle - release_cycle;
        expected_code = fell ? $rtoi($ceil((fall_ns - release_ns) / CLK_NS)) + 1 : COUNT_MAX;
        overflow = expected_code >= COUNT_MAX;
        if (overflow) expected_code = COUNT_MAX;
        check(conversion != CONV_OTHER, "a conversion after no reset or transfer");
        stops_early = calibrating || early_stop || conversion == CONV_G_LOW || conversion == CONV_G_DROOP;
        if (stops_early && !overflow)
          check(duration == (expected_code + STOP_DELAY_CLKS + 1 < COUNT_MAX ?
                             expected_code + STOP_DELAY_CLKS + 1 : COUNT_MAX),
                $sformatf("ramp ran %0d clocks for code %0d with the early stop", duration, expected_code));
        else
          check(duration == COUNT_MAX,
                $sformatf("ramp ran %0d clocks, expected the whole window", duration));

        code_check_at = cycle + 2;
        code_expected = expected_code;

        case (conversion)
          CONV_CAL, CONV_LN_RESET, CONV_LN_SIGNAL: begin
            if (conversion != CONV_CAL)
              check(pair_index == (conversion == CONV_LN_SIGNAL), "image conversion out of order");
            if (pair_index == 0) begin
              pair_first_code = expected_code;
              pair_first_ovf  = overflow;
              pair_index      = 1;
            end else begin
              pair_index       = 0;
              pair_second_code = expected_code;
              pair_ovf         = overflow || pair_first_ovf;
              pair_trim        = trim;
              pair_check_at    = cycle + 5;
            end
          end
          CONV_G_LOW: begin
            g_low_code = expected_code;
            g_low_ovf  = overflow;
          end
          CONV_HDR_SIGNAL: begin
            hdr_signal_code = expected_code;
            hdr_signal_ovf  = overflow;
          end
          CONV_G_DROOP:
            g_droop_code = expected_code;
          CONV_HDR_RESET: begin
            hdr_reset_codes.push_back(expected_code);
            hdr_reset_ovfs.push_back(overflow);

            // a row's last conversion shows on code for a clock before its result
            if (hdr_reset_codes.size() == 2) begin
              check(code == expected_code, $sformatf("code %0d after a conversion of %0d", code, expected_code));
              code_check_at = -1;
            end
          end
          default: ;
        endcase
      end
    end
    if (cycle == pair_check_at)
      check_pair();
    if (cycle == code_check_at)
      check(code == code_expected, $sformatf("code %0d after a conversion of %0d", code, code_expected));

    if (!busy_prev && busy && cal_done) begin
      served++;
      mark("busy");
    end
    if (busy_prev && !busy)
      mark("idle");

    ramp_prev = ramp_rstb;
    hold_prev = ramp_hold;
    busy_prev = busy;
    img_prev  = rstb_img;
    tx_prev   = txb_img;
    ref_prev  = rstb_ref;
    rows_prev = rstb_rows;
    rd_prev   = rd_sel;
  end

  // code and cds follow each pair a few clocks after its second conversion
  task automatic check_pair();
    check(code == pair_second_code, $sformatf("code %0d, expected %0d", code, pair_second_code));
    check(cds == pair_second_code - pair_first_code,
          $sformatf("cds %0d, expected %0d", cds, pair_second_code - pair_first_code));
    if (calibrating) begin
      pair_trims.push_back(pair_trim);
      pair_spans.push_back(pair_second_code - pair_first_code);
    end else begin
      check(ovf == pair_ovf, $sformatf("ovf %b, expected %b", ovf, pair_ovf));
    end
  endtask

  task automatic wait_cal_done(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk);
      seen = cal_done === 1'b1;
    end
  endtask

  task automatic wait_busy(input logic value, input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk);
      seen = busy === value;
    end
  endtask

  // A request: hdr, hdr_tint and g_req change a clock after conv falls, so
  // that only the values taken with the request can count

  task automatic request(input bit row_hdr, input int tint, input bit g);
    @(negedge clk);
    hdr      = row_hdr;
    hdr_tint = tint;
    g_req    = g;
    conv     = 1'b1;
    marks.delete();
    mark_cycles.delete();
    repeat (3) @(negedge clk);
    conv = 1'b0;
    @(negedge clk);
    hdr      = !row_hdr;
    hdr_tint = ~hdr_tint;
    g_req    = !g;
  endtask

  // Events from first to last against the expected list
  int expected[$];

  function automatic bit sequence_is(input int first, input int last);
    if (last - first != expected.size())
      return 1'b0;
    for (int i = 0; i < expected.size(); i++)
      if (events[first + i] != expected[i])
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic expect_image();
    expected = '{EV_REF | RD_VSS, EV_FD | RD_VRST, EV_RAMP | RD_VSS, EV_TX | RD_VSS, EV_RAMP | RD_VSS,
                 EV_PD | RD_VRST, EV_FD | RD_VSS};
  endtask

  function automatic string event_name(input int entry);
    string rd;
    case (entry & 4'hf)
      RD_VRST:  rd = "VRST";
      RD_VREFH: rd = "VREFH";
      RD_VREFL: rd = "VREFL";
      RD_VSS:   rd = "VSS";
      default:  rd = "off";
    endcase
    case (entry & ~4'hf)
      EV_PD:   return {"pd/", rd};
      EV_FD:   return {"fd/", rd};
      EV_REF:  return {"ref/", rd};
      EV_TX:   return {"tx/", rd};
      EV_RAMP: return {"ramp/", rd};
      EV_HOLD: return {"hold/", rd};
      EV_T0:   return {"t0/", rd};
      default: return "?";
    endcase
  endfunction

  // Events and other edges of one job in clocks from the edge that took its
  // request (busy rising)
  task automatic print_timeline(input int first, input int last);
    string line = "  clocks from busy:";
    int    start = -1;
    for (int i = 0; i < marks.size(); i++)
      if (start < 0 && marks[i] == "busy")
        start = mark_cycles[i];
    for (int i = first; i < last; i++)
      line = {line, $sformatf(" %s@%0d", event_name(events[i]), event_cycles[i] - start)};
    $display("%s", line);
    line = "  and:";
    for (int i = 0; i < marks.size(); i++)
      if (mark_cycles[i] <= event_cycles[last - 1] + 60)
        line = {line, $sformatf(" %s@%0d", marks[i], mark_cycles[i] - start)};
    $display("%s", line);
  endtask

  // Where the last job ended, for a request that waited for it
  int  job_end_events;
  int  job_end_served;

  task automatic job_ended();
    job_end_events = events.size();
    job_end_served = served;
  endtask

  // A conversion served from a waiting request, with the image sequence
  task automatic served_image(input string what);
    int  start_events;
    int  start_count;
    int  end_events;
    bit  seen;
    start_events = job_end_events;
    start_count  = job_end_served;
    wait_busy(1'b1, 10, seen);
    check(seen, $sformatf("the request made during %s was not served when it ended", what));
    if (seen) begin
      wait_busy(1'b0, 5000, seen);
      end_events = events.size();
      check(seen, "served conversion did not finish");
      job_ended();
      check(served == start_count + 1, $sformatf("%0d jobs served, expected %0d", served, start_count + 1));
      expect_image();
      check(sequence_is(start_events, end_events), $sformatf("image sequence of the request made during %s", what));
      repeat (6) @(negedge clk);
    end
  endtask

  // HDR row: the expected pixel and G, the comp that the testbench drives,
  // and the checks once the row has ended
  int  pixel_kind;
  int  release_n;
  int  signal_code;
  int  reset_dim_code;
  int  reset_release_code;
  int  g_shown;
  int  droop_shown;
  bit  with_g;
  bit  g_measured;
  int  row_tint;
  int  row_start_events;
  int  row_start_served;
  int  g_before;
  bit  g_edge_before;

  // A driver left waiting by a row that went wrong stops at its next step
  int  driver_id = 0;

  // G measurement with comp forced: k_L from the model, each scan step released
  // while its trial G (k_L less its count) is at least g_shown, and k'' at
  // k_L - droop_shown
  task automatic drive_g(input int id);
    @(posedge ramp_rstb);
    @(negedge ramp_rstb);
    @(posedge ramp_rstb);
    if (id != driver_id) return;
    force comp = 1'b1;
    forever begin
      @(negedge rstb_ref or negedge ramp_rstb);
      if (id != driver_id) return;
      if (!ramp_rstb) break;
      #(CLK_NS / 2);
      if (rd_sel == RD_VREFH)
        force comp = 1'b0;
      else if (rd_sel == RD_VREFL && g_low_code - ramp_running >= g_shown)
        force comp = 1'b1;
      else if (rd_sel == RD_VREFL)
        force comp = 1'b0;
    end
    force_trip(id, g_low_code - droop_shown);
    #(FORCE_RELEASE_NS);
    if (id != driver_id) return;
    release comp;
  endtask

  // comp high once the ramp before has reset, as the model has it, then a
  // trip forced at a code on the next ramp (none for code 0) and that ramp's end
  task automatic force_trip(input int id, input int trip_code);
    #(FORCE_RELEASE_NS);
    if (id != driver_id) return;
    force comp = 1'b1;
    @(posedge ramp_rstb);
    if (id != driver_id) return;
    if (trip_code > 0) begin
      #((trip_code - 1.5) * CLK_NS);
      force comp = 1'b0;
    end
    @(negedge ramp_rstb);
  endtask

  // comp low on the held threshold until the release, forced high for an early
  // pixel, and the trips of the three conversions after the exposure forced:
  // S at signal_code for a pixel that has not released, then R_dim and R_rel
  task automatic drive_row(input int id);
    while (calibrating)
      @(negedge clk);
    if (with_g && g_shown != MODEL_G)
      drive_g(id);
    do
      @(posedge ramp_hold);
    while (rd_sel != RD_VRST);
    if (id != driver_id) return;
    #(CLK_NS / 2);
    if (pixel_kind == EARLY)
      force comp = 1'b1;
    else
      force comp = 1'b0;
    @(posedge rstb_img);
    if (id != driver_id) return;
    if (pixel_kind == RELEASE) begin
      #(release_n * CLK_NS + 10.0);
      force comp = 1'b1;
    end
    @(posedge txb_img);
    force_trip(id, pixel_kind == RELEASE ? 0 : signal_code);
    force_trip(id, reset_dim_code);
    force_trip(id, reset_release_code);
    #(FORCE_RELEASE_NS);
    if (id != driver_id) return;
    release comp;
  endtask

  task automatic hdr_start(input int tint, input int kind, input int n, input int s_code, input bit g_request,
                           input int g_value, input int droop = 5);
    pixel_kind         = kind;
    release_n          = n;
    signal_code        = s_code;
    reset_dim_code     = 150;
    reset_release_code = 141;
    g_shown            = g_value;
    droop_shown        = droop;
    with_g             = g_request || g_auto && !g_measured;
    row_tint           = tint;
    row_start_events   = events.size();
    row_start_served   = served;
    g_before           = g_found;
    g_edge_before      = g_edge;
    g_low_code         = -1;
    g_droop_code       = -1;
    g_resumes          = 0;
    g_holds.delete();
    g_read_after_park.delete();
    hdr_reset_codes.delete();
    hdr_reset_ovfs.delete();
    hdr_reset_order.delete();
    ref_park_start       = -1;
    park_off             = -1;
    park_vss             = -1;
    park_rows            = -1;
    droop_open_cycle     = -1;
    droop_open_count     = -1;
    droop_off_at         = -1;
    droop_vss_at         = -1;
    droop_rows_at        = -1;
    threshold_release_at = -1;
    hold_rise_at         = -1;
    t0_at                = -1;
    exposure_end_at      = -1;
    hold_fall_at         = -1;
    hdr_signal_code      = -1;
    hdr_allowed          = 1'b1;
    driver_id++;
    fork
      drive_row(driver_id);
    join_none
  endtask

  // The model's answer to one scan step: the reference reset to VREFL under
  // the ramp held at count n releases the column when the held ramp lies above
  // its static trip, which the droop between n and the fit's hold moves
  function automatic bit model_releases(input int n);
    real running, held, level;
    running = analog.ramp_level(n * CLK_NS * 1e-9, trim);
    held    = running + analog.hold_step;
    level   = analog.trip_level(analog.reset_level(VREFL)) + analog.static_trip_shift
              + analog.trip_droop * (analog.ramp_level(N_TH * CLK_NS * 1e-9, trim) - running);
    return held >= level;
  endfunction

  // The model's G at the threshold: the code of a node that releases exactly
  // at the held threshold, less N_TH (mean over the trip's phase)
  function automatic real model_threshold_g();
    real held;
    held = analog.ramp_level(N_TH * CLK_NS * 1e-9, trim) + analog.hold_step;
    return 1e9 * analog.trip_time(held - analog.static_trip_shift, trim) / CLK_NS + 1.5 - N_TH;
  endfunction

  task automatic hdr_finish(input string name);
    int  end_events;
    int  exposure;
    int  top;
    int  steps;
    int  steps_run;
    int  first_hold;
    int  expected_low;
    int  expected_g;
    int  star;
    bit  expected_edge;
    bit  release_step;
    int  reset_dim, reset_release;
    bit  reset_dim_ovf, reset_release_ovf;
    real threshold_g;
    bit  seen;

    wait_busy(1'b1, 20, seen);
    check(seen, $sformatf("%s: the HDR request did not start", name));
    if (seen) begin
      wait_busy(1'b0, 40000, seen);
      end_events = events.size();
      check(seen, $sformatf("%s: HDR row did not finish", name));
    end
    hdr_allowed = 1'b0;
    driver_id++;
    release comp;
    if (!seen)
      return;
    job_ended();
    exposure = TINT_BASE_CLKS << row_tint;
    check(served == row_start_served + 1, $sformatf("%s: %0d jobs served", name, served - row_start_served));
    check(rd_sel == RD_VSS && !rstb_rows && rstb_img && txb_img && rstb_ref && !ramp_rstb && !ramp_hold,
          $sformatf("%s: pixels and rows not parked after the row", name));
    repeat (6) @(negedge clk);

    // The scan as it should run: from G_hi down, one count a step, while the
    // step releases and steps are left
    steps_run = 0;
    if (with_g) begin
      top   = g_load ? g_in + G_FINE_ABOVE : G_TOP;
      steps = g_load ? G_FINE_STEPS : G_STEPS;
      first_hold    = g_low_code - top;
      expected_low  = top;
      star          = first_hold;
      expected_edge = 1'b0;
      for (int i = 0; i < steps; i++) begin
        steps_run++;
        release_step = g_shown == MODEL_G ? model_releases(first_hold + i) : top - i >= g_shown;
        if (!release_step) begin
          expected_edge = i == 0;
          break;
        end
        expected_low = top - i;
        star         = first_hold + i;
        expected_edge = i == steps - 1;
      end
    end

    // Sequence: the G measurement (k_L, the scan's park and held ramp, its
    // steps, the droop conversion), the reference's park, merged reset and
    // threshold ramp, t0, the signal conversion, the merged reset under the
    // held signal ramp and its conversion, the merged reset again and its
    // conversion, and the park
    expected.delete();
    if (with_g) begin
      expected = '{EV_REF | RD_VREFL, EV_RAMP | RD_VSS, EV_REF | RD_VSS, EV_RAMP | RD_VSS, EV_HOLD | RD_VSS};
      for (int i = 0; i < steps_run; i++) begin
        expected.push_back(EV_REF | RD_VREFH);
        expected.push_back(EV_REF | RD_VREFL);
        if (i < steps_run - 1)
          expected.push_back(EV_HOLD | RD_VSS);
      end
      expected.push_back(EV_REF | RD_VREFL);
      expected.push_back(EV_RAMP | RD_VREFL);
    end
    expected.push_back(EV_REF | RD_VSS);
    expected.push_back(EV_PD | RD_VRST);
    expected.push_back(EV_RAMP | RD_VRST);
    expected.push_back(EV_HOLD | RD_VRST);
    expected.push_back(EV_T0 | RD_VRST);
    expected.push_back(EV_RAMP | RD_VSS);
    expected.push_back(EV_HOLD | RD_VSS);
    expected.push_back(EV_PD | RD_VRST);
    expected.push_back(EV_RAMP | RD_VSS);
    expected.push_back(EV_PD | RD_VRST);
    expected.push_back(EV_RAMP | RD_VSS);
    expected.push_back(EV_FD | RD_VSS);
    check(sequence_is(row_start_events, end_events), $sformatf("%s: HDR row sequence", name));

    // Timing of the threshold and the exposure
    check(hold_rise_at - threshold_release_at == N_TH,
          $sformatf("%s: ramp held %0d clocks after its release", name, hold_rise_at - threshold_release_at));
    check(t0_at - hold_rise_at == HOLD_SETTLE_CLKS,
          $sformatf("%s: t0 %0d clocks after the hold", name, t0_at - hold_rise_at));
    check(exposure_end_at - t0_at == exposure,
          $sformatf("%s: exposure of %0d clocks at hdr_tint %0d", name, exposure_end_at - t0_at, row_tint));
    check(hold_fall_at == exposure_end_at, $sformatf("%s: hold dropped away from the exposure's end", name));
    check(rows_held_at_end, $sformatf("%s: rows not held at VSS through the exposure", name));

    // Every row: the signal conversion, then R_dim from a reset that opens the
    // reset switch first, then R_rel from one that opens the transfer gate first
    check(hdr_signal_code >= 0, $sformatf("%s: no signal conversion", name));
    check(hdr_reset_codes.size() == 2 && hdr_reset_order.size() == 2 && hdr_reset_order[0] == 1 &&
          hdr_reset_order[1] == 0, $sformatf("%s: %0d reset conversions and %0d merged resets after the exposure",
                                             name, hdr_reset_codes.size(), hdr_reset_order.size()));
    reset_dim         = hdr_reset_codes.size() > 0 ? hdr_reset_codes[0] : -1;
    reset_release     = hdr_reset_codes.size() > 1 ? hdr_reset_codes[1] : -1;
    reset_dim_ovf     = hdr_reset_ovfs.size() > 0 ? hdr_reset_ovfs[0] : 1'b0;
    reset_release_ovf = hdr_reset_ovfs.size() > 1 ? hdr_reset_ovfs[1] : 1'b0;
    check(reset_dim == reset_dim_code && reset_release == reset_release_code,
          $sformatf("%s: R_dim %0d, R_rel %0d, forced %0d and %0d", name, reset_dim, reset_release,
                    reset_dim_code, reset_release_code));
    if (pixel_kind != RELEASE && signal_code > 0)
      check(hdr_signal_code == signal_code, $sformatf("%s: signal code %0d, forced %0d", name, hdr_signal_code,
                                                      signal_code));
    if (pixel_kind == RELEASE || signal_code == 0)
      check(hdr_signal_code == COUNT_MAX && hdr_signal_ovf,
            $sformatf("%s: signal code %0d without a trip on the signal ramp", name, hdr_signal_code));

    // Results, R chosen by this column's own flag
    check(released == (pixel_kind == RELEASE) && early == (pixel_kind == EARLY),
          $sformatf("%s: released %b, early %b", name, released, early));
    check(hdr_count == (pixel_kind == RELEASE ? release_n : 0),
          $sformatf("%s: hdr_count %0d, expected %0d", name, hdr_count, pixel_kind == RELEASE ? release_n : 0));
    check(hdr_signal == hdr_signal_code, $sformatf("%s: hdr_signal %0d, S %0d", name, hdr_signal, hdr_signal_code));
    if (pixel_kind == RELEASE) begin
      check(code == reset_release && hdr_reset == reset_release,
            $sformatf("%s: code %0d, hdr_reset %0d for a released pixel, R_rel %0d", name, code, hdr_reset,
                      reset_release));
      check(cds == 0 && ovf == reset_release_ovf, $sformatf("%s: cds %0d, ovf %b on a released pixel", name, cds, ovf));
    end else begin
      check(code == reset_dim && hdr_reset == reset_dim,
            $sformatf("%s: code %0d, hdr_reset %0d for a pixel that did not release, R_dim %0d", name, code,
                      hdr_reset, reset_dim));
      check(cds == hdr_signal_code - reset_dim,
            $sformatf("%s: cds %0d, expected S - R_dim = %0d - %0d", name, cds, hdr_signal_code, reset_dim));
      check(ovf == (hdr_signal_ovf || reset_dim_ovf), $sformatf("%s: ovf %b", name, ovf));
    end

    // G measurement: the scan's holds one count apart from k_L - G_hi, each
    // resume one clock, each read a clock after the step's park, the droop
    // conversion's reset opened at N_TH - N* and parked as after a pulse, and
    // G = G_L + k_L - k'' clipped
    if (with_g) begin
      check(g_holds.size() == steps_run && g_resumes == steps_run - 1,
            $sformatf("%s: %0d scan holds and %0d resumes for %0d steps", name, g_holds.size(), g_resumes,
                      steps_run));
      for (int i = 0; i < g_holds.size(); i++)
        check(g_holds[i] == first_hold + i,
              $sformatf("%s: scan step %0d held at count %0d, k_L %0d, G_hi %0d", name, i, g_holds[i], g_low_code,
                        top));
      check(g_read_after_park.size() == steps_run, $sformatf("%s: %0d scan reads", name, g_read_after_park.size()));
      foreach (g_read_after_park[i])
        check(g_read_after_park[i] == 1, $sformatf("%s: step %0d read %0d clocks after its park", name, i,
                                                   g_read_after_park[i]));
      check(g_low == expected_low && g_edge == expected_edge,
            $sformatf("%s: G_L %0d, g_edge %b, expected %0d and %b", name, g_low, g_edge, expected_low,
                      expected_edge));
      check(droop_open_count == N_TH - star,
            $sformatf("%s: droop conversion's reset opened at count %0d, N* %0d", name, droop_open_count, star));
      check(park_off > 0 && droop_off_at == park_off && droop_vss_at == park_vss && droop_rows_at == park_rows,
            $sformatf("%s: droop park at +%0d, +%0d, +%0d clocks, a park after a pulse at +%0d, +%0d, +%0d", name,
                      droop_off_at, droop_vss_at, droop_rows_at, park_off, park_vss, park_rows));
      if (g_shown != MODEL_G)
        check(g_droop_code == g_low_code - droop_shown,
              $sformatf("%s: k'' %0d, forced %0d", name, g_droop_code, g_low_code - droop_shown));
      check(g_droop == g_low_code - g_droop_code,
            $sformatf("%s: droop term %0d, k_L %0d, k'' %0d", name, g_droop, g_low_code, g_droop_code));
      expected_g = expected_low + g_low_code - g_droop_code;
      expected_g = expected_g < 0 ? 0 : expected_g > G_TOP ? G_TOP : expected_g;
      check(g_found == expected_g, $sformatf("%s: G %0d, expected %0d", name, g_found, expected_g));
      if (g_shown == MODEL_G) begin
        threshold_g = model_threshold_g();
        check(abs_real(g_found - threshold_g) <= 2.0,
              $sformatf("%s: G %0d against the model's %0.2f at the threshold", name, g_found, threshold_g));
        $display("  G on the model: k_L %0d, G_L %0d, k'' %0d, G %0d, %0.2f at the threshold", g_low_code, g_low,
                 g_droop_code, g_found, threshold_g);
      end
      g_measured = 1'b1;
    end else begin
      check(g_found == g_before && g_edge == g_edge_before, $sformatf("%s: G changed without a measurement", name));
    end

    $display("  hdr %s: T_INT %0d, hdr_count %0d, released %b, early %b, code %0d, cds %0d, ovf %b, S %0d, R %0d, G %0d (G_L %0d, droop %0d), g_edge %b",
             name, exposure, hdr_count, released, early, code, cds, ovf, hdr_signal, hdr_reset, g_found, g_low,
             g_droop, g_edge);
    print_timeline(row_start_events, end_events);
  endtask

  task automatic hdr_row(input string name, input int tint, input int kind, input int n, input int s_code,
                         input bit g_request, input int g_value, input bit stop_early, input int droop = 5);
    early_stop = stop_early;
    hdr_start(tint, kind, n, s_code, g_request, g_value, droop);
    request(1'b1, tint, g_request);
    hdr_finish(name);
  endtask

  // Reset and the whole power-up search. A request made while the search
  // runs must wait for it and be served when it ends.
  task automatic calibrate(input string name, input real gain, input bit load, input logic [7:0] load_value,
                           input int busy_conv);
    int  bits;
    int  pairs;
    int  final_trim;
    int  k;
    int  error_k, error_k1;
    real span;
    real search_end_ns;
    int  measured;
    int  best;
    int  half;
    int  window_low;
    int  window_high;
    int  cal_events;
    bit  seen;

    $display("case %s: gain %0.3f, trim_load %b, trim_in %0d", name, gain, load, load_value);
    analog.gain  = gain;
    analog.photo = 0.0;
    trim_load    = load;
    trim_in      = load_value;
    early_stop   = 1'b0;
    conv         = 1'b0;

    @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    check(trim == 8'd0 && ramp_rstb == 1'b0 && ramp_hold == 1'b0 && rstb_img && txb_img && rstb_ref &&
          rd_sel == RD_OFF && !cal_done && busy && !ovf && code == 10'd0 && cds == 11'sd0 && hdr_count == 12'd0 &&
          status == 12'b0100_0000_0000, "outputs in reset");

    events.delete();
    event_cycles.delete();
    pair_trims.delete();
    pair_spans.delete();
    pair_index    = 0;
    served        = 0;
    g_measured    = 1'b0;
    calibrating   = 1'b1;
    first_release = 1'b1;
    ramp_low_at   = cycle;
    rst_n         = 1'b1;
    reset_rise_ns = $realtime;

    if (busy_conv != NO_REQUEST) begin
      repeat (3000) @(negedge clk);
      if (busy_conv == HDR_REQUEST) begin
        hdr_start(1, RELEASE, 200, 0, 1'b0, 23);
        request(1'b1, 1, 1'b0);
      end else begin
        request(1'b0, 0, 1'b0);
      end
    end

    wait_cal_done(20000, seen);
    cal_events = events.size();
    job_ended();
    check(seen, "calibration did not finish");
    if (seen) begin
      search_end_ns = $realtime;
      check(!busy, "busy with cal_done");
      repeat (6) @(negedge clk);
      calibrating = 1'b0;

      // Start-up parking, then the first reference reset at VREFH
      check(cal_events > 4 && events[0] == (EV_PD | RD_VRST) && events[1] == (EV_FD | RD_VSS) &&
            events[2] == (EV_REF | RD_VSS) && events[3] == (EV_REF | RD_VREFH),
            "start-up sequence");

      // Every pair is VREFH, ramp, VREFL, ramp, and the reference is parked last
      bits  = load ? dut.FINE_BITS : 8;
      pairs = pair_trims.size();
      for (int i = 0; i < pairs; i++)
        check(events[3 + 4 * i] == (EV_REF | RD_VREFH) && events[4 + 4 * i] == (EV_RAMP | RD_VSS) &&
              events[5 + 4 * i] == (EV_REF | RD_VREFL) && events[6 + 4 * i] == (EV_RAMP | RD_VSS),
              $sformatf("reference pair %0d sequence", i));
      check(cal_events == 4 + 4 * pairs && events[3 + 4 * pairs] == (EV_REF | RD_VSS),
            "reference parked after the search");
      check(busy_conv != NO_REQUEST || rd_sel == RD_VSS && !rstb_rows, "rows not held after the search");

      // Final choice between k and k + 1
      final_trim = trim;
      if (pairs == bits + 2) begin
        k        = pair_trims[pairs - 2];
        error_k  = pair_spans[pairs - 2] - SPAN_TARGET;
        error_k1 = pair_spans[pairs - 1] - SPAN_TARGET;
        if (error_k < 0) error_k = -error_k;
        if (error_k1 < 0) error_k1 = -error_k1;
        check(pair_trims[pairs - 1] == k + 1, "final pair not at k + 1");
        check(final_trim == (error_k1 < error_k ? k + 1 : k), "final choice of k or k + 1");
      end else begin
        check(pairs == bits + 1 && pair_trims[pairs - 1] == 255 && final_trim == 255,
              $sformatf("%0d pairs, final trim %0d", pairs, final_trim));
      end

      // A fine search whose window misses the best trim ends at the window's nearer end
      best = best_trim();
      if (load) begin
        half        = 1 << (bits - 1);
        window_low  = load_value < half ? 0 : load_value - half > 256 - 2 * half ? 256 - 2 * half : load_value - half;
        window_high = window_low + 2 * half > 255 ? 255 : window_low + 2 * half;
      end else begin
        window_low  = 0;
        window_high = 255;
      end
      span = true_span(final_trim);
      if (best < window_low || best > window_high) begin
        check(final_trim == (best < window_low ? window_low : window_high),
              $sformatf("final trim %0d, not the end of window %0d to %0d nearest trim %0d",
                        final_trim, window_low, window_high, best));
      end else begin
        check(abs_real(span - SPAN_TARGET) <= SPAN_TOLERANCE,
              $sformatf("span %0.2f codes at trim %0d", span, final_trim));
        measured = -1;
        for (int i = 0; i < pairs; i++)
          if (pair_trims[i] == final_trim)
            measured = pair_spans[i];
        check(abs_real(measured - SPAN_TARGET) <= SPAN_TOLERANCE,
              $sformatf("measured span %0d at trim %0d", measured, final_trim));
      end
      $display("  trim %0d after %0d pairs in %0.0f clocks, span %0.2f codes (model), %0d measured",
               final_trim, pairs, (search_end_ns - reset_rise_ns) / CLK_NS, span, measured);

      if (busy_conv == LN_REQUEST) begin
        served_image("the search");
      end else if (busy_conv == HDR_REQUEST) begin
        row_start_events = cal_events;
        row_start_served = served - 1;
        hdr_finish("requested during the search, G by g_auto");
      end
    end
  endtask

  // One image conversion. busy_conv asks again half-way, and that request
  // must be served once this conversion ends.
  int  image_code;
  int  image_cds;
  bit  image_g_req = 1'b0;

  task automatic image(input real photo, input bit stop_early, input int levels, input bit busy_conv);
    int  start_events;
    int  end_events;
    int  start_count;
    real expected_cds;
    bit  seen;

    analog.photo = photo;
    early_stop   = stop_early;
    start_count  = served;
    start_events = events.size();
    request(1'b0, 0, image_g_req);

    wait_busy(1'b1, 10, seen);
    check(seen, "conv did not start a conversion");

    if (seen && busy_conv) begin
      repeat (600) @(negedge clk);
      request(1'b0, 0, 1'b0);
    end

    if (seen) begin
      wait_busy(1'b0, 5000, seen);
      end_events = events.size();
      check(seen, "image conversion did not finish");
      job_ended();
    end
    if (seen) begin
      // Reference parked first, then reset, transfer and the park of both FDs
      check(end_events > start_events && events[start_events] == (EV_REF | RD_VSS),
            "reference not parked before the image conversion");
      expect_image();
      check(sequence_is(start_events, end_events), "image conversion sequence");
      check(busy_conv || rd_sel == RD_VSS && !rstb_rows, "rows not held after the image conversion");
      image_code = code;
      image_cds  = cds;

      expected_cds = codes_between(analog.reset_level(VRST) + analog.reset_offset,
                                   analog.reset_level(VRST) + analog.reset_offset - photo, trim);
      if (levels == SIGNAL_BELOW) begin
        check(ovf && code == COUNT_MAX, $sformatf("signal below the window gave code %0d, ovf %b", code, ovf));
      end else if (levels == RESET_BELOW) begin
        check(ovf, "reset level below the window without ovf");
      end else begin
        check(!ovf, "ovf on a level inside the window");
        check(abs_real(cds - expected_cds) <= 1.5,
              $sformatf("cds %0d for %0.0f mV, expected %0.1f", cds, photo * 1000.0, expected_cds));
      end
      $display("  image %0.0f mV, early_stop %b: code %0d, cds %0d, ovf %b",
               photo * 1000.0, stop_early, code, cds, ovf);

      if (busy_conv)
        served_image("a conversion");
      else
        repeat (6) @(negedge clk);
    end
  endtask

  int nominal;
  int fine_half;
  real saturating_gain;
  int ln_code;
  int ln_cds;

  // The same image row before and after HDR rows
  task automatic image_unchanged(input string after);
    image(0.200, 1'b0, IN_WINDOW, 1'b0);
    check(image_code == ln_code && image_cds == ln_cds,
          $sformatf("image row after %s: code %0d, cds %0d, before %0d, %0d", after, image_code, image_cds,
                    ln_code, ln_cds));
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params))
      $fatal(1, "no +params= file for the model");
    analog.load(params);
    analog.gain = 1.0;
    nominal = best_trim();
    saturating_gain = true_span(255) / 257.0;
    fine_half = 1 << (dut.FINE_BITS - 1);
    $display("model: best trim %0d at unit gain", nominal);
    monitoring = 1'b1;

    calibrate("nominal", 1.00, 1'b0, 8'd0, LN_REQUEST);
    image(0.200, 1'b0, IN_WINDOW, 1'b1);
    image(0.200, 1'b1, IN_WINDOW, 1'b0);
    image(0.500, 1'b0, IN_WINDOW, 1'b0);
    image(1.100, 1'b0, SIGNAL_BELOW, 1'b0);
    image(0.800, 1'b1, SIGNAL_BELOW, 1'b0);
    analog.reset_offset = -1.0;
    image(-0.800, 1'b0, RESET_BELOW, 1'b0);
    analog.reset_offset = 0.0;

    // Slow, cold, 3.6 V: rows let go after a short park would trip inside the
    // window, near code 850, and only rows held at VSS stay beyond its end
    analog.rows_float = 1.60;
    analog.rows_held  = 1.48;
    image(1.100, 1'b0, SIGNAL_BELOW, 1'b0);
    image(1.100, 1'b1, SIGNAL_BELOW, 1'b0);
    image(0.500, 1'b0, IN_WINDOW, 1'b0);
    analog.rows_float = 1.45;
    analog.rows_held  = 1.45;

    // HDR rows between image rows, which must keep their codes. comp is driven
    // here in every HDR row, so the rows need nothing of the model's HDR side,
    // and so is every G measurement but those that the model answers.
    $display("case HDR rows");
    image(0.200, 1'b0, IN_WINDOW, 1'b0);
    ln_code = image_code;
    ln_cds  = image_cds;
    g_auto  = 1'b1;
    hdr_row("release at the first clock, G by g_auto on the model", 2, RELEASE, 0, 0, 1'b0, MODEL_G, 1'b0);
    hdr_row("release at T_INT - 1", 0, RELEASE, 511, 0, 1'b0, 0, 1'b0);
    image_unchanged("two HDR rows");
    hdr_row("dim", 1, DIM, 0, 420, 1'b0, 0, 1'b0);
    image_g_req = 1'b1;
    image_unchanged("a dim HDR row, g_req high");
    image_g_req = 1'b0;
    hdr_row("n = 4095", 3, RELEASE, 4095, 0, 1'b0, 0, 1'b0);
    hdr_row("dim at 4096", 3, DIM, 0, 300, 1'b0, 0, 1'b0);
    hdr_row("dim at 2048, early stop", 2, DIM, 0, 250, 1'b0, 0, 1'b1);
    hdr_row("release at 300", 1, RELEASE, 300, 0, 1'b0, 0, 1'b1);
    hdr_row("release at 1000 of 2048", 2, RELEASE, 1000, 0, 1'b0, 0, 1'b0);
    hdr_row("early", 0, EARLY, 0, 0, 1'b0, 0, 1'b0);
    hdr_row("dim, signal below the window", 0, DIM, 0, 0, 1'b0, 0, 1'b0);
    hdr_row("release after a signal below the window", 0, RELEASE, 20, 0, 1'b0, 0, 1'b0);
    image_unchanged("the HDR rows");

    // G refined on the model around its own G_L with g_load
    g_load = 1'b1;
    g_in   = g_low;
    hdr_row("G on the model with g_load", 0, DIM, 0, 380, 1'b1, MODEL_G, 1'b0);

    // G on request over the whole window and at either end, and clipped
    g_load = 1'b0;
    hdr_row("G 40 by g_req", 0, RELEASE, 100, 0, 1'b1, 40, 1'b0);
    hdr_row("G 62", 0, DIM, 0, 350, 1'b1, 62, 1'b0, 0);
    hdr_row("G 1", 0, RELEASE, 50, 0, 1'b1, 1, 1'b1, 9);
    hdr_row("G below the window", 0, RELEASE, 100, 0, 1'b1, -5, 1'b0, 2);
    hdr_row("G 0", 0, RELEASE, 100, 0, 1'b1, 0, 1'b0);
    hdr_row("G above the window", 0, RELEASE, 100, 0, 1'b1, 70, 1'b0);
    hdr_row("G 63", 0, RELEASE, 100, 0, 1'b1, 63, 1'b0, 3);
    hdr_row("no G after the measurement", 0, RELEASE, 100, 0, 1'b0, 0, 1'b0);

    // G with g_load: inside the eight steps from g_in + 4 down to g_in - 3,
    // on their edges, beyond them, and clipped at either end of G
    g_load = 1'b1;
    g_in   = 6'd20;
    hdr_row("g_in 20, G 20", 0, RELEASE, 100, 0, 1'b1, 20, 1'b0);
    hdr_row("g_in 20, G 24", 0, DIM, 0, 300, 1'b1, 24, 1'b0, -2);
    hdr_row("g_in 20, G above the window", 0, RELEASE, 100, 0, 1'b1, 25, 1'b0);
    hdr_row("g_in 20, G 18", 0, RELEASE, 100, 0, 1'b1, 18, 1'b1);
    hdr_row("g_in 20, G at the window's foot", 0, RELEASE, 100, 0, 1'b1, 17, 1'b0);
    g_in = 6'd0;
    hdr_row("g_in 0, G below zero", 0, RELEASE, 100, 0, 1'b1, -10, 1'b0, 2);
    g_in = 6'd63;
    hdr_row("g_in 63, G above 63", 0, DIM, 0, 400, 1'b1, 66, 1'b0, 5);
    g_load = 1'b0;

    // An image request during an HDR row waits for it
    early_stop = 1'b0;
    hdr_start(1, RELEASE, 700, 0, 1'b0, 0);
    request(1'b1, 1, 1'b0);
    repeat (1200) @(negedge clk);
    analog.photo = 0.200;
    request(1'b0, 0, 1'b0);
    hdr_finish("with an image request waiting");
    served_image("an HDR row");
    check(code == ln_code && cds == ln_cds, "image row served after an HDR row changed its codes");
    g_auto = 1'b0;

    calibrate("fast ramp", 1.10, 1'b0, 8'd0, NO_REQUEST);
    image(0.200, 1'b1, IN_WINDOW, 1'b0);

    // An HDR request during the search waits, and g_auto measures G first
    g_auto = 1'b1;
    calibrate("slow ramp", 0.87, 1'b0, 8'd0, HDR_REQUEST);
    image(0.200, 1'b0, IN_WINDOW, 1'b0);
    g_auto = 1'b0;

    // A ramp this slow needs a trim just above 255, so the search stops there
    calibrate("trim at 255", saturating_gain, 1'b0, 8'd0, NO_REQUEST);
    image(0.200, 1'b0, IN_WINDOW, 1'b0);
    hdr_row("without g_auto after calibration", 0, DIM, 0, 400, 1'b0, 0, 1'b0);

    // Fine search: trim_in off by the most the window holds, either way, and a
    // trim_in so far off that the search ends on the window's edge
    calibrate("trim_load below", 1.00, 1'b1, 8'(nominal - fine_half + 1), NO_REQUEST);
    image(0.200, 1'b1, IN_WINDOW, 1'b0);
    calibrate("trim_load above", 1.00, 1'b1, 8'(nominal + fine_half - 1), NO_REQUEST);
    calibrate("trim_load beyond", 1.00, 1'b1, 8'(nominal + fine_half + 3), NO_REQUEST);
    calibrate("trim_load at 255", saturating_gain, 1'b1, 8'd253, NO_REQUEST);

    check(output_glitches == 0, $sformatf("%0d output changes away from a clock edge", output_glitches));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
