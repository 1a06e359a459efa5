// Self-checking testbench of atrip_ctrl around a behavioural column

`timescale 1ns/1ps

module atrip_ctrl_tb;

  localparam real CLK_NS = 50.0;

  localparam int COUNT_MAX         = 880;
  localparam int STOP_DELAY_CLKS   = 8;
  localparam int PULSE_CLKS        = 20;
  localparam int RD_SETTLE_CLKS    = 10;
  localparam int RAMP_RESET_CLKS   = 40;
  localparam real STARTUP_HOLD_NS  = 25000.0;
  localparam int SPAN_TARGET       = 256;
  localparam real SPAN_TOLERANCE   = 1.7;
  localparam real VRST             = 2.3;
  localparam real VREFH            = 2.3;
  localparam real VREFL            = 2.044;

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

  // Image cases
  localparam int IN_WINDOW    = 0;
  localparam int SIGNAL_BELOW = 1;
  localparam int RESET_BELOW  = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       conv = 1'b0;
  logic       trim_load = 1'b0;
  logic [7:0] trim_in = 8'd0;
  logic       early_stop = 1'b0;
  logic       comp;

  logic [7:0]         trim;
  logic               ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [3:0]         rd_sel;
  logic [9:0]         code;
  logic signed [10:0] cds;
  logic               cal_done, busy, ovf;

  always #(CLK_NS / 2) clk = ~clk;

  atrip_ctrl dut (
    .clk, .rst_n, .comp, .conv, .hdr(1'b0), .hdr_tint(2'd0), .g_req(1'b0), .g_auto(1'b0),
    .trim_load, .trim_in, .early_stop,
    .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count(), .status(), .cal_done, .busy, .ovf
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
  real reset_rise_ns;
  bit  first_release;

  logic [3:0] rd_prev = RD_OFF;
  int  rd_since = 0;
  bit  ramp_prev = 1'b0, img_prev = 1'b1, tx_prev = 1'b1, ref_prev = 1'b1, rows_prev = 1'b1, busy_prev = 1'b1;
  int  ramp_low_at = 0, img_low_at = 0, tx_low_at = 0, ref_low_at = 0, tx_high_at = 0, ref_high_at = 0;
  bit  pd_pulse = 1'b0;

  int  events[$];

  // One entry per conversion
  int  release_cycle;
  real release_ns;
  real fall_ns;
  bit  fell;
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
  int  image_conversions = 0;
  int  output_glitches = 0;

  always @(negedge comp)
    if (ramp_rstb === 1'b1 && !fell) begin
      fell    = 1'b1;
      fall_ns = $realtime;
    end

  // Outputs may change only at a rising clock edge
  always @(trim, ramp_rstb, rstb_img, txb_img, rstb_ref, rstb_rows, rd_sel, code, cds, cal_done, busy, ovf)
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
    end

    // Pulse starts
    if (img_prev && !rstb_img) begin
      check(rd_sel != RD_OFF && cycle - rd_since >= RD_SETTLE_CLKS,
            "RD not settled when rstb_img fell");
      img_low_at = cycle;
      pd_pulse   = !txb_img;
      events.push_back((pd_pulse ? EV_PD : EV_FD) | rd_sel);
    end
    if (ref_prev && !rstb_ref) begin
      check(rd_sel != RD_OFF && cycle - rd_since >= RD_SETTLE_CLKS,
            "RD not settled when rstb_ref fell");
      ref_low_at = cycle;
      events.push_back(EV_REF | rd_sel);
    end
    // The other rows are held in reset only with RD settled at VSS
    if (rows_prev && !rstb_rows)
      check(rd_sel == RD_VSS && cycle - rd_since >= RD_SETTLE_CLKS,
            "rstb_rows fell without RD settled at VSS");
    if (!rows_prev && rstb_rows)
      check(!ramp_rstb, "rows let go during a ramp");
    if (ref_prev && !rstb_ref && rd_sel == RD_VSS)
      check(!rstb_rows, "reference parked without refreshing the other rows");
    if (tx_prev && !txb_img) begin
      tx_low_at = cycle;
      if (rstb_img) events.push_back(EV_TX | rd_sel);
    end

    // Pulse ends
    if (!img_prev && rstb_img) begin
      check(cycle - img_low_at >= PULSE_CLKS, "rstb_img pulse too short");
      if (pd_pulse)
        check(txb_img && tx_high_at < cycle, "txb_img not released ahead of rstb_img");
    end
    if (!ref_prev && rstb_ref) begin
      check(cycle - ref_low_at >= PULSE_CLKS, "rstb_ref pulse too short");
      ref_high_at = cycle;
    end
    if (!tx_prev && txb_img) begin
      check(cycle - tx_low_at >= PULSE_CLKS, "txb_img pulse too short");
      tx_high_at = cycle;
    end
    if (!rstb_ref)
      check(rd_sel == rd_prev, "rd_sel moved during a reference reset");

    // Ramp release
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
      // the rows are held at their floor through every ramp
      check(rd_sel == RD_VSS && !rstb_rows, "rows not held in reset at the ramp release");
      events.push_back(EV_RAMP | rd_sel);
      release_cycle = cycle;
      release_ns    = $realtime - CLK_NS / 2.0;
      fell          = 1'b0;
    end

    // Ramp stop, against the trip that the model saw
    if (ramp_prev && !ramp_rstb) begin
      int  duration;
      bit  stops_early;
      bit  overflow;
      duration = cycle - release_cycle;
      ramp_low_at = cycle;
      expected_code = fell ? $rtoi($ceil((fall_ns - release_ns) / CLK_NS)) + 1 : COUNT_MAX;
      overflow = expected_code >= COUNT_MAX;
      if (overflow) expected_code = COUNT_MAX;
      stops_early = calibrating || early_stop;
      if (stops_early && !overflow)
        check(duration == (expected_code + STOP_DELAY_CLKS + 1 < COUNT_MAX ?
                           expected_code + STOP_DELAY_CLKS + 1 : COUNT_MAX),
              $sformatf("ramp ran %0d clocks for code %0d with the early stop", duration, expected_code));
      else
        check(duration == COUNT_MAX,
              $sformatf("ramp ran %0d clocks, expected the whole window", duration));

      code_check_at = cycle + 2;
      code_expected = expected_code;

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
    if (cycle == pair_check_at)
      check_pair();
    if (cycle == code_check_at)
      check(code == code_expected, $sformatf("code %0d after a conversion of %0d", code, code_expected));

    if (!busy_prev && busy && cal_done)
      image_conversions++;

    ramp_prev = ramp_rstb;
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

  // Reset and the whole power-up search. busy_conv asks for a conversion
  // while the search runs, which must be ignored.
  task automatic calibrate(input string name, input real gain, input bit load, input logic [7:0] load_value,
                           input bit busy_conv);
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
    check(trim == 8'd0 && ramp_rstb == 1'b0 && rstb_img && txb_img && rstb_ref && rd_sel == RD_OFF &&
          !cal_done && busy && !ovf && code == 10'd0 && cds == 11'sd0, "outputs in reset");

    events.delete();
    pair_trims.delete();
    pair_spans.delete();
    pair_index    = 0;
    calibrating   = 1'b1;
    first_release = 1'b1;
    ramp_low_at   = cycle;
    rst_n         = 1'b1;
    reset_rise_ns = $realtime;

    if (busy_conv) begin
      repeat (3000) @(negedge clk);
      conv = 1'b1;
      repeat (3) @(negedge clk);
      conv = 1'b0;
    end

    wait_cal_done(20000, seen);
    check(seen, "calibration did not finish");
    if (seen) begin
      search_end_ns = $realtime;
      check(!busy, "busy with cal_done");
      repeat (6) @(negedge clk);
      calibrating = 1'b0;

      // Start-up parking, then the first reference reset at VREFH
      check(events.size() > 4 && events[0] == (EV_PD | RD_VRST) && events[1] == (EV_FD | RD_VSS) &&
            events[2] == (EV_REF | RD_VSS) && events[3] == (EV_REF | RD_VREFH),
            "start-up sequence");

      // Every pair is VREFH, ramp, VREFL, ramp, and the reference is parked last
      bits  = load ? dut.FINE_BITS : 8;
      pairs = pair_trims.size();
      for (int i = 0; i < pairs; i++)
        check(events[3 + 4 * i] == (EV_REF | RD_VREFH) && events[4 + 4 * i] == (EV_RAMP | RD_VSS) &&
              events[5 + 4 * i] == (EV_REF | RD_VREFL) && events[6 + 4 * i] == (EV_RAMP | RD_VSS),
              $sformatf("reference pair %0d sequence", i));
      check(events.size() == 4 + 4 * pairs && events[3 + 4 * pairs] == (EV_REF | RD_VSS),
            "reference parked after the search");
      check(rd_sel == RD_VSS && !rstb_rows, "rows not held after the search");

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

      if (busy_conv) begin
        repeat (300) @(negedge clk);
        check(!busy && image_conversions == 0, "conv during the search was not ignored");
      end
    end
  endtask

  // One image conversion. busy_conv asks again half-way, which must be ignored.
  task automatic image(input real photo, input bit stop_early, input int levels, input bit busy_conv);
    int  start_events;
    int  start_count;
    real expected_cds;
    bit  seen;

    analog.photo = photo;
    early_stop   = stop_early;
    start_count  = image_conversions;
    start_events = events.size();
    @(negedge clk);
    conv = 1'b1;
    repeat (3) @(negedge clk);
    conv = 1'b0;

    wait_busy(1'b1, 10, seen);
    check(seen, "conv did not start a conversion");

    if (seen && busy_conv) begin
      repeat (600) @(negedge clk);
      conv = 1'b1;
      repeat (3) @(negedge clk);
      conv = 1'b0;
    end

    if (seen) begin
      wait_busy(1'b0, 5000, seen);
      check(seen, "image conversion did not finish");
    end
    if (seen) begin
      repeat (6) @(negedge clk);

      // Reference parked first, then reset, transfer and the park of both FDs
      check(events.size() > start_events && events[start_events] == (EV_REF | RD_VSS),
            "reference not parked before the image conversion");
      check(events.size() == start_events + 7 &&
            events[start_events + 1] == (EV_FD | RD_VRST) && events[start_events + 2] == (EV_RAMP | RD_VSS) &&
            events[start_events + 3] == (EV_TX | RD_VSS) && events[start_events + 4] == (EV_RAMP | RD_VSS) &&
            events[start_events + 5] == (EV_PD | RD_VRST) && events[start_events + 6] == (EV_FD | RD_VSS),
            "image conversion sequence");
      check(rd_sel == RD_VSS && !rstb_rows, "rows not held after the image conversion");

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

      if (busy_conv) begin
        repeat (300) @(negedge clk);
        check(!busy && image_conversions == start_count + 1, "conv during a conversion was not ignored");
      end
    end
  endtask

  int nominal;
  int fine_half;
  real saturating_gain;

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

    calibrate("nominal", 1.00, 1'b0, 8'd0, 1'b1);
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

    calibrate("fast ramp", 1.10, 1'b0, 8'd0, 1'b0);
    image(0.200, 1'b1, IN_WINDOW, 1'b0);

    calibrate("slow ramp", 0.87, 1'b0, 8'd0, 1'b0);
    image(0.200, 1'b0, IN_WINDOW, 1'b0);

    // A ramp this slow needs a trim just above 255, so the search stops there
    calibrate("trim at 255", saturating_gain, 1'b0, 8'd0, 1'b0);
    image(0.200, 1'b0, IN_WINDOW, 1'b0);

    // Fine search: trim_in off by the most the window holds, either way, and a
    // trim_in so far off that the search ends on the window's edge
    calibrate("trim_load below", 1.00, 1'b1, 8'(nominal - fine_half + 1), 1'b0);
    image(0.200, 1'b1, IN_WINDOW, 1'b0);
    calibrate("trim_load above", 1.00, 1'b1, 8'(nominal + fine_half - 1), 1'b0);
    calibrate("trim_load beyond", 1.00, 1'b1, 8'(nominal + fine_half + 3), 1'b0);
    calibrate("trim_load at 255", saturating_gain, 1'b1, 8'd253, 1'b0);

    check(output_glitches == 0, $sformatf("%0d output changes away from a clock edge", output_glitches));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
