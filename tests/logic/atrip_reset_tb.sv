// Reset test of atrip_ctrl: no output bit may be unknown once reset is applied

`timescale 1ns/1ps

module atrip_reset_tb;

  localparam real CLK_NS = 50.0;
  localparam int  OUTPUT_BITS = 105;
  localparam int  RUN_CLKS = 20000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       conv = 1'b0;
  logic       trim_load = 1'b1;
  logic [7:0] trim_in = 8'd190;
  logic       early_stop = 1'b1;
  logic       hdr = 1'b0;
  logic       g_auto = 1'b1;
  logic       comp;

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

  always #(CLK_NS / 2) clk = ~clk;

  atrip_ctrl dut (
    .clk, .rst_n, .comp, .conv, .hdr, .hdr_tint(2'd0), .g_req(1'b0), .g_auto, .g_load(1'b1), .g_in(6'd10),
    .trim_load, .trim_in, .early_stop,
    .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count, .hdr_reset, .hdr_signal, .g_low, .g_droop, .status, .cal_done, .busy, .ovf
  );

  atrip_model_analog analog (
    .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel, .trim, .comp
  );

  wire [OUTPUT_BITS-1:0] outputs = {trim, ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows, rd_sel,
                                    code, cds, hdr_count, hdr_reset, hdr_signal, g_low, g_droop, status,
                                    cal_done, busy, ovf};

  logic [OUTPUT_BITS-1:0] unknown;
  int unknown_outputs = 0;
  int seed = 20261220;
  bit finished;

  // Every register of the design takes a random value, as at power-up
  task automatic scramble();
    dut.trim = $random(seed);
    dut.ramp_rstb = $random(seed);
    dut.rstb_img = $random(seed);
    dut.txb_img = $random(seed);
    dut.rstb_ref = $random(seed);
    dut.rstb_rows = $random(seed);
    dut.rd_sel = $random(seed);
    dut.code = $random(seed);
    dut.cds = $random(seed);
    dut.cal_done = $random(seed);
    dut.busy = $random(seed);
    dut.ovf = $random(seed);
    dut.step = $random(seed);
    dut.op = $random(seed);
    dut.phase = $random(seed);
    dut.timer = $random(seed);
    dut.ramp_held = $random(seed);
    dut.boot_hold = $random(seed);
    dut.rd_target = $random(seed);
    dut.comp_meta = $random(seed);
    dut.comp_sync = $random(seed);
    dut.conv_meta = $random(seed);
    dut.conv_sync = $random(seed);
    dut.count = $random(seed);
    dut.latched = $random(seed);
    dut.stop_early = $random(seed);
    dut.last_count = $random(seed);
    dut.last_ovf = $random(seed);
    dut.first_count = $random(seed);
    dut.first_ovf = $random(seed);
    dut.base = $random(seed);
    dut.found = $random(seed);
    dut.bit_mask = $random(seed);
    dut.best_error = $random(seed);
    dut.ramp_hold = $random(seed);
    dut.hdr_count = $random(seed);
    dut.conv_last = $random(seed);
    dut.request = $random(seed);
    dut.request_hdr = $random(seed);
    dut.request_tint = $random(seed);
    dut.request_g = $random(seed);
    dut.row_hdr = $random(seed);
    dut.row_tint = $random(seed);
    dut.hold_ramp = $random(seed);
    dut.hold_count = $random(seed);
    dut.exposing = $random(seed);
    dut.exposure = $random(seed);
    dut.released = $random(seed);
    dut.early = $random(seed);
    dut.reset_first = $random(seed);
    dut.reset_ovf = $random(seed);
    dut.hold_latch = $random(seed);
    dut.parking = $random(seed);
    dut.hdr_reset = $random(seed);
    dut.hdr_signal = $random(seed);
    dut.g_low = $random(seed);
    dut.g_droop = $random(seed);
    dut.g_trial = $random(seed);
    dut.g_steps = $random(seed);
    dut.scan_first = $random(seed);
    dut.open_count = $random(seed);
    dut.opening = $random(seed);
    dut.g_result = $random(seed);
    dut.g_edge = $random(seed);
    dut.g_valid = $random(seed);
  endtask

  // Reset for three clocks, then a trim_load search, one image conversion and
  // one HDR row with its G search, sampling every output bit on each falling
  // edge from the first reset edge on
  task automatic run_from_reset(input string start);
    int cycles;
    int requests;
    unknown  = '0;
    requests = 0;
    finished = 1'b0;
    rst_n    = 1'b0;
    @(posedge clk);
    for (cycles = 0; cycles < RUN_CLKS; cycles++) begin
      @(negedge clk);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      if (cycles == 3) rst_n = 1'b1;
      if (cal_done === 1'b1 && busy === 1'b0 && !conv && requests < 2) begin
        conv = 1'b1;
        hdr  = requests == 1;
        requests++;
      end else if (busy === 1'b1 && conv) begin
        conv = 1'b0;
      end
      if (requests == 2 && busy === 1'b1)
        finished = 1'b1;
    end
    if (!(cal_done === 1'b1 && busy === 1'b0 && finished)) begin
      $display("ERROR: the %s start did not finish its search, conversion and HDR row", start);
      $finish;
    end
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_outputs += unknown[i];
    $display("%s start: %0d unknown output bits, trim %0d, code %0d, status %b", start, $countones(unknown), trim,
             code, status);
  endtask

  initial begin
    run_from_reset("unknown");
    @(negedge clk);
    scramble();
    run_from_reset("random");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
