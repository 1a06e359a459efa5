// atrip slice in real numbers: ramp generator, column, pixels and the logic
//
// We compute each conversion once, when the ramp is released: the buffered ramp
// falls from its rest level at a slope set by the trim's DAC current, the column
// trips where it crosses the diffusion's trip level, and comp falls a delay later.
// In an HDR row the ramp is held, and the release of a pixel whose merged node
// integrates a constant photocurrent is computed when its exposure starts.
// Every parameter is fitted from block runs at one corner (model/fit.tcl) and can
// be read at run time from the file that the fit writes.

`timescale 1ns/1ps

module atrip_model_analog #(
  // The hold count and clock of the hdr block run, where static_trip_shift is fitted
  parameter int  FIT_HOLD_COUNT = 650,
  parameter real CLOCK_NS       = 50.0
) (
  input  logic       ramp_rstb,
  input  logic       ramp_hold,
  input  logic       rstb_img,
  input  logic       txb_img,
  input  logic       rstb_ref,
  input  logic       rstb_rows,
  input  logic [3:0] rd_sel,
  input  logic [7:0] trim,
  output logic       comp
);

  // Bench levels (V)
  localparam real VRST  = 2.3;
  localparam real VREFH = 2.3;
  localparam real VREFL = 2.044;

  // Parked rows, held in reset or floating
  localparam real FD_FLOOR = 1.15;
  real rows_held  = 1.45;
  real rows_float = 1.45;

  // Bench knobs
  real gain         = 1.0;
  real photo        = 0.0;
  real reset_offset = 0.0;

  // Image FD set directly for a conversion (levels measured on transistors)
  bit  fd_direct    = 1'b0;
  real fd_reset_set  = 2.3;
  real fd_signal_set = 2.1;

  // HDR: photocurrent into the image pixel (A), which the merged node integrates
  // while txb_img is on and rstb_img off, and its level when its reset opens
  // (merged_direct, a level measured on transistors)
  real photo_current    = 0.0;
  bit  merged_direct    = 1'b0;
  real merged_reset_set = 2.3;

  // The ramp runs at this trim instead of the logic's when it is 0 to 255
  int  trim_override = -1;

  // Defaults are the design's own values (VSTART, 20 pF behind a 1:32 mirror,
  // 66.7 nA units, an ideal column); every bench loads a fit instead. Ramp: rest
  // level (V), slope per DAC current (V/s per A), DAC bits (A), relative slope
  // 1 + e1 u + e2 u^2 after a fall of u, release delay (s)
  real ramp_v0       = 2.45;
  real slope_per_amp = 1.5625e9;
  real dac_bit [8]   = '{66.7e-9, 133.3e-9, 266.7e-9, 533.3e-9, 1.0667e-6, 2.1333e-6, 4.2667e-6, 8.5333e-6};
  real shape_e1      = 0.0;
  real shape_e2      = 0.0;
  real release_delay = 0.0;

  // Buffer and ramp line: offset at the rest level, its change with level,
  // and the lag behind the core (s)
  real buffer_offset       = 0.0;
  real buffer_offset_slope = 0.0;
  real buffer_lag          = 0.0;

  // Column: the ramp trips at offset + gain FD + bow (FD - 2)^2, comp a delay later.
  // FD follows trip_droop of the ramp's fall after it was set, which trip_gain
  // holds for an FD set before the ramp.
  real trip_offset = 0.0;
  real trip_gain   = 1.0;
  real trip_bow    = 0.0;
  real trip_delay  = 0.0;
  real trip_droop  = 0.02;

  // Reset: FD lands at the level passed plus kick_offset + kick_slope (level - 2)
  real kick_offset = 0.0;
  real kick_slope  = 0.0;

  // HDR: FD and photodiode merged (F), the merged node's kick when its reset
  // opens (V), the held ramp's step at the hold and its drift (V, V/s), the
  // static trip less the moving one at the same FD (V), and the release delay
  // base + root sqrt(time from the exposure's start to the release) (s, s per root second)
  real merged_capacitance = 95e-15;
  real merged_kick        = 0.0;
  real hold_step          = 0.0;
  real hold_drift         = 0.0;
  real static_trip_shift  = 0.0;
  real hold_release_base  = 0.0;
  real hold_release_root  = 0.0;

  real rd_level = 0.0;
  real fd_img   = FD_FLOOR;
  real fd_ref   = FD_FLOOR;
  int  ramp_run = 0;

  // Ramp and merged node state
  real     release_time  = 0.0;
  int      release_code  = 0;
  bit      holding       = 1'b0;
  real     held_level    = 0.0;
  real     held_since    = 0.0;
  real     held_total    = 0.0;
  real     static_droop  = 0.0;
  bit      integrating   = 1'b0;
  real     merged_start  = 0.0;
  real     exposure_start = 0.0;
  real     kept_cross_ns   = -1.0;
  real     kept_release_ns = -1.0;

  // Last conversion and last HDR release, for benches (ns after the exposure started)
  real last_level;
  real last_trip_ns;
  real last_cross_ns   = -1.0;
  real last_release_ns = -1.0;

  initial comp = 1'b1;

  function automatic real max2(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real dac_current(input int code);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ((code >> bit_index) & 1)
        sum += dac_bit[bit_index];
    return sum;
  endfunction

  function automatic real relative_slope(input real u);
    return 1.0 + shape_e1 * u + shape_e2 * u * u;
  endfunction

  // Time to fall by u at initial slope s: the integral of du / (s r(u)), Simpson's rule
  function automatic real fall_time(input real u, input real s);
    real h, sum;
    if (u <= 0.0)
      return 0.0;
    h = u / 32.0;
    sum = 0.0;
    for (int i = 0; i <= 32; i++)
      sum += (i == 0 || i == 32 ? 1.0 : (i % 2 ? 4.0 : 2.0)) / relative_slope(i * h);
    return sum * h / 3.0 / s;
  endfunction

  function automatic real reset_level(input real level);
    return level + kick_offset + kick_slope * (level - 2.0);
  endfunction

  function automatic real trip_level(input real fd);
    return trip_offset + trip_gain * fd + trip_bow * (fd - 2.0) * (fd - 2.0);
  endfunction

  // Seconds from the release to comp falling, for a trip level at the far end
  // of the ramp line. The buffered ramp is the core plus the buffer's offset and
  // lag, so the core's level at the trip is solved for in two passes.
  function automatic real trip_time(input real level, input int code);
    real s, core, u;
    s = slope_per_amp * dac_current(code) * gain;
    if (s <= 0.0)
      return 1.0;
    u = 0.0;
    repeat (2) begin
      core = (level - buffer_offset - buffer_lag * s * relative_slope(u)
              + buffer_offset_slope * ramp_v0) / (1.0 + buffer_offset_slope);
      u = ramp_v0 - core;
    end
    return release_delay + fall_time(u, s) + trip_delay;
  endfunction

  function automatic real image_level_at(input real at);
    if (!integrating)
      return fd_img;
    return max2(merged_start - photo_current * (at - exposure_start) * 1e-9 / merged_capacitance, 0.0);
  endfunction

  function automatic real column_level_at(input real at);
    real rows = rstb_rows === 1'b0 && rd_level == 0.0 ? rows_held : rows_float;
    return max2(max2(image_level_at(at), fd_ref), rows);
  endfunction

  function automatic real column_level();
    return column_level_at($realtime);
  endfunction

  // Buffered ramp at a time after its release, the inverse of trip_time
  // without the column's delay: the core's fall is found by bisection
  function automatic real ramp_level(input real elapsed, input int code);
    real s, low, high, u, core;
    s = slope_per_amp * dac_current(code) * gain;
    u = 0.0;
    if (s > 0.0 && elapsed > release_delay) begin
      low = 0.0;
      high = ramp_v0;
      repeat (48) begin
        u = 0.5 * (low + high);
        if (fall_time(u, s) > elapsed - release_delay)
          high = u;
        else
          low = u;
      end
      u = 0.5 * (low + high);
    end
    core = ramp_v0 - u;
    return core + buffer_offset + buffer_offset_slope * (core - ramp_v0)
           + (u > 0.0 ? buffer_lag * s * relative_slope(u) : 0.0);
  endfunction

  function automatic real held_at(input real at);
    return held_level + hold_drift * (at - held_since) * 1e-9;
  endfunction

  // The held ramp against a still FD trips at its own level, not the moving one's.
  // static_trip_shift is taken at the fit's hold, and a hold elsewhere moves it by
  // the droop that a conversion carries over the fall between the two levels.
  function automatic real static_trip_level(input real fd);
    return trip_level(fd) + static_trip_shift + static_droop;
  endfunction

  // Seconds that the ramp has run since its release, holds left out
  function automatic real running_seconds();
    return ($realtime - release_time - held_total) * 1e-9;
  endfunction

  function automatic bit released_at(input real at);
    return held_at(at) >= static_trip_level(column_level_at(at));
  endfunction

  // The delay is base + root sqrt(t), t from the exposure's start to the
  // release itself, as the fit takes it: t = crossing + delay is solved for
  // sqrt(t) as the root of a quadratic
  function automatic real hold_release_delay(input real crossing_seconds);
    real root_t;
    root_t = 0.5 * (hold_release_root + $sqrt(hold_release_root * hold_release_root
                    + 4.0 * max2(crossing_seconds + hold_release_base, 0.0)));
    return hold_release_base + hold_release_root * root_t;
  endfunction

  // RD keeps its last level while the mux is off
  always @(rd_sel) begin
    case (rd_sel)
      4'b0001: rd_level = VRST;
      4'b0010: rd_level = VREFH;
      4'b0100: rd_level = VREFL;
      4'b1000: rd_level = 0.0;
      default: ;
    endcase
  end

  // Resets follow RD while their switch is on and keep the kick when it opens
  always @(rstb_ref or rd_level)
    if (rstb_ref === 1'b0)
      fd_ref = max2(reset_level(rd_level), FD_FLOOR);

  always @(rstb_img or rd_level)
    if (rstb_img === 1'b0) begin
      if (fd_direct && rd_level == VRST)
        fd_img = fd_reset_set;
      else
        fd_img = max2(reset_level(rd_level), FD_FLOOR) + reset_offset;
    end

  // Transfer moves the exposure's signal onto the image FD
  always @(negedge txb_img)
    if (rstb_img === 1'b1) begin
      fd_img = fd_direct ? fd_signal_set : fd_img - photo;
      start_exposure(fd_img);
    end

  // HDR exposure: the merged node leaves its reset with the transfer gate on
  always @(posedge rstb_img)
    if (txb_img === 1'b0)
      start_exposure(merged_direct ? merged_reset_set
                     : max2(rd_level + merged_kick, FD_FLOOR) + reset_offset);

  always @(posedge txb_img)
    stop_exposure();

  always @(negedge rstb_img)
    stop_exposure();

  task automatic start_exposure(input real level);
    if (photo_current <= 0.0)
      return;
    integrating     = 1'b1;
    merged_start    = level;
    exposure_start  = $realtime;
    kept_cross_ns   = last_cross_ns;
    kept_release_ns = last_release_ns;
    last_cross_ns   = -1.0;
    last_release_ns = -1.0;
    if (holding)
      update_hold();
  endtask

  // The reset for R_dim opens a clock ahead of the transfer gate under the held
  // signal ramp, an exposure of one clock. An exposure that ends before its
  // release keeps the times from before it, so the row's own release stands.
  task automatic stop_exposure();
    if (!integrating)
      return;
    fd_img = image_level_at($realtime);
    integrating = 1'b0;
    if (last_release_ns < 0.0 || exposure_start + last_release_ns > $realtime) begin
      last_cross_ns   = kept_cross_ns;
      last_release_ns = kept_release_ns;
    end
    if (holding)
      update_hold();
  endtask

  // Each release schedules its own trip; a reset cancels it
  always @(posedge ramp_rstb) begin
    int code;
    ramp_run++;
    code = trim_override >= 0 ? trim_override : trim;
    release_time = $realtime;
    release_code = code;
    held_total = 0.0;

    // an HDR row's threshold ramp leaves with the merged node in reset
    if (rstb_img === 1'b0 && txb_img === 1'b0) begin
      last_cross_ns   = -1.0;
      last_release_ns = -1.0;
    end

    last_level = trip_level(column_level());
    last_trip_ns = 1e9 * trip_time(last_level, code);
    schedule_fall(ramp_run, last_trip_ns);
  end

  always @(negedge ramp_rstb) begin
    ramp_run++;
    holding = 1'b0;
    schedule_rise(ramp_run);
  end

  // Hold: the ramp stays where it was, plus the hold step. A ramp that resumes
  // goes on from where it stopped.
  always @(posedge ramp_hold)
    if (ramp_rstb === 1'b1) begin
      held_level = ramp_level(running_seconds(), release_code);
      static_droop = trip_droop * (ramp_level(FIT_HOLD_COUNT * CLOCK_NS * 1e-9, release_code) - held_level);
      held_level += hold_step;
      held_since = $realtime;
      holding = 1'b1;
      update_hold();
    end

  always @(negedge ramp_hold) begin
    if (holding)
      held_total += $realtime - held_since;
    holding = 1'b0;
  end

  // A reference reset under the held ramp moves comp at once
  always @(fd_ref)
    if (holding)
      update_hold();

  // A reference reset that opens on the falling ramp sets FD late, so the trip
  // comes trip_droop (V0 - V_set) higher than for an FD set before the ramp
  always @(posedge rstb_ref)
    if (ramp_rstb === 1'b1 && !holding && fd_ref >= column_level()) begin
      ramp_run++;
      last_level = trip_level(fd_ref) + trip_droop * (ramp_v0 - ramp_level(running_seconds(), release_code));
      last_trip_ns = 1e9 * trip_time(last_level, release_code);
      schedule_fall(ramp_run, max2(release_time + last_trip_ns - $realtime, trip_delay * 1e9));
    end

  // Comp against the held ramp: the column's present state a comparator delay
  // from now, and a pending release where the merged node will cross the
  // static trip level. The crossing is found by bisection in time.
  task automatic update_hold();
    real early_end, late_end, middle, crossing;
    real node;
    ramp_run++;
    if (released_at($realtime)) begin
      schedule_level(ramp_run, trip_delay * 1e9, 1'b1);
      return;
    end
    if (!integrating) begin
      schedule_level(ramp_run, trip_delay * 1e9, 1'b0);
      return;
    end
    node = image_level_at($realtime);
    early_end = $realtime;
    late_end = $realtime + 1e9 * node * merged_capacitance / photo_current;
    if (!released_at(late_end)) begin
      schedule_level(ramp_run, trip_delay * 1e9, 1'b0);
      return;
    end
    repeat (64) begin
      middle = 0.5 * (early_end + late_end);
      if (released_at(middle))
        late_end = middle;
      else
        early_end = middle;
    end
    crossing = late_end;
    last_cross_ns = crossing - exposure_start;
    last_release_ns = last_cross_ns + 1e9 * hold_release_delay((crossing - exposure_start) * 1e-9);

    // A release sooner than the comparator's delay wins over the trip, so the
    // trip is scheduled no later than the release, and ahead of it
    schedule_level(ramp_run, trip_delay * 1e9 < exposure_start + last_release_ns - $realtime
                   ? trip_delay * 1e9 : exposure_start + last_release_ns - $realtime, 1'b0);
    schedule_level(ramp_run, exposure_start + last_release_ns - $realtime, 1'b1);
  endtask

  // Each change of comp is a delayed nonblocking update that carries its own
  // run, and a run that has ended drops it. Icarus shares the arguments of an
  // automatic task among the processes that fork_none leaves pending, so a
  // pending fork would read the arguments of the latest call.
  int          scheduled = 0;
  logic [63:0] due = '0;

  task automatic schedule_level(input int run, input real delay_ns, input bit level);
    scheduled++;
    due <= #(delay_ns) {32'(scheduled), 31'(run), level};
  endtask

  always @(due)
    if (due[31:1] == 31'(ramp_run))
      comp = due[0];

  task automatic schedule_fall(input int run, input real delay_ns);
    schedule_level(run, delay_ns, 1'b0);
  endtask

  // The ramp returns above every level within a few tens of nanoseconds
  task automatic schedule_rise(input int run);
    schedule_level(run, trip_delay * 1e9, 1'b1);
  endtask

  // Parameters from a file of "name value" lines, # for comments
  task automatic load(input string path);
    int file, count;
    string name, line, extra;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "atrip_model: no parameter file %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0)
        break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2)
        $fatal(1, "atrip_model: unreadable line in %s: %s", path, line);
      if (name == "ramp_v0")
        ramp_v0 = value;
      else if (name == "slope_per_amp")
        slope_per_amp = value;
      else if (name == "dac_bit0")
        dac_bit[0] = value;
      else if (name == "dac_bit1")
        dac_bit[1] = value;
      else if (name == "dac_bit2")
        dac_bit[2] = value;
      else if (name == "dac_bit3")
        dac_bit[3] = value;
      else if (name == "dac_bit4")
        dac_bit[4] = value;
      else if (name == "dac_bit5")
        dac_bit[5] = value;
      else if (name == "dac_bit6")
        dac_bit[6] = value;
      else if (name == "dac_bit7")
        dac_bit[7] = value;
      else if (name == "shape_e1")
        shape_e1 = value;
      else if (name == "shape_e2")
        shape_e2 = value;
      else if (name == "release_delay")
        release_delay = value;
      else if (name == "buffer_offset")
        buffer_offset = value;
      else if (name == "buffer_offset_slope")
        buffer_offset_slope = value;
      else if (name == "buffer_lag")
        buffer_lag = value;
      else if (name == "trip_offset")
        trip_offset = value;
      else if (name == "trip_gain")
        trip_gain = value;
      else if (name == "trip_bow")
        trip_bow = value;
      else if (name == "trip_delay")
        trip_delay = value;
      else if (name == "trip_droop")
        trip_droop = value;
      else if (name == "kick_offset")
        kick_offset = value;
      else if (name == "kick_slope")
        kick_slope = value;
      else if (name == "merged_capacitance")
        merged_capacitance = value;
      else if (name == "merged_kick")
        merged_kick = value;
      else if (name == "hold_step")
        hold_step = value;
      else if (name == "hold_drift")
        hold_drift = value;
      else if (name == "static_trip_shift")
        static_trip_shift = value;
      else if (name == "hold_release_base")
        hold_release_base = value;
      else if (name == "hold_release_root")
        hold_release_root = value;
      else
        $fatal(1, "atrip_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
  endtask

endmodule

// The logic itself around the real-number analog side
module atrip_model (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              conv,
  input  logic              hdr,
  input  logic        [1:0] hdr_tint,
  input  logic              g_req,
  input  logic              g_auto,
  input  logic              g_load,
  input  logic        [5:0] g_in,
  input  logic              trim_load,
  input  logic        [7:0] trim_in,
  input  logic              early_stop,
  output logic        [7:0] trim,
  output logic        [9:0] code,
  output logic signed [10:0] cds,
  output logic       [11:0] hdr_count,
  output logic        [9:0] hdr_reset,
  output logic        [9:0] hdr_signal,
  output logic signed  [7:0] g_low,
  output logic signed [10:0] g_droop,
  output logic       [11:0] status,
  output logic              cal_done,
  output logic              busy,
  output logic              ovf
);

  logic       comp;
  logic       ramp_rstb, ramp_hold, rstb_img, txb_img, rstb_ref, rstb_rows;
  logic [3:0] rd_sel;

  atrip_ctrl logic_core (
    .clk, .rst_n, .comp, .conv, .hdr, .hdr_tint, .g_req, .g_auto, .g_load, .g_in, .trim_load, .trim_in,
    .early_stop, .trim, .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel,
    .code, .cds, .hdr_count, .hdr_reset, .hdr_signal, .g_low, .g_droop, .status, .cal_done, .busy, .ovf
  );

  atrip_model_analog analog (
    .ramp_rstb, .ramp_hold, .rstb_img, .txb_img, .rstb_ref, .rstb_rows, .rd_sel, .trim, .comp
  );

endmodule
