// Runs the model: the power-up search, then image conversions of FD pairs from a file
// and HDR rows from another
//
//   vvp atrip_model.vvp +parameters=FILE [+pairs=FILE] [+rows=FILE] [+trim=N]

`timescale 1ns/1ps

module atrip_model_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              conv = 1'b0;
  logic              hdr = 1'b0;
  logic        [1:0] hdr_tint = 2'd0;
  logic              g_req = 1'b0;
  logic        [7:0] trim;
  logic       [11:0] hdr_count, status;
  logic        [9:0] code, hdr_reset, hdr_signal;
  logic signed [7:0] g_low;
  logic signed [10:0] g_droop;
  logic signed [10:0] cds;
  logic              cal_done, busy, ovf;

  atrip_model dut (
    .clk, .rst_n, .conv, .hdr, .hdr_tint, .g_req, .g_auto(1'b0), .g_load(1'b0), .g_in(6'd0),
    .trim_load(1'b0), .trim_in(8'd0), .early_stop(1'b1),
    .trim, .code, .cds, .hdr_count, .hdr_reset, .hdr_signal, .g_low, .g_droop, .status, .cal_done, .busy, .ovf
  );

  // 20 MHz
  always #25 clk = ~clk;

  // Every calibration conversion: trim, reference FD and code
  real  fd_at_release;
  logic [7:0] trim_at_release;

  always @(posedge dut.ramp_rstb) begin
    fd_at_release = dut.analog.fd_ref;
    trim_at_release = trim;
  end

  always @(negedge dut.ramp_rstb)
    if (!cal_done && !$isunknown(trim_at_release)) begin
      @(posedge clk);
      $display("conversion trim %0d fd %.6f code %0d", trim_at_release, fd_at_release, code);
    end

  string parameters, pairs, rows, line, merged_text, reset_text;
  int    file, forced, count, tint_code, measure_g;
  real   fd_reset, fd_signal, current;
  int    reset_code;

  // The request is held until the logic takes it
  task automatic request();
    @(posedge clk);
    conv <= 1'b1;
    wait (busy === 1'b1);
    @(posedge clk);
    conv <= 1'b0;
    wait (busy === 1'b0);
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "atrip_model_tb: no +parameters=FILE");
    dut.analog.load(parameters);
    if ($value$plusargs("trim=%d", forced))
      dut.analog.trim_override = forced;

    repeat (10) @(posedge clk);
    rst_n <= 1'b1;

    wait (cal_done === 1'b1);
    $display("trim = %0d", trim);
    $display("level_vrefh_v = %.6f", dut.analog.reset_level(2.3));
    $display("level_vrefl_v = %.6f", dut.analog.reset_level(2.044));
    $display("level_vrst_v = %.6f", dut.analog.reset_level(2.3));

    if ($value$plusargs("pairs=%s", pairs)) begin
      file = $fopen(pairs, "r");
      if (file == 0)
        $fatal(1, "atrip_model_tb: no pair file %s", pairs);
      dut.analog.fd_direct = 1'b1;
      while ($fgets(line, file) != 0) begin
        if (line.len() <= 1 || line[0] == "#")
          continue;
        count = $sscanf(line, "%f %f", fd_reset, fd_signal);
        if (count != 2)
          $fatal(1, "atrip_model_tb: unreadable pair: %s", line);
        dut.analog.fd_reset_set = fd_reset;
        dut.analog.fd_signal_set = fd_signal;
        request();
        // code is unsigned, so it is widened as a positive number before the signed cds comes off
        reset_code = int'({1'b0, code}) - int'(cds);
        $display("pair %.6f %.6f reset %0d signal %0d cds %0d ovf %0d", fd_reset, fd_signal,
                 reset_code, code, cds, ovf);
      end
      $fclose(file);
      dut.analog.fd_direct = 1'b0;
    end

    // HDR rows: photocurrent (A), hdr_tint, G search first (0 or 1), and the
    // merged node's and FD's reset levels (V), or - for the model's own
    if ($value$plusargs("rows=%s", rows)) begin
      file = $fopen(rows, "r");
      if (file == 0)
        $fatal(1, "atrip_model_tb: no row file %s", rows);
      while ($fgets(line, file) != 0) begin
        if (line.len() <= 1 || line[0] == "#")
          continue;
        count = $sscanf(line, "%f %d %d %s %s", current, tint_code, measure_g, merged_text, reset_text);
        if (count != 5 || tint_code < 0 || tint_code > 3)
          $fatal(1, "atrip_model_tb: unreadable row: %s", line);
        dut.analog.photo_current = current;
        dut.analog.merged_direct = merged_text != "-";
        if (merged_text != "-")
          dut.analog.merged_reset_set = merged_text.atoreal();
        dut.analog.fd_direct = reset_text != "-";
        if (reset_text != "-")
          dut.analog.fd_reset_set = reset_text.atoreal();
        hdr <= 1'b1;
        hdr_tint <= 2'(tint_code);
        g_req <= measure_g != 0;
        request();
        hdr <= 1'b0;
        g_req <= 1'b0;
        #1;
        $display("row current %g tint %0d code %0d cds %0d ovf %0d count %0d status %0d cross_ns %.3f release_ns %.3f",
                 current, tint_code, code, cds, ovf, hdr_count, status,
                 dut.analog.last_cross_ns, dut.analog.last_release_ns);
        $display("row_g low %0d droop %0d", g_low, g_droop);
      end
      $fclose(file);
    end
    $display("done");
    $finish;
  end

  // Stop on a hung search
  initial begin
    #2s;
    $fatal(1, "atrip_model_tb: time-out");
  end

endmodule
